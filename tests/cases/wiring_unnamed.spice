* a wire that no label names
.subckt ridcav_wiring
C0 SNS VSUBS 10.1f
C1 a_100_200# VSUBS 3.0f
.ends

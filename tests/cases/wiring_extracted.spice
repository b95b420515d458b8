* wiring netlist in the form Magic writes, for the wire-load reader
.subckt ridcav_wiring
C0 SNS VSUBS 10.1f
C1 SNS EXC 0.15f
C2 EXC SNS 0.05f
C3 VOUT VSS 1.2p
C4 PH1 PH1B 42.5a
.ends

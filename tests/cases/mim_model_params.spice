* SKY130 Spice File.
.param
+ sky130_fd_pr__res_high_po__var = 0.0
+ camimc=  2.00e-15  ; Units: farad/micrometer^2
+ cpmimc = 0.19e-15 ; Units: farad/micrometer
+ m3_dw = -0.025u

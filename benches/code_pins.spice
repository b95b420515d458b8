* CODE pins from the parameter code, TRIM low
vtrim trim_drv 0 0
vcode0 code0_drv 0 {vdd*(floor(code/1)-2*floor(code/2))}
vcode1 code1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3_drv 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4_drv 0 {vdd*(floor(code/16)-2*floor(code/32))}
vcode5 code5_drv 0 {vdd*(floor(code/32)-2*floor(code/64))}

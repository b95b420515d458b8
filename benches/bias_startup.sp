* Ridcav bias alone: start-up on a 10 us supply ramp

xbias VDD 0 VBP VBN ridcav_bias

* supply ramp through the fixture's 1 ohm, and its DC value for the reference point
vvdd vdd_drv 0 dc {vdd} pwl(0 0 10u {vdd})
rvdd vdd_drv VDD 1

* gate loads: the op-amp's and comparator's VBP mirrors, about 1 pF
cvbp VBP 0 1p
cvbn VBN 0 50f

* Reference: the operating point at full supply with the multiplier held in its
* conducting state. The nodeset has no hold on the ramp, which starts from 0.
.nodeset v(xbias.mirror)=0.6 v(VBN)=0.7

.control
save v(xbias.degeneration)
op
let reference_v = v(xbias.degeneration)
print reference_v

tran 2n 16u 0 5n
let error = abs(v(xbias.degeneration) / op1.reference_v - 1)
let outside = error gt 0.01
let last_outside = vecmax(time * outside)
let settle_us = (last_outside - 10u + abs(last_outside - 10u)) / 2 * 1e6
print settle_us
.endc

.end

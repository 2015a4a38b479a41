switched array, gate ramps of the LSB line and of one unary line from a step at 10 ns

* signoff supplies the models, temperature, {vdd} and the cell, so the deck does not run alone
* the gates are probed inside the cell, so this bench runs on the clean layout only
XR pr nr d0_r d1_r d2_r u0_r u1_r u2_r u3_r u4_r u5_r u6_r vdd 0 switched_array
VDD vdd 0 {vdd}
VPR pr 0 {vdd}
VNR nr 0 {vdd}
Vd0_r d0_r 0 pulse(0 {vdd} 10n 1n 1n 5u 10u)
Vd1_r d1_r 0 0
Vd2_r d2_r 0 0
Vu0_r u0_r 0 pulse(0 {vdd} 10n 1n 1n 5u 10u)
Vu1_r u1_r 0 0
Vu2_r u2_r 0 0
Vu3_r u3_r 0 0
Vu4_r u4_r 0 0
Vu5_r u5_r 0 0
Vu6_r u6_r 0 0

.control
set num_threads=1
tran 1n 1.6u
let supply = v(d0_r)[length(v(d0_r))-1]
let low = 0.1*supply
let high = 0.9*supply
meas tran lsb_ramp trig v(xr.g0) val=$&low rise=1 targ v(xr.g0) val=$&high rise=1
meas tran unary_ramp trig v(xr.g3) val=$&low rise=1 targ v(xr.g3) val=$&high rise=1
let ramp_ns = unary_ramp*1e9
let lsb_ramp_ns = lsb_ramp*1e9
let ramp_match_pct = 100*abs(lsb_ramp - unary_ramp)/unary_ramp
print ramp_ns lsb_ramp_ns ramp_match_pct
.endc
.end

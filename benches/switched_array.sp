switched array, capacitance a side at 2.4 GHz at codes 0, 31, 32 and 63

* signoff supplies the models, temperature, {vdd} and the cell, so the deck does not run alone
* each code has its own copy of the array, so one ac run gives all; P and N sit at the supply as in the tank

VDD vdd 0 {vdd}

X0 p0 n0 d0_0 d1_0 d2_0 u0_0 u1_0 u2_0 u3_0 u4_0 u5_0 u6_0 vdd 0 switched_array
VP0 p0 0 dc {vdd} ac 0.5
VN0 n0 0 dc {vdd} ac -0.5
Vd0_0 d0_0 0 0
Vd1_0 d1_0 0 0
Vd2_0 d2_0 0 0
Vu0_0 u0_0 0 0
Vu1_0 u1_0 0 0
Vu2_0 u2_0 0 0
Vu3_0 u3_0 0 0
Vu4_0 u4_0 0 0
Vu5_0 u5_0 0 0
Vu6_0 u6_0 0 0

X31 p31 n31 d0_31 d1_31 d2_31 u0_31 u1_31 u2_31 u3_31 u4_31 u5_31 u6_31 vdd 0 switched_array
VP31 p31 0 dc {vdd} ac 0.5
VN31 n31 0 dc {vdd} ac -0.5
Vd0_31 d0_31 0 {vdd}
Vd1_31 d1_31 0 {vdd}
Vd2_31 d2_31 0 {vdd}
Vu0_31 u0_31 0 {vdd}
Vu1_31 u1_31 0 {vdd}
Vu2_31 u2_31 0 {vdd}
Vu3_31 u3_31 0 0
Vu4_31 u4_31 0 0
Vu5_31 u5_31 0 0
Vu6_31 u6_31 0 0

X32 p32 n32 d0_32 d1_32 d2_32 u0_32 u1_32 u2_32 u3_32 u4_32 u5_32 u6_32 vdd 0 switched_array
VP32 p32 0 dc {vdd} ac 0.5
VN32 n32 0 dc {vdd} ac -0.5
Vd0_32 d0_32 0 0
Vd1_32 d1_32 0 0
Vd2_32 d2_32 0 0
Vu0_32 u0_32 0 {vdd}
Vu1_32 u1_32 0 {vdd}
Vu2_32 u2_32 0 {vdd}
Vu3_32 u3_32 0 {vdd}
Vu4_32 u4_32 0 0
Vu5_32 u5_32 0 0
Vu6_32 u6_32 0 0

X63 p63 n63 d0_63 d1_63 d2_63 u0_63 u1_63 u2_63 u3_63 u4_63 u5_63 u6_63 vdd 0 switched_array
VP63 p63 0 dc {vdd} ac 0.5
VN63 n63 0 dc {vdd} ac -0.5
Vd0_63 d0_63 0 {vdd}
Vd1_63 d1_63 0 {vdd}
Vd2_63 d2_63 0 {vdd}
Vu0_63 u0_63 0 {vdd}
Vu1_63 u1_63 0 {vdd}
Vu2_63 u2_63 0 {vdd}
Vu3_63 u3_63 0 {vdd}
Vu4_63 u4_63 0 {vdd}
Vu5_63 u5_63 0 {vdd}
Vu6_63 u6_63 0 {vdd}

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let omega = 2*pi*2.4e9
let y0 = -i(vp0)
let c0_ff = 2*imag(y0)/omega*1e15
let y31 = -i(vp31)
let c31_ff = 2*imag(y31)/omega*1e15
let y32 = -i(vp32)
let c32_ff = 2*imag(y32)/omega*1e15
let y63 = -i(vp63)
let c63_ff = 2*imag(y63)/omega*1e15
let q63 = imag(y63)/real(y63)
let lsb_ff = (c63_ff - c0_ff)/63
let carry_lsb = (c32_ff - c31_ff)/lsb_ff
print c0_ff c31_ff c32_ff c63_ff lsb_ff carry_lsb q63
.endc
.end

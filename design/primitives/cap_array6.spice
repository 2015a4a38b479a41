* the tank's 6-bit cap_cmim array, 2.695 x 2.695 um units of weights 1 to 32 and a ring of 36 dummies
* the dummies have both plates on D, and both LVS tools drop a capacitor so shorted, so they are not listed

.subckt cap_array6 B D T0 T1 T2 T3 T4 T5
XC0 B T0 cap_cmim w=2.695u l=2.695u m=1
XC1 B T1 cap_cmim w=2.695u l=2.695u m=2
XC2 B T2 cap_cmim w=2.695u l=2.695u m=4
XC3 B T3 cap_cmim w=2.695u l=2.695u m=8
XC4 B T4 cap_cmim w=2.695u l=2.695u m=16
XC5 B T5 cap_cmim w=2.695u l=2.695u m=32
.ends

* 3-bit cap_cmim array, 4 x 4 um units of weights 1, 2 and 4, two spare units and a ring of 16 dummies
* the dummies have both plates on D, and both LVS tools drop a capacitor so shorted, so they are not listed

.subckt cap_array3 B D T0 T1 T2
XC0 B T0 cap_cmim w=4u l=4u m=1
XC1 B T1 cap_cmim w=4u l=4u m=2
XC2 B T2 cap_cmim w=4u l=4u m=4
XS B D cap_cmim w=4u l=4u m=2
.ends

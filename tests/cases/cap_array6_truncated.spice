* stand-in for cap_array6 cut short after its third bit

.subckt cap_array6 B D T0 T1 T2 T3 T4 T5
XC0 B T0 cap_cmim w=2.64u l=2.64u m=1
XC1 B T1 cap_cmim w=2.64u l=2.64u m=2
XC2 B T2 cap_cmim w=2.64u l=2.64u m=4

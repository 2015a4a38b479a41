* stand-in for cap_array6 of kit cap_cmim units alone, 2.64 um square, without the layout's wiring

.subckt cap_array6 B D T0 T1 T2 T3 T4 T5
XC0 B T0 cap_cmim w=2.64u l=2.64u m=1
XC1 B T1 cap_cmim w=2.64u l=2.64u m=2
XC2 B T2 cap_cmim w=2.64u l=2.64u m=4
XC3 B T3 cap_cmim w=2.64u l=2.64u m=8
XC4 B T4 cap_cmim w=2.64u l=2.64u m=16
XC5 B T5 cap_cmim w=2.64u l=2.64u m=32
.ends cap_array6

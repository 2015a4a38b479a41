* thermometer decoder of the three MSBs: Uk is high when 4*D5 + 2*D4 + D3 > k
* gates act on the inverted inputs D3B, D4B, D5B; every nmos is 0.5/0.13 um and every pmos 1/0.13 um

.subckt thermometer3 D3 D4 D5 U0 U1 U2 U3 U4 U5 U6 VDD VSS

* input inverters
XNI3 D3B D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI3 D3B D3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNI4 D4B D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI4 D4B D4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNI5 D5B D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI5 D5B D5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* U0 = D3 | D4 | D5, nand3
XN0A N0A D3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN0B N0B D4B N0A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN0C U0 D5B N0B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP0A U0 D3B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP0B U0 D4B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP0C U0 D5B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* U1 = D4 | D5, nand2
XN1B N1B D4B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN1C U1 D5B N1B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1B U1 D4B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP1C U1 D5B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* U2 = D5 | (D4 & D3), oai21
XN2A N2 D3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2B N2 D4B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2C U2 D5B N2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2A P2 D3B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP2B U2 D4B P2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP2C U2 D5B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* U3 = D5, second inverter
XN3C U3 D5B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP3C U3 D5B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* U4 = D5 & (D4 | D3), aoi21
XN4A N4 D3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN4B U4 D4B N4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN4C U4 D5B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP4A P4 D3B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP4B P4 D4B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP4C U4 D5B P4 VDD sg13_lv_pmos w=1u l=0.13u ng=1

* U5 = D4 & D5, nor2
XN5B U5 D4B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN5C U5 D5B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP5B P5B D4B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP5C U5 D5B P5B VDD sg13_lv_pmos w=1u l=0.13u ng=1

* U6 = D3 & D4 & D5, nor3
XN6A U6 D3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN6B U6 D4B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN6C U6 D5B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP6A P6A D3B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP6B P6B D4B P6A VDD sg13_lv_pmos w=1u l=0.13u ng=1
XP6C U6 D5B P6B VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends

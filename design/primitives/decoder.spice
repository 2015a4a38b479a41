* code decoder: Qk follows Dk, and Uk is high exactly when 4*D5 + 2*D4 + D3 > k
* the gates act on the restored inputs D3T, D4T, D5T and give the complement of each Uk

.subckt decoder D0 D1 D2 D3 D4 D5 Q0 Q1 Q2 U0 U1 U2 U3 U4 U5 U6 VDD VSS

* input inverters
XNI0 D0B D0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI0 D0B D0 VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNI1 D1B D1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI1 D1B D1 VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNI2 D2B D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI2 D2B D2 VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNI3 D3B D3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI3 D3B D3 VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNI4 D4B D4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI4 D4B D4 VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNI5 D5B D5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPI5 D5B D5 VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1

* restoring inverters
XNR3 D3T D3B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPR3 D3T D3B VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNR4 D4T D4B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPR4 D4T D4B VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNR5 D5T D5B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPR5 D5T D5B VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1

* U0B = !(D3 | D4 | D5), nor3
XN0A U0B D3T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN0B U0B D4T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN0C U0B D5T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP0A P0A D3T VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XP0B P0B D4T P0A VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XP0C U0B D5T P0B VDD sg13_lv_pmos w=1.3u l=0.13u ng=1

* U1B = !(D4 | D5), nor2
XN1B U1B D4T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN1C U1B D5T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1B P1 D4T VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XP1C U1B D5T P1 VDD sg13_lv_pmos w=1.3u l=0.13u ng=1

* U2B = !(D5 | D4 & D3), aoi21
XN2A N2 D3T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2B U2B D4T N2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2C U2B D5T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP2A P2 D3T VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XP2B P2 D4T VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XP2C U2B D5T P2 VDD sg13_lv_pmos w=1.3u l=0.13u ng=1

* U4B = !(D5 & (D4 | D3)), oai21
XN4A N4 D3T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN4B N4 D4T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN4C U4B D5T N4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP4A P4 D3T VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XP4B U4B D4T P4 VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XP4C U4B D5T VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1

* U5B = !(D4 & D5), nand2
XN5B N5 D4T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN5C U5B D5T N5 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP5B U5B D4T VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XP5C U5B D5T VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1

* U6B = !(D3 & D4 & D5), nand3
XN6A N6A D3T VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN6B N6B D4T N6A VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XN6C U6B D5T N6B VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XP6A U6B D3T VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XP6B U6B D4T VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XP6C U6B D5T VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1

* output inverters
XNQ0 Q0 D0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPQ0 Q0 D0B VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNQ1 Q1 D1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPQ1 Q1 D1B VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNQ2 Q2 D2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPQ2 Q2 D2B VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNU0 U0 U0B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPU0 U0 U0B VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNU1 U1 U1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPU1 U1 U1B VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNU2 U2 U2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPU2 U2 U2B VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNU3 U3 D5B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPU3 U3 D5B VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNU4 U4 U4B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPU4 U4 U4B VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNU5 U5 U5B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPU5 U5 U5B VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
XNU6 U6 U6B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XPU6 U6 U6B VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
.ends

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PA driver load: open-drain pair on its own supply, AC-coupled from the tank} -730 -500 0 0 0.6 0.6 {}
T {ports} -730 -400 0 0 0.4 0.4 {}
T {coupling} -430 -400 0 0 0.4 0.4 {}
T {open-drain pair} -80 -400 0 0 0.4 0.4 {}
T {gate bias} -430 -80 0 0 0.4 0.4 {}
T {loads} 120 -80 0 0 0.4 0.4 {}
N -400 -310 -400 -290 {lab=GA}
N -400 -230 -400 -210 {lab=INP}
N -240 -310 -240 -290 {lab=GB}
N -240 -230 -240 -210 {lab=INN}
N 20 -320 20 -290 {lab=DRN}
N -40 -260 -20 -260 {lab=GA}
N 20 -230 20 -200 {lab=VSS}
N 20 -260 120 -260 {lab=VSS}
N 300 -320 300 -290 {lab=DRP}
N 240 -260 260 -260 {lab=GB}
N 300 -230 300 -200 {lab=VSS}
N 300 -260 400 -260 {lab=VSS}
N -400 10 -400 30 {lab=GA}
N -400 90 -400 110 {lab=VBPA}
N -160 10 -160 30 {lab=GB}
N -160 90 -160 110 {lab=VBPA}
N 160 10 160 30 {lab=VDDPA}
N 160 90 160 110 {lab=DRN}
N 400 10 400 30 {lab=VDDPA}
N 400 90 400 110 {lab=DRP}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -700 -260 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -700 -220 0 0 {name=p3 lab=DRP}
C {devices/opin.sym} -700 -180 0 0 {name=p4 lab=DRN}
C {devices/iopin.sym} -700 -140 0 0 {name=p5 lab=VDDPA}
C {devices/ipin.sym} -700 -100 0 0 {name=p6 lab=VBPA}
C {devices/iopin.sym} -700 -60 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -400 -260 0 0 {name=CA
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -400 -310 2 0 {name=l8 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} -400 -210 2 0 {name=l9 sig_type=std_logic lab=INP}
C {sg13g2_pr/cap_cmim.sym} -240 -260 0 0 {name=CB
model=cap_cmim
w=12u
l=12u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -240 -310 2 0 {name=l10 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -240 -210 2 0 {name=l11 sig_type=std_logic lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -260 0 0 {name=MA
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -320 2 0 {name=l12 sig_type=std_logic lab=DRN}
C {devices/lab_pin.sym} -40 -260 0 0 {name=l13 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -260 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -260 0 0 {name=MB
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -320 2 0 {name=l16 sig_type=std_logic lab=DRP}
C {devices/lab_pin.sym} 240 -260 0 0 {name=l17 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 300 -200 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -260 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} -400 60 0 0 {name=RA
w=0.5u
l=20u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -400 10 2 0 {name=l20 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} -400 110 2 0 {name=l21 sig_type=std_logic lab=VBPA}
C {sg13g2_pr/rppd.sym} -160 60 0 0 {name=RB
w=0.5u
l=20u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -160 10 2 0 {name=l22 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -160 110 2 0 {name=l23 sig_type=std_logic lab=VBPA}
C {sg13g2_pr/rppd.sym} 160 60 0 0 {name=RLA
w=2u
l=4u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 160 10 2 0 {name=l24 sig_type=std_logic lab=VDDPA}
C {devices/lab_pin.sym} 160 110 2 0 {name=l25 sig_type=std_logic lab=DRN}
C {sg13g2_pr/rppd.sym} 400 60 0 0 {name=RLB
w=2u
l=4u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 400 10 2 0 {name=l26 sig_type=std_logic lab=VDDPA}
C {devices/lab_pin.sym} 400 110 2 0 {name=l27 sig_type=std_logic lab=DRP}

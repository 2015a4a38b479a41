v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {class-C core: pair with dummies, tail capacitor, gate coupling and bias, spiral, switched array} -1130 -740 0 0 0.6 0.6 {}
T {ports} -1130 -620 0 0 0.4 0.4 {}
T {pair and dummies} -830 -240 0 0 0.4 0.4 {}
T {tail capacitor} 1030 -240 0 0 0.4 0.4 {}
T {gate coupling and bias} -830 120 0 0 0.4 0.4 {}
T {tank} -830 -620 0 0 0.4 0.4 {}
T {supply decoupling} 600 -620 0 0 0.4 0.4 {}
N -680 -160 -680 -130 {lab=OUTN}
N -740 -100 -720 -100 {lab=GA}
N -680 -70 -680 -40 {lab=TAIL}
N -680 -100 -580 -100 {lab=VSS}
N -400 -160 -400 -130 {lab=OUTP}
N -460 -100 -440 -100 {lab=GB}
N -400 -70 -400 -40 {lab=TAIL}
N -400 -100 -300 -100 {lab=VSS}
N -120 -160 -120 -130 {lab=TAIL}
N -180 -100 -160 -100 {lab=VSS}
N -120 -70 -120 -40 {lab=TAIL}
N -120 -100 -20 -100 {lab=VSS}
N 160 -160 160 -130 {lab=TAIL}
N 100 -100 120 -100 {lab=VSS}
N 160 -70 160 -40 {lab=TAIL}
N 160 -100 260 -100 {lab=VSS}
N 440 -160 440 -130 {lab=TAIL}
N 380 -100 400 -100 {lab=VSS}
N 440 -70 440 -40 {lab=TAIL}
N 440 -100 540 -100 {lab=VSS}
N 720 -160 720 -130 {lab=TAIL}
N 660 -100 680 -100 {lab=VSS}
N 720 -70 720 -40 {lab=TAIL}
N 720 -100 820 -100 {lab=VSS}
N 1060 -150 1060 -130 {lab=TAIL}
N 1060 -70 1060 -50 {lab=VSS}
N 1220 -150 1220 -130 {lab=TAIL}
N 1220 -70 1220 -50 {lab=VSS}
N -700 210 -700 230 {lab=GA}
N -700 290 -700 310 {lab=INP}
N -540 210 -540 230 {lab=GB}
N -540 290 -540 310 {lab=INN}
N -380 210 -380 230 {lab=GA}
N -380 290 -380 310 {lab=VG}
N -140 210 -140 230 {lab=GB}
N -140 290 -140 310 {lab=VG}
N 100 210 100 230 {lab=VDD}
N 100 290 100 310 {lab=VG}
N 340 210 340 230 {lab=VG}
N 340 290 340 310 {lab=VSS}
N -660 -510 -660 -490 {lab=OUTP}
N -720 -460 -700 -460 {lab=VDD}
N -660 -430 -660 -390 {lab=OUTN}
N -630 -430 -610 -430 {lab=VSS}
N 640 -510 640 -490 {lab=VDD}
N 640 -430 640 -410 {lab=VSS}
N 800 -510 800 -490 {lab=VDD}
N 800 -430 800 -410 {lab=VSS}
N -440 -510 -440 -490 {lab=OUTP}
N -440 -430 -440 -410 {lab=OUTN}
N -120 -550 -100 -550 {lab=D0}
N -120 -530 -100 -530 {lab=D1}
N -120 -510 -100 -510 {lab=D2}
N -120 -490 -100 -490 {lab=U0}
N -120 -470 -100 -470 {lab=U1}
N -120 -450 -100 -450 {lab=U2}
N -120 -430 -100 -430 {lab=U3}
N -120 -410 -100 -410 {lab=U4}
N -120 -390 -100 -390 {lab=U5}
N -120 -370 -100 -370 {lab=U6}
N 100 -480 120 -480 {lab=OUTP}
N 100 -440 120 -440 {lab=OUTN}
N 60 -630 60 -610 {lab=VDD}
N 60 -310 60 -290 {lab=VSS}
C {devices/ipin.sym} -1100 -520 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1100 -480 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -1100 -440 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -1100 -400 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -1100 -360 0 0 {name=p5 lab=TAIL}
C {devices/ipin.sym} -1100 -320 0 0 {name=p6 lab=D0}
C {devices/ipin.sym} -1100 -280 0 0 {name=p7 lab=D1}
C {devices/ipin.sym} -1100 -240 0 0 {name=p8 lab=D2}
C {devices/ipin.sym} -1100 -200 0 0 {name=p9 lab=U0}
C {devices/ipin.sym} -1100 -160 0 0 {name=p10 lab=U1}
C {devices/ipin.sym} -1100 -120 0 0 {name=p11 lab=U2}
C {devices/ipin.sym} -1100 -80 0 0 {name=p12 lab=U3}
C {devices/ipin.sym} -1100 -40 0 0 {name=p13 lab=U4}
C {devices/ipin.sym} -1100 0 0 0 {name=p14 lab=U5}
C {devices/ipin.sym} -1100 40 0 0 {name=p15 lab=U6}
C {devices/iopin.sym} -1100 80 0 0 {name=p16 lab=VDD}
C {devices/iopin.sym} -1100 120 0 0 {name=p17 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -100 0 0 {name=M1
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -160 2 0 {name=l18 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -740 -100 0 0 {name=l19 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} -680 -40 2 0 {name=l20 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -580 -100 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -420 -100 0 0 {name=M2
l=0.13u
w=80u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -400 -160 2 0 {name=l22 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -460 -100 0 0 {name=l23 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -400 -40 2 0 {name=l24 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -300 -100 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -100 0 0 {name=D1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -120 -160 2 0 {name=l26 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -180 -100 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -120 -40 2 0 {name=l28 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 -100 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -100 0 0 {name=D2
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 160 -160 2 0 {name=l30 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 160 -40 2 0 {name=l32 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 260 -100 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 0 {name=D3
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -160 2 0 {name=l34 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -40 2 0 {name=l36 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 540 -100 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -100 0 0 {name=D4
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -160 2 0 {name=l38 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -40 2 0 {name=l40 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 -100 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1060 -100 0 0 {name=CT1
model=cap_cmim
w=35.4u
l=35.4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1060 -150 2 0 {name=l42 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1060 -50 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1220 -100 0 0 {name=CT2
model=cap_cmim
w=35.4u
l=35.4u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -150 2 0 {name=l44 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1220 -50 2 0 {name=l45 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -700 260 0 0 {name=CA
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -700 210 2 0 {name=l46 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} -700 310 2 0 {name=l47 sig_type=std_logic lab=INP}
C {sg13g2_pr/cap_cmim.sym} -540 260 0 0 {name=CB
model=cap_cmim
w=26u
l=26u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -540 210 2 0 {name=l48 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -540 310 2 0 {name=l49 sig_type=std_logic lab=INN}
C {sg13g2_pr/rppd.sym} -380 260 0 0 {name=RA
w=0.5u
l=20u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -380 210 2 0 {name=l50 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} -380 310 2 0 {name=l51 sig_type=std_logic lab=VG}
C {sg13g2_pr/rppd.sym} -140 260 0 0 {name=RB
w=0.5u
l=20u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -140 210 2 0 {name=l52 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -140 310 2 0 {name=l53 sig_type=std_logic lab=VG}
C {sg13g2_pr/rppd.sym} 100 260 0 0 {name=RT
w=0.5u
l=100u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 100 210 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 100 310 2 0 {name=l55 sig_type=std_logic lab=VG}
C {sg13g2_pr/rppd.sym} 340 260 0 0 {name=RS
w=0.5u
l=300u
model=rppd
body=VSS
b=0
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 340 210 2 0 {name=l56 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} 340 310 2 0 {name=l57 sig_type=std_logic lab=VSS}
C {sg13g2_pr/inductor3.sym} -660 -460 0 0 {name=L
w=8u
s=2.1u
d=218.4u
nr_r=4
m=1
device=inductor3
spiceprefix=X
}
C {devices/lab_pin.sym} -660 -510 2 0 {name=l58 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -720 -460 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -660 -390 2 0 {name=l60 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} -610 -430 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 -460 0 0 {name=CD1
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -510 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 -410 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 800 -460 0 0 {name=CD2
model=cap_cmim
w=40u
l=40u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -510 2 0 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 800 -410 2 0 {name=l65 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -440 -460 0 0 {name=CF
model=cap_cmim
w=3u
l=3u
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -440 -510 2 0 {name=l66 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} -440 -410 2 0 {name=l67 sig_type=std_logic lab=OUTN}
C {switched_array.sym} 0 -460 0 0 {name=XSW}
C {devices/lab_pin.sym} -120 -550 0 0 {name=l70 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} -120 -530 0 0 {name=l71 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} -120 -510 0 0 {name=l72 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} -120 -490 0 0 {name=l73 sig_type=std_logic lab=U0}
C {devices/lab_pin.sym} -120 -470 0 0 {name=l74 sig_type=std_logic lab=U1}
C {devices/lab_pin.sym} -120 -450 0 0 {name=l75 sig_type=std_logic lab=U2}
C {devices/lab_pin.sym} -120 -430 0 0 {name=l76 sig_type=std_logic lab=U3}
C {devices/lab_pin.sym} -120 -410 0 0 {name=l77 sig_type=std_logic lab=U4}
C {devices/lab_pin.sym} -120 -390 0 0 {name=l78 sig_type=std_logic lab=U5}
C {devices/lab_pin.sym} -120 -370 0 0 {name=l79 sig_type=std_logic lab=U6}
C {devices/lab_pin.sym} 120 -480 2 0 {name=l80 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 120 -440 2 0 {name=l81 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 60 -630 2 0 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -290 2 0 {name=l83 sig_type=std_logic lab=VSS}

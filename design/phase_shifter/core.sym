v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 80 -150 80 150 {}
L 4 -80 150 80 150 {}
L 4 -80 -150 -80 150 {}
L 4 -100 -130 -80 -130 {}
L 4 -100 -110 -80 -110 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 20 150 20 170 {}
L 4 -100 -70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 -100 70 -80 70 {}
L 4 -100 90 -80 90 {}
L 4 -100 110 -80 110 {}
L 4 60 -170 60 -150 {}
L 4 60 150 60 170 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=INP dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=OUTN dir=inout}
B 5 17.5 167.5 22.5 172.5 {name=TAIL dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=D0 dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=D1 dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=D2 dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=U0 dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=U1 dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=U2 dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=U3 dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=U4 dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=U5 dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=U6 dir=in}
B 5 57.5 -172.5 62.5 -167.5 {name=VDD dir=inout}
B 5 57.5 167.5 62.5 172.5 {name=VSS dir=inout}
T {INP} -75 -136 0 0 0.2 0.2 {}
T {INN} -75 -116 0 0 0.2 0.2 {}
T {OUTP} 75 -26 0 1 0.2 0.2 {}
T {OUTN} 75 14 0 1 0.2 0.2 {}
T {TAIL} 16 135 0 1 0.2 0.2 {}
T {D0} -75 -76 0 0 0.2 0.2 {}
T {D1} -75 -56 0 0 0.2 0.2 {}
T {D2} -75 -36 0 0 0.2 0.2 {}
T {U0} -75 -16 0 0 0.2 0.2 {}
T {U1} -75 4 0 0 0.2 0.2 {}
T {U2} -75 24 0 0 0.2 0.2 {}
T {U3} -75 44 0 0 0.2 0.2 {}
T {U4} -75 64 0 0 0.2 0.2 {}
T {U5} -75 84 0 0 0.2 0.2 {}
T {U6} -75 104 0 0 0.2 0.2 {}
T {VDD} 56 -147 0 1 0.2 0.2 {}
T {VSS} 56 135 0 1 0.2 0.2 {}
T {@symname} -80 155 0 0 0.25 0.25 {}
T {@name} -80 -170 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 60 -80 60 -60 {}
L 4 -100 40 -80 40 {}
L 4 60 60 60 80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=DRP dir=out}
B 5 97.5 17.5 102.5 22.5 {name=DRN dir=out}
B 5 57.5 -82.5 62.5 -77.5 {name=VDDPA dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VBPA dir=in}
B 5 57.5 77.5 62.5 82.5 {name=VSS dir=inout}
T {INP} -75 -26 0 0 0.2 0.2 {}
T {INN} -75 14 0 0 0.2 0.2 {}
T {DRP} 75 -26 0 1 0.2 0.2 {}
T {DRN} 75 14 0 1 0.2 0.2 {}
T {VDDPA} 56 -57 0 1 0.2 0.2 {}
T {VBPA} -75 34 0 0 0.2 0.2 {}
T {VSS} 56 45 0 1 0.2 0.2 {}
T {@symname} -80 65 0 0 0.25 0.25 {}
T {@name} -80 -80 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 -60 80 -60 {}
L 4 60 60 80 60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=BL dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PCG dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LOAD dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=PROG dir=in}
B 5 77.5 -62.5 82.5 -57.5 {name=VDDR dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout}
T {@name} -60 -85 0 0 0.2 0.2 {}
T {@symname} -40 30 0 0 0.2 0.2 {}
T {BL} -57 -65 0 0 0.15 0.15 {}
T {PCG} -57 -45 0 0 0.15 0.15 {}
T {LOAD} -57 -25 0 0 0.15 0.15 {}
T {EN} -57 -5 0 0 0.15 0.15 {}
T {PROG} -57 15 0 0 0.15 0.15 {}
T {VDDR} 57 -65 0 1 0.15 0.15 {}
T {VSS} 57 55 0 1 0.15 0.15 {}

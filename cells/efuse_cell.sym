v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -60 0 -40 0 {}
L 4 40 -20 60 -20 {}
L 4 40 0 60 0 {}
L 4 40 20 60 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=RWL dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=LINK dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=BL dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=SL dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=VPP dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=VSS dir=inout}
T {@name} -40 -45 0 0 0.2 0.2 {}
T {@symname} -35 -10 0 0 0.2 0.2 {}
T {RWL} -37 -25 0 0 0.15 0.15 {}
T {LINK} -37 15 0 0 0.15 0.15 {}
T {BL} 37 -25 0 1 0.15 0.15 {}
T {SL} 37 -5 0 1 0.15 0.15 {}
T {VPP} 37 15 0 1 0.15 0.15 {}
T {VSS} -37 -5 0 0 0.15 0.15 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {eFuse cell} -300 -500 0 0 0.5 0.5 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=RWL}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=LINK}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=BL}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=SL}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VPP}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1
W=12 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=1.74 as=3.6 pd=12.58 ps=25.2 nrd=0.01 nrs=0.01 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l6 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 0 0 0 {name=l7 sig_type=std_logic lab=RWL}
C {lab_pin.sym} 20 30 0 1 {name=l8 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=SL}
T {12/0.5 as two 6 um gates on one drain: each source has a p+ SL tap butted along its 6 um outer edge, which the program current crosses; channel about half the 0.64 kOhm of one 6 um gate at ss, 85 C, VGS 2.3 V; each source 0.3 um, the least butted-tap spacing from the gate, one contact column; nrd, nrs are the 0.06 um from the contacts to the gate} 70 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 300 0 0 0 {name=R1
W=0.4 L=0.36 model=res_generic_po spiceprefix=X mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L r=@r m=@mult"
r=0}
C {lab_pin.sym} 300 -30 0 1 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 300 30 0 1 {name=l15 sig_type=std_logic lab=LINK}
T {0.4/0.36: the drawn link, 50.44 Ohm unblown, 1.5 V at 30 mA; keeps the kit mismatch of its own area} 370 -45 0 0 0.2 0.2 {}
T {The programmed part of the link sits in the level above, between LINK and the row line, so the cell holds kit devices only} -300 -460 0 0 0.2 0.2 {}
T {VPP holds the deep n-well and VSS the substrate, with no device of their own; the program diode is MN1's source junction to the p-well on SL} -300 -200 0 0 0.2 0.2 {}

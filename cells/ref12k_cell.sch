v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {12 kOhm reference cell} -300 -500 0 0 0.5 0.5 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=RWL}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=WWLB}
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
T {12/0.5 in two gates: same device as the fuse cell} 70 -45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1
W=0.35 L=11.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l14 sig_type=std_logic lab=N1}
C {lab_pin.sym} 300 30 0 1 {name=l15 sig_type=std_logic lab=WWLB}
C {lab_pin.sym} 280 0 0 0 {name=l16 sig_type=std_logic lab=SL}
T {0.35/11.1: 12.0 kOhm at tt, 27 C, the weakest accepted blown fuse} 370 -45 0 0 0.2 0.2 {}
T {VPP holds the deep n-well and VSS the substrate, with no device of their own; the program diode is MN1's source junction to the p-well on SL} -300 -200 0 0 0.2 0.2 {}

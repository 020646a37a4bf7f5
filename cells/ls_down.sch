v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Down-shifter to VDDC} -300 -500 0 0 0.5 0.5 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=A}
C {opin.sym} -600 -370 0 0 {name=p2 lab=Y}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VDDC}
C {iopin.sym} -600 -310 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -60 0 0 {name=MP1
W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -90 0 1 {name=l5 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} -20 -60 0 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=MID}
C {lab_pin.sym} 20 -60 0 1 {name=l8 sig_type=std_logic lab=VDDC}
T {4/0.5: thick-oxide pull-up with only 1.62 V of drive} 70 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 120 0 0 {name=MN1
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 90 0 1 {name=l9 sig_type=std_logic lab=MID}
C {lab_pin.sym} -20 120 0 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 20 150 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {1/0.5: full VDDR drive} 70 75 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 300 0 0 0 {name=x1
VGND=VSS VNB=VSS VPB=VDDC VPWR=VDDC prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 0 0 0 {name=l13 sig_type=std_logic lab=MID}
C {lab_pin.sym} 340 0 0 1 {name=l14 sig_type=std_logic lab=Y}
T {inv_1: restores the VDDC edge for the flip-flop} 370 -45 0 0 0.2 0.2 {}

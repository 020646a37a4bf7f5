v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bitline front end} -300 -500 0 0 0.5 0.5 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=PCG}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=LOAD}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=PROG}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=BL}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VDDR}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=MP1
W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l8 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} -20 -200 0 0 {name=l9 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -170 0 1 {name=l10 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 -200 0 1 {name=l11 sig_type=std_logic lab=VDDR}
T {2/0.5: logic, EN to ENB} 70 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -80 0 0 {name=MN1
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -110 0 1 {name=l12 sig_type=std_logic lab=ENB}
C {lab_pin.sym} -20 -80 0 0 {name=l13 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 -50 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {1/0.5: logic} 70 -125 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -260 0 0 {name=MP2
W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -290 0 1 {name=l16 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 380 -260 0 0 {name=l17 sig_type=std_logic lab=PCG}
C {lab_pin.sym} 420 -230 0 1 {name=l18 sig_type=std_logic lab=NOR1A}
C {lab_pin.sym} 420 -260 0 1 {name=l19 sig_type=std_logic lab=VDDR}
T {2/0.5: series pull-up, speed not critical} 470 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -140 0 0 {name=MP3
W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -170 0 1 {name=l20 sig_type=std_logic lab=NOR1A}
C {lab_pin.sym} 380 -140 0 0 {name=l21 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 -110 0 1 {name=l22 sig_type=std_logic lab=PCX}
C {lab_pin.sym} 420 -140 0 1 {name=l23 sig_type=std_logic lab=VDDR}
T {2/0.5: series pull-up} 470 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 -20 0 0 {name=MN2
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -50 0 1 {name=l24 sig_type=std_logic lab=PCX}
C {lab_pin.sym} 380 -20 0 0 {name=l25 sig_type=std_logic lab=PCG}
C {lab_pin.sym} 420 10 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -20 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {1/0.5: logic} 470 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 100 0 0 {name=MN3
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 70 0 1 {name=l28 sig_type=std_logic lab=PCX}
C {lab_pin.sym} 380 100 0 0 {name=l29 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 420 130 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {1/0.5: logic} 470 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -260 0 0 {name=MP4
W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -290 0 1 {name=l32 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 780 -260 0 0 {name=l33 sig_type=std_logic lab=PCX}
C {lab_pin.sym} 820 -230 0 1 {name=l34 sig_type=std_logic lab=NOR2A}
C {lab_pin.sym} 820 -260 0 1 {name=l35 sig_type=std_logic lab=VDDR}
T {2/0.5: series pull-up} 870 -305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -140 0 0 {name=MP5
W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -170 0 1 {name=l36 sig_type=std_logic lab=NOR2A}
C {lab_pin.sym} 780 -140 0 0 {name=l37 sig_type=std_logic lab=PROG}
C {lab_pin.sym} 820 -110 0 1 {name=l38 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 820 -140 0 1 {name=l39 sig_type=std_logic lab=VDDR}
T {2/0.5: series pull-up} 870 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -20 0 0 {name=MN4
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -50 0 1 {name=l40 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 780 -20 0 0 {name=l41 sig_type=std_logic lab=PCX}
C {lab_pin.sym} 820 10 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -20 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {1/0.5: logic} 870 -65 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 100 0 0 {name=MN5
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 70 0 1 {name=l44 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 780 100 0 0 {name=l45 sig_type=std_logic lab=PROG}
C {lab_pin.sym} 820 130 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 100 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {1/0.5: logic} 870 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 100 0 0 {name=MN6
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 70 0 1 {name=l48 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1180 100 0 0 {name=l49 sig_type=std_logic lab=PRE}
C {lab_pin.sym} 1220 130 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {1/0.5: clears 0.2 pF in under 2 ns, little drain load on BL} 1270 55 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=MP6
W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l52 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} -20 300 0 0 {name=l53 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 20 330 0 1 {name=l54 sig_type=std_logic lab=LOADB}
C {lab_pin.sym} 20 300 0 1 {name=l55 sig_type=std_logic lab=VDDR}
T {2/0.5: drives 30 fF of switch gate} 70 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 420 0 0 {name=MN7
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 390 0 1 {name=l56 sig_type=std_logic lab=LOADB}
C {lab_pin.sym} -20 420 0 0 {name=l57 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} 20 450 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {1/0.5: logic} 70 375 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=MP7
W=20 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.029 nrs=0.0145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 1 {name=l60 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 380 300 0 0 {name=l61 sig_type=std_logic lab=LOADB}
C {lab_pin.sym} 420 330 0 1 {name=l62 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 420 300 0 1 {name=l63 sig_type=std_logic lab=VDDR}
T {20/0.5, 2 fingers: 0.46 kOhm at ss, 85 C, under 0.8 percent of RL} 470 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 360 0 0 {name=R1
W=0.69 L=12.685 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 330 0 1 {name=l64 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 800 390 0 1 {name=l65 sig_type=std_logic lab=RL1}
C {lab_pin.sym} 780 360 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {0.69/12.685: 6.5 kOhm unit of the VREF string, 8 make RL 52 kOhm} 870 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 360 0 0 {name=R2
W=0.69 L=12.685 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 330 0 1 {name=l67 sig_type=std_logic lab=RL1}
C {lab_pin.sym} 1060 390 0 1 {name=l68 sig_type=std_logic lab=RL2}
C {lab_pin.sym} 1040 360 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {0.69/12.685: 6.5 kOhm unit of the VREF string, 8 make RL 52 kOhm} 1130 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 360 0 0 {name=R3
W=0.69 L=12.685 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 330 0 1 {name=l70 sig_type=std_logic lab=RL2}
C {lab_pin.sym} 1320 390 0 1 {name=l71 sig_type=std_logic lab=RL3}
C {lab_pin.sym} 1300 360 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {0.69/12.685: 6.5 kOhm unit of the VREF string, 8 make RL 52 kOhm} 1390 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1580 360 0 0 {name=R4
W=0.69 L=12.685 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1580 330 0 1 {name=l73 sig_type=std_logic lab=RL3}
C {lab_pin.sym} 1580 390 0 1 {name=l74 sig_type=std_logic lab=RL4}
C {lab_pin.sym} 1560 360 0 0 {name=l75 sig_type=std_logic lab=VSS}
T {0.69/12.685: 6.5 kOhm unit of the VREF string, 8 make RL 52 kOhm} 1650 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 560 0 0 {name=R5
W=0.69 L=12.685 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 530 0 1 {name=l76 sig_type=std_logic lab=RL4}
C {lab_pin.sym} 800 590 0 1 {name=l77 sig_type=std_logic lab=RL5}
C {lab_pin.sym} 780 560 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {0.69/12.685: 6.5 kOhm unit of the VREF string, 8 make RL 52 kOhm} 870 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1060 560 0 0 {name=R6
W=0.69 L=12.685 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 530 0 1 {name=l79 sig_type=std_logic lab=RL5}
C {lab_pin.sym} 1060 590 0 1 {name=l80 sig_type=std_logic lab=RL6}
C {lab_pin.sym} 1040 560 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {0.69/12.685: 6.5 kOhm unit of the VREF string, 8 make RL 52 kOhm} 1130 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 560 0 0 {name=R7
W=0.69 L=12.685 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 530 0 1 {name=l82 sig_type=std_logic lab=RL6}
C {lab_pin.sym} 1320 590 0 1 {name=l83 sig_type=std_logic lab=RL7}
C {lab_pin.sym} 1300 560 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {0.69/12.685: 6.5 kOhm unit of the VREF string, 8 make RL 52 kOhm} 1390 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1580 560 0 0 {name=R8
W=0.69 L=12.685 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1580 530 0 1 {name=l85 sig_type=std_logic lab=RL7}
C {lab_pin.sym} 1580 590 0 1 {name=l86 sig_type=std_logic lab=BL}
C {lab_pin.sym} 1560 560 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {0.69/12.685: 6.5 kOhm unit of the VREF string, 8 make RL 52 kOhm} 1650 515 0 0 0.2 0.2 {}

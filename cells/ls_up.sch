v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Up-shifter} -800 -560 0 0 0.5 0.5 {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=A}
C {opin.sym} -800 -370 0 0 {name=p2 lab=Y}
C {iopin.sym} -800 -340 0 0 {name=p3 lab=VDDC}
C {iopin.sym} -800 -310 0 0 {name=p4 lab=VDDH}
C {iopin.sym} -800 -280 0 0 {name=p5 lab=VSS}
C {sky130_stdcells/inv_1.sym} -400 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDDC VPWR=VDDC prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} -360 0 0 1 {name=l2 lab=AB}
T {kit inv_1: complement of the input for MN2} -320 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=MN1 W=4 L=0.5 nf=2 mult=1 ad=1.16 as=1.16 pd=5.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=QB}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VSS}
T {4/0.5 in 2 fingers: input pair, overpowers MP1 with VGS 1.62 V at ss, -40 C} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=MN2 W=4 L=0.5 nf=2 mult=1 ad=1.16 as=1.16 pd=5.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=Q}
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=AB}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=VSS}
T {4/0.5 in 2 fingers: input pair, matches MN1} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MP1 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=VDDH}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=Q}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=QB}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=VDDH}
T {0.5/0.5: latch load, wider than MP2 so QB rises first at power-up} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=MP2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l15 lab=VDDH}
C {lab_pin.sym} 580 200 0 0 {name=l16 lab=QB}
C {lab_pin.sym} 620 230 0 1 {name=l17 lab=Q}
C {lab_pin.sym} 620 200 0 1 {name=l18 lab=VDDH}
T {0.42/0.5: minimum latch load so MN2, MN3 and MNR win} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=MN3 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=Q}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=QB}
C {lab_pin.sym} 20 430 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l22 lab=VSS}
T {0.5/0.5: holds Q low while QB is high, fixes the power-up state} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=MNR W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l23 lab=Q}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=K}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l26 lab=VSS}
T {2/0.5: resets Q once VDDC is gone, beats MP2 well before K reaches VDDH} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=MPD1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l27 lab=VDDH}
C {lab_pin.sym} 580 400 0 0 {name=l28 lab=KD1}
C {lab_pin.sym} 620 430 0 1 {name=l29 lab=KD1}
C {lab_pin.sym} 620 400 0 1 {name=l30 lab=VDDH}
T {0.42/0.5: diode, keeps the K feed subthreshold (5 nA at most) while VDDC is up} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=MPD2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l31 lab=KD1}
C {lab_pin.sym} 580 600 0 0 {name=l32 lab=KD2}
C {lab_pin.sym} 620 630 0 1 {name=l33 lab=KD2}
C {lab_pin.sym} 620 600 0 1 {name=l34 lab=VDDH}
T {0.42/0.5: second diode, as MPD1} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=MPV W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l35 lab=KD2}
C {lab_pin.sym} 580 800 0 0 {name=l36 lab=VDDC}
C {lab_pin.sym} 620 830 0 1 {name=l37 lab=KV}
C {lab_pin.sym} 620 800 0 1 {name=l38 lab=VDDH}
T {0.42/4: opens as VDDC falls, long to limit the K feed} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=MPK W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l39 lab=KV}
C {lab_pin.sym} 580 1000 0 0 {name=l40 lab=QB}
C {lab_pin.sym} 620 1030 0 1 {name=l41 lab=K}
C {lab_pin.sym} 620 1000 0 1 {name=l42 lab=VDDH}
T {0.42/4: feeds K only while the output is high, long as MPV} 660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=MNK W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l43 lab=K}
C {lab_pin.sym} -20 800 0 0 {name=l44 lab=VDDC}
C {lab_pin.sym} 20 830 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l46 lab=VSS}
T {0.42/1: holds K low while VDDC is up, small to leak little once it is off} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MPO W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l47 lab=VDDH}
C {lab_pin.sym} 1180 0 0 0 {name=l48 lab=QB}
C {lab_pin.sym} 1220 30 0 1 {name=l49 lab=Y}
C {lab_pin.sym} 1220 0 0 1 {name=l50 lab=VDDH}
T {2/0.5: output, 0.3 ns into 10 fF} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=MNO W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l51 lab=Y}
C {lab_pin.sym} 1180 200 0 0 {name=l52 lab=QB}
C {lab_pin.sym} 1220 230 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l54 lab=VSS}
T {1/0.5: output pull-down, half of MPO} 1260 180 0 0 0.2 0.2 {}

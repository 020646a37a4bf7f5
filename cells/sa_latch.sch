v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch, PMOS input} -300 -500 0 0 0.5 0.5 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=SAEN}
C {opin.sym} -600 -310 0 0 {name=p4 lab=Q}
C {opin.sym} -600 -280 0 0 {name=p5 lab=QB}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VDDR}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -300 0 0 {name=MP1
W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -330 0 1 {name=l8 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} -620 -300 0 0 {name=l9 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} -580 -270 0 1 {name=l10 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -580 -300 0 1 {name=l11 sig_type=std_logic lab=VDDR}
T {4/0.5: drives the tail and four reset gates} -530 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 -180 0 0 {name=MP2
W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -210 0 1 {name=l12 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} -620 -180 0 0 {name=l13 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -580 -150 0 1 {name=l14 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -580 -180 0 1 {name=l15 sig_type=std_logic lab=VDDR}
T {4/0.5: drives the tail and four reset gates} -530 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 -60 0 0 {name=MN1
W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -90 0 1 {name=l16 sig_type=std_logic lab=CKB}
C {lab_pin.sym} -620 -60 0 0 {name=l17 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} -580 -30 0 1 {name=l18 sig_type=std_logic lab=CKN}
C {lab_pin.sym} -580 -60 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {4/0.5: series pair, fast falling clock} -530 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 60 0 0 {name=MN2
W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 30 0 1 {name=l20 sig_type=std_logic lab=CKN}
C {lab_pin.sym} -620 60 0 0 {name=l21 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -580 90 0 1 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 60 0 1 {name=l23 sig_type=std_logic lab=VSS}
T {4/0.5: series pair, fast falling clock} -530 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 240 0 0 {name=MP3
W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 210 0 1 {name=l24 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} -620 240 0 0 {name=l25 sig_type=std_logic lab=Q}
C {lab_pin.sym} -580 270 0 1 {name=l26 sig_type=std_logic lab=DONEA}
C {lab_pin.sym} -580 240 0 1 {name=l27 sig_type=std_logic lab=VDDR}
T {2/0.5: series pull-up, slow edge is harmless} -530 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -600 360 0 0 {name=MP4
W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 330 0 1 {name=l28 sig_type=std_logic lab=DONEA}
C {lab_pin.sym} -620 360 0 0 {name=l29 sig_type=std_logic lab=QB}
C {lab_pin.sym} -580 390 0 1 {name=l30 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -580 360 0 1 {name=l31 sig_type=std_logic lab=VDDR}
T {2/0.5: series pull-up} -530 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 480 0 0 {name=MN3
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 450 0 1 {name=l32 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -620 480 0 0 {name=l33 sig_type=std_logic lab=Q}
C {lab_pin.sym} -580 510 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 480 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {1/0.5: logic} -530 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -600 600 0 0 {name=MN4
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 570 0 1 {name=l36 sig_type=std_logic lab=DONEB}
C {lab_pin.sym} -620 600 0 0 {name=l37 sig_type=std_logic lab=QB}
C {lab_pin.sym} -580 630 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 600 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {1/0.5: logic} -530 555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=MP5
W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -330 0 1 {name=l40 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 180 -300 0 0 {name=l41 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 220 -270 0 1 {name=l42 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 220 -300 0 1 {name=l43 sig_type=std_logic lab=VDDR}
T {1/2: limits the pair current, for gain and a small tail swing} 270 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -120 0 0 {name=MP6
W=4 L=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -150 0 1 {name=l44 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 -120 0 0 {name=l45 sig_type=std_logic lab=INPF}
C {lab_pin.sym} 20 -90 0 1 {name=l46 sig_type=std_logic lab=X1}
C {lab_pin.sym} 20 -120 0 1 {name=l47 sig_type=std_logic lab=VDDR}
T {4/1.5: 6 um2 per side, offset sigma 7 mV with the latch pairs} 70 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -120 0 0 {name=MP7
W=4 L=1.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -150 0 1 {name=l48 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 380 -120 0 0 {name=l49 sig_type=std_logic lab=INNF}
C {lab_pin.sym} 420 -90 0 1 {name=l50 sig_type=std_logic lab=X2}
C {lab_pin.sym} 420 -120 0 1 {name=l51 sig_type=std_logic lab=VDDR}
T {4/1.5: 6 um2 per side, offset sigma 7 mV with the latch pairs} 470 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 360 0 0 {name=MP10
W=1 L=1.5 nf=1 mult=2 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 330 0 1 {name=l153 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 780 360 0 0 {name=l154 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 820 390 0 1 {name=l155 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 820 360 0 1 {name=l156 sig_type=std_logic lab=VDDR}
T {1/1.5, 2 fingers: the input pair's end dummies, held off on VDDR} 870 315 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 60 0 0 {name=MP8
W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l52 sig_type=std_logic lab=X1}
C {lab_pin.sym} -20 60 0 0 {name=l53 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 20 90 0 1 {name=l54 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 20 60 0 1 {name=l55 sig_type=std_logic lab=VDDR}
T {4/1: regeneration, sized down their share of the offset} 70 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 60 0 0 {name=MP9
W=4 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 0 1 {name=l56 sig_type=std_logic lab=X2}
C {lab_pin.sym} 380 60 0 0 {name=l57 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 420 90 0 1 {name=l58 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 420 60 0 1 {name=l59 sig_type=std_logic lab=VDDR}
T {4/1: regeneration, sized down their share of the offset} 470 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 240 0 0 {name=MN5
W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 210 0 1 {name=l60 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} -20 240 0 0 {name=l61 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 20 270 0 1 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {2/1: regeneration and hold, sized for offset} 70 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 240 0 0 {name=MN6
W=2 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 210 0 1 {name=l64 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 380 240 0 0 {name=l65 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 420 270 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 240 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {2/1: regeneration and hold, sized for offset} 470 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -120 0 0 {name=MN7
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -150 0 1 {name=l68 sig_type=std_logic lab=X1}
C {lab_pin.sym} 780 -120 0 0 {name=l69 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 820 -90 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -120 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {1/0.5: resets the node low between decisions} 870 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -120 0 0 {name=MN8
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -150 0 1 {name=l72 sig_type=std_logic lab=X2}
C {lab_pin.sym} 980 -120 0 0 {name=l73 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1020 -90 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -120 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {1/0.5: resets the node low between decisions} 1070 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 120 0 0 {name=MN9
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 90 0 1 {name=l76 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 780 120 0 0 {name=l77 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 820 150 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 120 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {1/0.5: resets the node low between decisions} 870 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 120 0 0 {name=MN10
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 90 0 1 {name=l80 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 980 120 0 0 {name=l81 sig_type=std_logic lab=CKB}
C {lab_pin.sym} 1020 150 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 120 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {1/0.5: resets the node low between decisions} 1070 75 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R1
W=0.69 L=12.685 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 450 0 1 {name=l84 sig_type=std_logic lab=INN}
C {lab_pin.sym} 0 510 0 1 {name=l85 sig_type=std_logic lab=INNF}
C {lab_pin.sym} -20 480 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {0.69/12.685: one 6.5 kOhm string unit; INP has the same filter, so both inputs see one RC} 70 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 480 0 0 {name=C1
W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 450 0 1 {name=l87 sig_type=std_logic lab=INNF}
C {lab_pin.sym} 400 510 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {7 x 7 um, 0.1 pF: matches the bitline capacitance} 470 435 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=MP12
W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -330 0 1 {name=l89 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 1280 -300 0 0 {name=l90 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1320 -270 0 1 {name=l91 sig_type=std_logic lab=QA}
C {lab_pin.sym} 1320 -300 0 1 {name=l92 sig_type=std_logic lab=VDDR}
T {2/0.5: series pull-up} 1370 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -180 0 0 {name=MP13
W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -210 0 1 {name=l93 sig_type=std_logic lab=QA}
C {lab_pin.sym} 1280 -180 0 0 {name=l94 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1320 -150 0 1 {name=l95 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1320 -180 0 1 {name=l96 sig_type=std_logic lab=VDDR}
T {2/0.5: series pull-up} 1370 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -60 0 0 {name=MP14
W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -90 0 1 {name=l97 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 1280 -60 0 0 {name=l98 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 1320 -30 0 1 {name=l99 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1320 -60 0 1 {name=l100 sig_type=std_logic lab=VDDR}
T {1/0.5: clears the output} 1370 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 60 0 0 {name=MN11
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 30 0 1 {name=l101 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1280 60 0 0 {name=l102 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1320 90 0 1 {name=l103 sig_type=std_logic lab=QS}
C {lab_pin.sym} 1320 60 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {1/0.5: set input, small load on the comparator} 1370 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 180 0 0 {name=MN12
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 150 0 1 {name=l105 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1280 180 0 0 {name=l106 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1320 210 0 1 {name=l107 sig_type=std_logic lab=QS}
C {lab_pin.sym} 1320 180 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {1/0.5: hold} 1370 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 300 0 0 {name=MN13
W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 270 0 1 {name=l109 sig_type=std_logic lab=QS}
C {lab_pin.sym} 1280 300 0 0 {name=l110 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 1320 330 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 300 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {2/0.5: series with the set and hold devices} 1370 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 460 0 0 {name=MP15
W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 430 0 1 {name=l113 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 1280 460 0 0 {name=l114 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1320 490 0 1 {name=l115 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1320 460 0 1 {name=l116 sig_type=std_logic lab=VDDR}
T {4/0.5: drives the down-shifter and wiring} 1370 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 580 0 0 {name=MN15
W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 550 0 1 {name=l117 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1280 580 0 0 {name=l118 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1320 610 0 1 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 580 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {2/0.5: logic} 1370 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -300 0 0 {name=MP17
W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -330 0 1 {name=l121 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 1780 -300 0 0 {name=l122 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1820 -270 0 1 {name=l123 sig_type=std_logic lab=QBA}
C {lab_pin.sym} 1820 -300 0 1 {name=l124 sig_type=std_logic lab=VDDR}
T {2/0.5: series pull-up} 1870 -345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -180 0 0 {name=MP18
W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -210 0 1 {name=l125 sig_type=std_logic lab=QBA}
C {lab_pin.sym} 1780 -180 0 0 {name=l126 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 -150 0 1 {name=l127 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1820 -180 0 1 {name=l128 sig_type=std_logic lab=VDDR}
T {2/0.5: series pull-up} 1870 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -60 0 0 {name=MP19
W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 -90 0 1 {name=l129 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 1780 -60 0 0 {name=l130 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 1820 -30 0 1 {name=l131 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1820 -60 0 1 {name=l132 sig_type=std_logic lab=VDDR}
T {1/0.5: clears the output} 1870 -105 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 60 0 0 {name=MN16
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 30 0 1 {name=l133 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1780 60 0 0 {name=l134 sig_type=std_logic lab=OUTA}
C {lab_pin.sym} 1820 90 0 1 {name=l135 sig_type=std_logic lab=QBS}
C {lab_pin.sym} 1820 60 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {1/0.5: set input, small load on the comparator} 1870 15 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 180 0 0 {name=MN17
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 150 0 1 {name=l137 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1780 180 0 0 {name=l138 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 210 0 1 {name=l139 sig_type=std_logic lab=QBS}
C {lab_pin.sym} 1820 180 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {1/0.5: hold} 1870 135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 300 0 0 {name=MN18
W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 270 0 1 {name=l141 sig_type=std_logic lab=QBS}
C {lab_pin.sym} 1780 300 0 0 {name=l142 sig_type=std_logic lab=SAEN}
C {lab_pin.sym} 1820 330 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {2/0.5: series with the set and hold devices} 1870 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 460 0 0 {name=MP20
W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 430 0 1 {name=l145 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 1780 460 0 0 {name=l146 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1820 490 0 1 {name=l147 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1820 460 0 1 {name=l148 sig_type=std_logic lab=VDDR}
T {4/0.5: drives the down-shifter and wiring} 1870 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 580 0 0 {name=MN20
W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 550 0 1 {name=l149 sig_type=std_logic lab=QB}
C {lab_pin.sym} 1780 580 0 0 {name=l150 sig_type=std_logic lab=QBN}
C {lab_pin.sym} 1820 610 0 1 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 580 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {2/0.5: logic} 1870 535 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 680 0 0 {name=R2
W=0.69 L=12.685 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 650 0 1 {name=l89 sig_type=std_logic lab=INP}
C {lab_pin.sym} 0 710 0 1 {name=l90 sig_type=std_logic lab=INPF}
C {lab_pin.sym} -20 680 0 0 {name=l91 sig_type=std_logic lab=VSS}
T {same unit as R1: keeps the kickback of the input pair at SAEN off the bitline, which would raise the link current} 70 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 680 0 0 {name=C2
W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 650 0 1 {name=l92 sig_type=std_logic lab=INPF}
C {lab_pin.sym} 400 710 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {7 x 7 um, as C1: takes the kickback charge} 470 635 0 0 0.2 0.2 {}

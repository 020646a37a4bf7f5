v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=TRIP}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=TAP0}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=TAP1}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=TAP2}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=EN}
C {ipin.sym} -600 -160 0 0 {name=p9 lab=HOLD}
C {opin.sym} -600 -250 0 0 {name=p6 lab=SAEN}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VDDR}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MS0P W=1.3 L=4 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 sel=true lab=VDDR}
C {lab_pin.sym} -20 0 0 0 {name=l10 sel=true lab=TRIP}
C {lab_pin.sym} 20 30 0 1 {name=l11 sel=true lab=m0}
C {lab_pin.sym} 20 0 0 1 {name=l12 sel=true lab=VDDR}
T {starved by L = 4 um, sets about 6 ns with the MIM load} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 140 0 0 {name=MS0N W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l13 sel=true lab=m0}
C {lab_pin.sym} -20 140 0 0 {name=l14 sel=true lab=TRIP}
C {lab_pin.sym} 20 170 0 1 {name=l15 sel=true lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l16 sel=true lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 280 0 0 {name=C0 W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 250 0 1 {name=l17 sel=true lab=m0}
C {lab_pin.sym} 0 310 0 1 {name=l18 sel=true lab=VSS}
T {40 fF stage load} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 420 0 0 {name=MR0P W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l19 sel=true lab=VDDR}
C {lab_pin.sym} -20 420 0 0 {name=l20 sel=true lab=m0}
C {lab_pin.sym} 20 450 0 1 {name=l21 sel=true lab=d0}
C {lab_pin.sym} 20 420 0 1 {name=l22 sel=true lab=VDDR}
T {restores the slow edge} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 560 0 0 {name=MR0N W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l23 sel=true lab=d0}
C {lab_pin.sym} -20 560 0 0 {name=l24 sel=true lab=m0}
C {lab_pin.sym} 20 590 0 1 {name=l25 sel=true lab=VSS}
C {lab_pin.sym} 20 560 0 1 {name=l26 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 700 0 0 {name=MS1P W=1.3 L=4 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l27 sel=true lab=VDDR}
C {lab_pin.sym} -20 700 0 0 {name=l28 sel=true lab=d0}
C {lab_pin.sym} 20 730 0 1 {name=l29 sel=true lab=m1}
C {lab_pin.sym} 20 700 0 1 {name=l30 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 840 0 0 {name=MS1N W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l31 sel=true lab=m1}
C {lab_pin.sym} -20 840 0 0 {name=l32 sel=true lab=d0}
C {lab_pin.sym} 20 870 0 1 {name=l33 sel=true lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l34 sel=true lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 980 0 0 {name=C1 W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 950 0 1 {name=l35 sel=true lab=m1}
C {lab_pin.sym} 0 1010 0 1 {name=l36 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1120 0 0 {name=MR1P W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l37 sel=true lab=VDDR}
C {lab_pin.sym} -20 1120 0 0 {name=l38 sel=true lab=m1}
C {lab_pin.sym} 20 1150 0 1 {name=l39 sel=true lab=d1}
C {lab_pin.sym} 20 1120 0 1 {name=l40 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=MR1N W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l41 sel=true lab=d1}
C {lab_pin.sym} 380 0 0 0 {name=l42 sel=true lab=m1}
C {lab_pin.sym} 420 30 0 1 {name=l43 sel=true lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l44 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 140 0 0 {name=MS2P W=1.3 L=4 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 110 0 1 {name=l45 sel=true lab=VDDR}
C {lab_pin.sym} 380 140 0 0 {name=l46 sel=true lab=d1}
C {lab_pin.sym} 420 170 0 1 {name=l47 sel=true lab=m2}
C {lab_pin.sym} 420 140 0 1 {name=l48 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 280 0 0 {name=MS2N W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 250 0 1 {name=l49 sel=true lab=m2}
C {lab_pin.sym} 380 280 0 0 {name=l50 sel=true lab=d1}
C {lab_pin.sym} 420 310 0 1 {name=l51 sel=true lab=VSS}
C {lab_pin.sym} 420 280 0 1 {name=l52 sel=true lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 420 0 0 {name=C2 W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 390 0 1 {name=l53 sel=true lab=m2}
C {lab_pin.sym} 400 450 0 1 {name=l54 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 560 0 0 {name=MR2P W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 530 0 1 {name=l55 sel=true lab=VDDR}
C {lab_pin.sym} 380 560 0 0 {name=l56 sel=true lab=m2}
C {lab_pin.sym} 420 590 0 1 {name=l57 sel=true lab=d2}
C {lab_pin.sym} 420 560 0 1 {name=l58 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 700 0 0 {name=MR2N W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l59 sel=true lab=d2}
C {lab_pin.sym} 380 700 0 0 {name=l60 sel=true lab=m2}
C {lab_pin.sym} 420 730 0 1 {name=l61 sel=true lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l62 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 840 0 0 {name=MS3P W=1.3 L=4 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 810 0 1 {name=l63 sel=true lab=VDDR}
C {lab_pin.sym} 380 840 0 0 {name=l64 sel=true lab=d2}
C {lab_pin.sym} 420 870 0 1 {name=l65 sel=true lab=m3}
C {lab_pin.sym} 420 840 0 1 {name=l66 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 980 0 0 {name=MS3N W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 950 0 1 {name=l67 sel=true lab=m3}
C {lab_pin.sym} 380 980 0 0 {name=l68 sel=true lab=d2}
C {lab_pin.sym} 420 1010 0 1 {name=l69 sel=true lab=VSS}
C {lab_pin.sym} 420 980 0 1 {name=l70 sel=true lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1120 0 0 {name=C3 W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 1090 0 1 {name=l71 sel=true lab=m3}
C {lab_pin.sym} 400 1150 0 1 {name=l72 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MR3P W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l73 sel=true lab=VDDR}
C {lab_pin.sym} 780 0 0 0 {name=l74 sel=true lab=m3}
C {lab_pin.sym} 820 30 0 1 {name=l75 sel=true lab=d3}
C {lab_pin.sym} 820 0 0 1 {name=l76 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 140 0 0 {name=MR3N W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 110 0 1 {name=l77 sel=true lab=d3}
C {lab_pin.sym} 780 140 0 0 {name=l78 sel=true lab=m3}
C {lab_pin.sym} 820 170 0 1 {name=l79 sel=true lab=VSS}
C {lab_pin.sym} 820 140 0 1 {name=l80 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 280 0 0 {name=MS4P W=1.3 L=4 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 250 0 1 {name=l81 sel=true lab=VDDR}
C {lab_pin.sym} 780 280 0 0 {name=l82 sel=true lab=d3}
C {lab_pin.sym} 820 310 0 1 {name=l83 sel=true lab=m4}
C {lab_pin.sym} 820 280 0 1 {name=l84 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 420 0 0 {name=MS4N W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 390 0 1 {name=l85 sel=true lab=m4}
C {lab_pin.sym} 780 420 0 0 {name=l86 sel=true lab=d3}
C {lab_pin.sym} 820 450 0 1 {name=l87 sel=true lab=VSS}
C {lab_pin.sym} 820 420 0 1 {name=l88 sel=true lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 560 0 0 {name=C4 W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 530 0 1 {name=l89 sel=true lab=m4}
C {lab_pin.sym} 800 590 0 1 {name=l90 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 700 0 0 {name=MR4P W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l91 sel=true lab=VDDR}
C {lab_pin.sym} 780 700 0 0 {name=l92 sel=true lab=m4}
C {lab_pin.sym} 820 730 0 1 {name=l93 sel=true lab=d4}
C {lab_pin.sym} 820 700 0 1 {name=l94 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 840 0 0 {name=MR4N W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 810 0 1 {name=l95 sel=true lab=d4}
C {lab_pin.sym} 780 840 0 0 {name=l96 sel=true lab=m4}
C {lab_pin.sym} 820 870 0 1 {name=l97 sel=true lab=VSS}
C {lab_pin.sym} 820 840 0 1 {name=l98 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 980 0 0 {name=MS5P W=1.3 L=4 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 950 0 1 {name=l99 sel=true lab=VDDR}
C {lab_pin.sym} 780 980 0 0 {name=l100 sel=true lab=d4}
C {lab_pin.sym} 820 1010 0 1 {name=l101 sel=true lab=m5}
C {lab_pin.sym} 820 980 0 1 {name=l102 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1120 0 0 {name=MS5N W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 1090 0 1 {name=l103 sel=true lab=m5}
C {lab_pin.sym} 780 1120 0 0 {name=l104 sel=true lab=d4}
C {lab_pin.sym} 820 1150 0 1 {name=l105 sel=true lab=VSS}
C {lab_pin.sym} 820 1120 0 1 {name=l106 sel=true lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C5 W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l107 sel=true lab=m5}
C {lab_pin.sym} 1200 30 0 1 {name=l108 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 140 0 0 {name=MR5P W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 110 0 1 {name=l109 sel=true lab=VDDR}
C {lab_pin.sym} 1180 140 0 0 {name=l110 sel=true lab=m5}
C {lab_pin.sym} 1220 170 0 1 {name=l111 sel=true lab=d5}
C {lab_pin.sym} 1220 140 0 1 {name=l112 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 280 0 0 {name=MR5N W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 250 0 1 {name=l113 sel=true lab=d5}
C {lab_pin.sym} 1180 280 0 0 {name=l114 sel=true lab=m5}
C {lab_pin.sym} 1220 310 0 1 {name=l115 sel=true lab=VSS}
C {lab_pin.sym} 1220 280 0 1 {name=l116 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 420 0 0 {name=MS6P W=1.3 L=4 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 390 0 1 {name=l117 sel=true lab=VDDR}
C {lab_pin.sym} 1180 420 0 0 {name=l118 sel=true lab=d5}
C {lab_pin.sym} 1220 450 0 1 {name=l119 sel=true lab=m6}
C {lab_pin.sym} 1220 420 0 1 {name=l120 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 560 0 0 {name=MS6N W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 530 0 1 {name=l121 sel=true lab=m6}
C {lab_pin.sym} 1180 560 0 0 {name=l122 sel=true lab=d5}
C {lab_pin.sym} 1220 590 0 1 {name=l123 sel=true lab=VSS}
C {lab_pin.sym} 1220 560 0 1 {name=l124 sel=true lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=C6 W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 1 {name=l125 sel=true lab=m6}
C {lab_pin.sym} 1200 730 0 1 {name=l126 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 840 0 0 {name=MR6P W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 810 0 1 {name=l127 sel=true lab=VDDR}
C {lab_pin.sym} 1180 840 0 0 {name=l128 sel=true lab=m6}
C {lab_pin.sym} 1220 870 0 1 {name=l129 sel=true lab=d6}
C {lab_pin.sym} 1220 840 0 1 {name=l130 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 980 0 0 {name=MR6N W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 950 0 1 {name=l131 sel=true lab=d6}
C {lab_pin.sym} 1180 980 0 0 {name=l132 sel=true lab=m6}
C {lab_pin.sym} 1220 1010 0 1 {name=l133 sel=true lab=VSS}
C {lab_pin.sym} 1220 980 0 1 {name=l134 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1120 0 0 {name=MS7P W=1.3 L=4 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 1090 0 1 {name=l135 sel=true lab=VDDR}
C {lab_pin.sym} 1180 1120 0 0 {name=l136 sel=true lab=d6}
C {lab_pin.sym} 1220 1150 0 1 {name=l137 sel=true lab=m7}
C {lab_pin.sym} 1220 1120 0 1 {name=l138 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MS7N W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l139 sel=true lab=m7}
C {lab_pin.sym} 1580 0 0 0 {name=l140 sel=true lab=d6}
C {lab_pin.sym} 1620 30 0 1 {name=l141 sel=true lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l142 sel=true lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 140 0 0 {name=C7 W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1600 110 0 1 {name=l143 sel=true lab=m7}
C {lab_pin.sym} 1600 170 0 1 {name=l144 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 280 0 0 {name=MR7P W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=l145 sel=true lab=VDDR}
C {lab_pin.sym} 1580 280 0 0 {name=l146 sel=true lab=m7}
C {lab_pin.sym} 1620 310 0 1 {name=l147 sel=true lab=d7}
C {lab_pin.sym} 1620 280 0 1 {name=l148 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 420 0 0 {name=MR7N W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 390 0 1 {name=l149 sel=true lab=d7}
C {lab_pin.sym} 1580 420 0 0 {name=l150 sel=true lab=m7}
C {lab_pin.sym} 1620 450 0 1 {name=l151 sel=true lab=VSS}
C {lab_pin.sym} 1620 420 0 1 {name=l152 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 560 0 0 {name=MT0P W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l153 sel=true lab=VDDR}
C {lab_pin.sym} 1580 560 0 0 {name=l154 sel=true lab=TAP0}
C {lab_pin.sym} 1620 590 0 1 {name=l155 sel=true lab=TAP0B}
C {lab_pin.sym} 1620 560 0 1 {name=l156 sel=true lab=VDDR}
T {select inverse, minimum} 1660 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 700 0 0 {name=MT0N W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l157 sel=true lab=TAP0B}
C {lab_pin.sym} 1580 700 0 0 {name=l158 sel=true lab=TAP0}
C {lab_pin.sym} 1620 730 0 1 {name=l159 sel=true lab=VSS}
C {lab_pin.sym} 1620 700 0 1 {name=l160 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 840 0 0 {name=MT1P W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 810 0 1 {name=l161 sel=true lab=VDDR}
C {lab_pin.sym} 1580 840 0 0 {name=l162 sel=true lab=TAP1}
C {lab_pin.sym} 1620 870 0 1 {name=l163 sel=true lab=TAP1B}
C {lab_pin.sym} 1620 840 0 1 {name=l164 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 980 0 0 {name=MT1N W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 950 0 1 {name=l165 sel=true lab=TAP1B}
C {lab_pin.sym} 1580 980 0 0 {name=l166 sel=true lab=TAP1}
C {lab_pin.sym} 1620 1010 0 1 {name=l167 sel=true lab=VSS}
C {lab_pin.sym} 1620 980 0 1 {name=l168 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 1120 0 0 {name=MT2P W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1620 1090 0 1 {name=l169 sel=true lab=VDDR}
C {lab_pin.sym} 1580 1120 0 0 {name=l170 sel=true lab=TAP2}
C {lab_pin.sym} 1620 1150 0 1 {name=l171 sel=true lab=TAP2B}
C {lab_pin.sym} 1620 1120 0 1 {name=l172 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MT2N W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l173 sel=true lab=TAP2B}
C {lab_pin.sym} 1980 0 0 0 {name=l174 sel=true lab=TAP2}
C {lab_pin.sym} 2020 30 0 1 {name=l175 sel=true lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l176 sel=true lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 140 0 0 {name=MA0LN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 110 0 1 {name=l177 sel=true lab=s0_0}
C {lab_pin.sym} 1980 140 0 0 {name=l178 sel=true lab=TAP0B}
C {lab_pin.sym} 2020 170 0 1 {name=l179 sel=true lab=d0}
C {lab_pin.sym} 2020 140 0 1 {name=l180 sel=true lab=VSS}
T {transmission gate, 1/2 um for a balanced edge} 2060 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 280 0 0 {name=MA0LP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 250 0 1 {name=l181 sel=true lab=d0}
C {lab_pin.sym} 1980 280 0 0 {name=l182 sel=true lab=TAP0}
C {lab_pin.sym} 2020 310 0 1 {name=l183 sel=true lab=s0_0}
C {lab_pin.sym} 2020 280 0 1 {name=l184 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 420 0 0 {name=MA0HN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 390 0 1 {name=l185 sel=true lab=s0_0}
C {lab_pin.sym} 1980 420 0 0 {name=l186 sel=true lab=TAP0}
C {lab_pin.sym} 2020 450 0 1 {name=l187 sel=true lab=d1}
C {lab_pin.sym} 2020 420 0 1 {name=l188 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 560 0 0 {name=MA0HP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 530 0 1 {name=l189 sel=true lab=d1}
C {lab_pin.sym} 1980 560 0 0 {name=l190 sel=true lab=TAP0B}
C {lab_pin.sym} 2020 590 0 1 {name=l191 sel=true lab=s0_0}
C {lab_pin.sym} 2020 560 0 1 {name=l192 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 700 0 0 {name=MA1LN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l193 sel=true lab=s0_1}
C {lab_pin.sym} 1980 700 0 0 {name=l194 sel=true lab=TAP0B}
C {lab_pin.sym} 2020 730 0 1 {name=l195 sel=true lab=d2}
C {lab_pin.sym} 2020 700 0 1 {name=l196 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 840 0 0 {name=MA1LP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l197 sel=true lab=d2}
C {lab_pin.sym} 1980 840 0 0 {name=l198 sel=true lab=TAP0}
C {lab_pin.sym} 2020 870 0 1 {name=l199 sel=true lab=s0_1}
C {lab_pin.sym} 2020 840 0 1 {name=l200 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 980 0 0 {name=MA1HN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 950 0 1 {name=l201 sel=true lab=s0_1}
C {lab_pin.sym} 1980 980 0 0 {name=l202 sel=true lab=TAP0}
C {lab_pin.sym} 2020 1010 0 1 {name=l203 sel=true lab=d3}
C {lab_pin.sym} 2020 980 0 1 {name=l204 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 1120 0 0 {name=MA1HP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 1090 0 1 {name=l205 sel=true lab=d3}
C {lab_pin.sym} 1980 1120 0 0 {name=l206 sel=true lab=TAP0B}
C {lab_pin.sym} 2020 1150 0 1 {name=l207 sel=true lab=s0_1}
C {lab_pin.sym} 2020 1120 0 1 {name=l208 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=MA2LN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l209 sel=true lab=s0_2}
C {lab_pin.sym} 2380 0 0 0 {name=l210 sel=true lab=TAP0B}
C {lab_pin.sym} 2420 30 0 1 {name=l211 sel=true lab=d4}
C {lab_pin.sym} 2420 0 0 1 {name=l212 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 140 0 0 {name=MA2LP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 110 0 1 {name=l213 sel=true lab=d4}
C {lab_pin.sym} 2380 140 0 0 {name=l214 sel=true lab=TAP0}
C {lab_pin.sym} 2420 170 0 1 {name=l215 sel=true lab=s0_2}
C {lab_pin.sym} 2420 140 0 1 {name=l216 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 280 0 0 {name=MA2HN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 250 0 1 {name=l217 sel=true lab=s0_2}
C {lab_pin.sym} 2380 280 0 0 {name=l218 sel=true lab=TAP0}
C {lab_pin.sym} 2420 310 0 1 {name=l219 sel=true lab=d5}
C {lab_pin.sym} 2420 280 0 1 {name=l220 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 420 0 0 {name=MA2HP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 390 0 1 {name=l221 sel=true lab=d5}
C {lab_pin.sym} 2380 420 0 0 {name=l222 sel=true lab=TAP0B}
C {lab_pin.sym} 2420 450 0 1 {name=l223 sel=true lab=s0_2}
C {lab_pin.sym} 2420 420 0 1 {name=l224 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 560 0 0 {name=MA3LN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 530 0 1 {name=l225 sel=true lab=s0_3}
C {lab_pin.sym} 2380 560 0 0 {name=l226 sel=true lab=TAP0B}
C {lab_pin.sym} 2420 590 0 1 {name=l227 sel=true lab=d6}
C {lab_pin.sym} 2420 560 0 1 {name=l228 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 700 0 0 {name=MA3LP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l229 sel=true lab=d6}
C {lab_pin.sym} 2380 700 0 0 {name=l230 sel=true lab=TAP0}
C {lab_pin.sym} 2420 730 0 1 {name=l231 sel=true lab=s0_3}
C {lab_pin.sym} 2420 700 0 1 {name=l232 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 840 0 0 {name=MA3HN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 810 0 1 {name=l233 sel=true lab=s0_3}
C {lab_pin.sym} 2380 840 0 0 {name=l234 sel=true lab=TAP0}
C {lab_pin.sym} 2420 870 0 1 {name=l235 sel=true lab=d7}
C {lab_pin.sym} 2420 840 0 1 {name=l236 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 980 0 0 {name=MA3HP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 950 0 1 {name=l237 sel=true lab=d7}
C {lab_pin.sym} 2380 980 0 0 {name=l238 sel=true lab=TAP0B}
C {lab_pin.sym} 2420 1010 0 1 {name=l239 sel=true lab=s0_3}
C {lab_pin.sym} 2420 980 0 1 {name=l240 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 1120 0 0 {name=MB0LN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2420 1090 0 1 {name=l241 sel=true lab=s1_0}
C {lab_pin.sym} 2380 1120 0 0 {name=l242 sel=true lab=TAP1B}
C {lab_pin.sym} 2420 1150 0 1 {name=l243 sel=true lab=s0_0}
C {lab_pin.sym} 2420 1120 0 1 {name=l244 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 0 0 0 {name=MB0LP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l245 sel=true lab=s0_0}
C {lab_pin.sym} 2780 0 0 0 {name=l246 sel=true lab=TAP1}
C {lab_pin.sym} 2820 30 0 1 {name=l247 sel=true lab=s1_0}
C {lab_pin.sym} 2820 0 0 1 {name=l248 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 140 0 0 {name=MB0HN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 110 0 1 {name=l249 sel=true lab=s1_0}
C {lab_pin.sym} 2780 140 0 0 {name=l250 sel=true lab=TAP1}
C {lab_pin.sym} 2820 170 0 1 {name=l251 sel=true lab=s0_1}
C {lab_pin.sym} 2820 140 0 1 {name=l252 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 280 0 0 {name=MB0HP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 250 0 1 {name=l253 sel=true lab=s0_1}
C {lab_pin.sym} 2780 280 0 0 {name=l254 sel=true lab=TAP1B}
C {lab_pin.sym} 2820 310 0 1 {name=l255 sel=true lab=s1_0}
C {lab_pin.sym} 2820 280 0 1 {name=l256 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 420 0 0 {name=MB1LN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 390 0 1 {name=l257 sel=true lab=s1_1}
C {lab_pin.sym} 2780 420 0 0 {name=l258 sel=true lab=TAP1B}
C {lab_pin.sym} 2820 450 0 1 {name=l259 sel=true lab=s0_2}
C {lab_pin.sym} 2820 420 0 1 {name=l260 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 560 0 0 {name=MB1LP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 530 0 1 {name=l261 sel=true lab=s0_2}
C {lab_pin.sym} 2780 560 0 0 {name=l262 sel=true lab=TAP1}
C {lab_pin.sym} 2820 590 0 1 {name=l263 sel=true lab=s1_1}
C {lab_pin.sym} 2820 560 0 1 {name=l264 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 700 0 0 {name=MB1HN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 670 0 1 {name=l265 sel=true lab=s1_1}
C {lab_pin.sym} 2780 700 0 0 {name=l266 sel=true lab=TAP1}
C {lab_pin.sym} 2820 730 0 1 {name=l267 sel=true lab=s0_3}
C {lab_pin.sym} 2820 700 0 1 {name=l268 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 840 0 0 {name=MB1HP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 810 0 1 {name=l269 sel=true lab=s0_3}
C {lab_pin.sym} 2780 840 0 0 {name=l270 sel=true lab=TAP1B}
C {lab_pin.sym} 2820 870 0 1 {name=l271 sel=true lab=s1_1}
C {lab_pin.sym} 2820 840 0 1 {name=l272 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 980 0 0 {name=MCLN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 950 0 1 {name=l273 sel=true lab=sel}
C {lab_pin.sym} 2780 980 0 0 {name=l274 sel=true lab=TAP2B}
C {lab_pin.sym} 2820 1010 0 1 {name=l275 sel=true lab=s1_0}
C {lab_pin.sym} 2820 980 0 1 {name=l276 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1120 0 0 {name=MCLP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1090 0 1 {name=l277 sel=true lab=s1_0}
C {lab_pin.sym} 2780 1120 0 0 {name=l278 sel=true lab=TAP2}
C {lab_pin.sym} 2820 1150 0 1 {name=l279 sel=true lab=sel}
C {lab_pin.sym} 2820 1120 0 1 {name=l280 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 0 0 0 {name=MCHN W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l281 sel=true lab=sel}
C {lab_pin.sym} 3180 0 0 0 {name=l282 sel=true lab=TAP2}
C {lab_pin.sym} 3220 30 0 1 {name=l283 sel=true lab=s1_1}
C {lab_pin.sym} 3220 0 0 1 {name=l284 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 140 0 0 {name=MCHP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 110 0 1 {name=l285 sel=true lab=s1_1}
C {lab_pin.sym} 3180 140 0 0 {name=l286 sel=true lab=TAP2B}
C {lab_pin.sym} 3220 170 0 1 {name=l287 sel=true lab=sel}
C {lab_pin.sym} 3220 140 0 1 {name=l288 sel=true lab=VDDR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 280 0 0 {name=MNAP1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 250 0 1 {name=l289 sel=true lab=y1}
C {lab_pin.sym} 3180 280 0 0 {name=l290 sel=true lab=sel}
C {lab_pin.sym} 3220 310 0 1 {name=l291 sel=true lab=nen}
C {lab_pin.sym} 3220 280 0 1 {name=l292 sel=true lab=VDDR}
T {EN and (sel or held SAEN), inverted} 3260 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 420 0 0 {name=MNAP2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 390 0 1 {name=l293 sel=true lab=VDDR}
C {lab_pin.sym} 3180 420 0 0 {name=l294 sel=true lab=EN}
C {lab_pin.sym} 3220 450 0 1 {name=l295 sel=true lab=nen}
C {lab_pin.sym} 3220 420 0 1 {name=l296 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 560 0 0 {name=MNAN1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 530 0 1 {name=l297 sel=true lab=nen}
C {lab_pin.sym} 3180 560 0 0 {name=l298 sel=true lab=sel}
C {lab_pin.sym} 3220 590 0 1 {name=l299 sel=true lab=x1}
C {lab_pin.sym} 3220 560 0 1 {name=l300 sel=true lab=VSS}
T {series pair, twice the inverter nmos} 3260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 700 0 0 {name=MNAN2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 670 0 1 {name=l301 sel=true lab=x1}
C {lab_pin.sym} 3180 700 0 0 {name=l302 sel=true lab=EN}
C {lab_pin.sym} 3220 730 0 1 {name=l303 sel=true lab=VSS}
C {lab_pin.sym} 3220 700 0 1 {name=l304 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 840 0 0 {name=MB1P W=3 L=0.5 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 810 0 1 {name=l305 sel=true lab=VDDR}
C {lab_pin.sym} 3180 840 0 0 {name=l306 sel=true lab=nen}
C {lab_pin.sym} 3220 870 0 1 {name=l307 sel=true lab=b1}
C {lab_pin.sym} 3220 840 0 1 {name=l308 sel=true lab=VDDR}
T {taper of three} 3260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 980 0 0 {name=MB1N W=1.5 L=0.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 950 0 1 {name=l309 sel=true lab=b1}
C {lab_pin.sym} 3180 980 0 0 {name=l310 sel=true lab=nen}
C {lab_pin.sym} 3220 1010 0 1 {name=l311 sel=true lab=VSS}
C {lab_pin.sym} 3220 980 0 1 {name=l312 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 1120 0 0 {name=MB2P W=9 L=0.5 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.0322 nrs=0.0322 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 1090 0 1 {name=l313 sel=true lab=VDDR}
C {lab_pin.sym} 3180 1120 0 0 {name=l314 sel=true lab=b1}
C {lab_pin.sym} 3220 1150 0 1 {name=l315 sel=true lab=b2}
C {lab_pin.sym} 3220 1120 0 1 {name=l316 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 0 0 0 {name=MB2N W=4.5 L=0.5 nf=1 mult=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 nrd=0.0644 nrs=0.0644 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l317 sel=true lab=b2}
C {lab_pin.sym} 3580 0 0 0 {name=l318 sel=true lab=b1}
C {lab_pin.sym} 3620 30 0 1 {name=l319 sel=true lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l320 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3600 140 0 0 {name=MB3P W=27 L=0.5 nf=1 mult=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 nrd=0.0107 nrs=0.0107 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 110 0 1 {name=l321 sel=true lab=VDDR}
C {lab_pin.sym} 3580 140 0 0 {name=l322 sel=true lab=b2}
C {lab_pin.sym} 3620 170 0 1 {name=l323 sel=true lab=SAEN}
C {lab_pin.sym} 3620 140 0 1 {name=l324 sel=true lab=VDDR}
T {drives 16 latch clocks, about 0.4 pF} 3660 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 280 0 0 {name=MB3N W=13.5 L=0.5 nf=1 mult=1 ad=3.915 as=3.915 pd=27.58 ps=27.58 nrd=0.0215 nrs=0.0215 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3620 250 0 1 {name=l325 sel=true lab=SAEN}
C {lab_pin.sym} 3580 280 0 0 {name=l326 sel=true lab=b2}
C {lab_pin.sym} 3620 310 0 1 {name=l327 sel=true lab=VSS}
C {lab_pin.sym} 3620 280 0 1 {name=l328 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 0 0 0 {name=MH0P W=1.3 L=4 nf=1 mult=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l400 sel=true lab=VDDR}
C {lab_pin.sym} 3980 0 0 0 {name=l401 sel=true lab=HOLD}
C {lab_pin.sym} 4020 30 0 1 {name=l402 sel=true lab=mh}
C {lab_pin.sym} 4020 0 0 1 {name=l403 sel=true lab=VDDR}
T {one delay stage on HOLD} 4060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 140 0 0 {name=MH0N W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 110 0 1 {name=l404 sel=true lab=mh}
C {lab_pin.sym} 3980 140 0 0 {name=l405 sel=true lab=HOLD}
C {lab_pin.sym} 4020 170 0 1 {name=l406 sel=true lab=VSS}
C {lab_pin.sym} 4020 140 0 1 {name=l407 sel=true lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 280 0 0 {name=CH W=4.5 L=4.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 4000 250 0 1 {name=l408 sel=true lab=mh}
C {lab_pin.sym} 4000 310 0 1 {name=l409 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 420 0 0 {name=MHRP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 390 0 1 {name=l410 sel=true lab=VDDR}
C {lab_pin.sym} 3980 420 0 0 {name=l411 sel=true lab=mh}
C {lab_pin.sym} 4020 450 0 1 {name=l412 sel=true lab=hs}
C {lab_pin.sym} 4020 420 0 1 {name=l413 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 560 0 0 {name=MHRN W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 530 0 1 {name=l414 sel=true lab=hs}
C {lab_pin.sym} 3980 560 0 0 {name=l415 sel=true lab=mh}
C {lab_pin.sym} 4020 590 0 1 {name=l416 sel=true lab=VSS}
C {lab_pin.sym} 4020 560 0 1 {name=l417 sel=true lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 700 0 0 {name=MPH1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 670 0 1 {name=l418 sel=true lab=VDDR}
C {lab_pin.sym} 3980 700 0 0 {name=l419 sel=true lab=hs}
C {lab_pin.sym} 4020 730 0 1 {name=l420 sel=true lab=y1}
C {lab_pin.sym} 4020 700 0 1 {name=l421 sel=true lab=VDDR}
T {SAEN holds itself while hs is high} 4060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 840 0 0 {name=MPH2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 810 0 1 {name=l422 sel=true lab=VDDR}
C {lab_pin.sym} 3980 840 0 0 {name=l423 sel=true lab=b1}
C {lab_pin.sym} 4020 870 0 1 {name=l424 sel=true lab=y1}
C {lab_pin.sym} 4020 840 0 1 {name=l425 sel=true lab=VDDR}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 980 0 0 {name=MNH1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 950 0 1 {name=l426 sel=true lab=nen}
C {lab_pin.sym} 3980 980 0 0 {name=l427 sel=true lab=hs}
C {lab_pin.sym} 4020 1010 0 1 {name=l428 sel=true lab=x2}
C {lab_pin.sym} 4020 980 0 1 {name=l429 sel=true lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 1120 0 0 {name=MNH2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4020 1090 0 1 {name=l430 sel=true lab=x2}
C {lab_pin.sym} 3980 1120 0 0 {name=l431 sel=true lab=b1}
C {lab_pin.sym} 4020 1150 0 1 {name=l432 sel=true lab=x1}
C {lab_pin.sym} 4020 1120 0 1 {name=l433 sel=true lab=VSS}
T {SAEN delay} -600 -480 0 0 0.4 0.4 {}

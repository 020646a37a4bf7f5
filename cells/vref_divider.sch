v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=EN}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=FAST}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=VERIFY}
C {opin.sym} -600 -310 0 0 {name=p4 lab=VREF}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VDDR}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MENP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sel=true lab=VDDR}
C {lab_pin.sym} -20 0 0 0 {name=l8 sel=true lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l9 sel=true lab=ENB}
C {lab_pin.sym} 20 0 0 1 {name=l10 sel=true lab=VDDR}
T {logic inverter, minimum} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 140 0 0 {name=MENN W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=l11 sel=true lab=ENB}
C {lab_pin.sym} -20 140 0 0 {name=l12 sel=true lab=EN}
C {lab_pin.sym} 20 170 0 1 {name=l13 sel=true lab=VSS}
C {lab_pin.sym} 20 140 0 1 {name=l14 sel=true lab=VSS}
T {logic inverter, minimum} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 280 0 0 {name=MFSP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l15 sel=true lab=VDDR}
C {lab_pin.sym} -20 280 0 0 {name=l16 sel=true lab=FAST}
C {lab_pin.sym} 20 310 0 1 {name=l17 sel=true lab=FASTB}
C {lab_pin.sym} 20 280 0 1 {name=l18 sel=true lab=VDDR}
T {logic inverter, minimum} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 420 0 0 {name=MFSN W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 390 0 1 {name=l19 sel=true lab=FASTB}
C {lab_pin.sym} -20 420 0 0 {name=l20 sel=true lab=FAST}
C {lab_pin.sym} 20 450 0 1 {name=l21 sel=true lab=VSS}
C {lab_pin.sym} 20 420 0 1 {name=l22 sel=true lab=VSS}
T {logic inverter, minimum} 60 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 560 0 0 {name=MVFP W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l23 sel=true lab=VDDR}
C {lab_pin.sym} -20 560 0 0 {name=l24 sel=true lab=VERIFY}
C {lab_pin.sym} 20 590 0 1 {name=l25 sel=true lab=VERIFYB}
C {lab_pin.sym} 20 560 0 1 {name=l26 sel=true lab=VDDR}
T {logic inverter, minimum} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 700 0 0 {name=MVFN W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l27 sel=true lab=VERIFYB}
C {lab_pin.sym} -20 700 0 0 {name=l28 sel=true lab=VERIFY}
C {lab_pin.sym} 20 730 0 1 {name=l29 sel=true lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l30 sel=true lab=VSS}
T {logic inverter, minimum} 60 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 840 0 0 {name=MGATE W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l31 sel=true lab=VDDR}
C {lab_pin.sym} -20 840 0 0 {name=l32 sel=true lab=ENB}
C {lab_pin.sym} 20 870 0 1 {name=l33 sel=true lab=m31}
C {lab_pin.sym} 20 840 0 1 {name=l34 sel=true lab=VDDR}
T {gate, about 0.3 percent of the 164 kOhm string} 60 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 980 0 0 {name=MFGATE W=40 L=0.5 nf=1 mult=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 950 0 1 {name=l35 sel=true lab=VDDR}
C {lab_pin.sym} -20 980 0 0 {name=l36 sel=true lab=FASTB}
C {lab_pin.sym} 20 1010 0 1 {name=l37 sel=true lab=f31}
C {lab_pin.sym} 20 980 0 1 {name=l38 sel=true lab=VDDR}
T {gate, about 0.5 percent of the 16 kOhm copy} 60 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1120 0 0 {name=RM0 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1090 0 1 {name=l39 sel=true lab=m1}
C {lab_pin.sym} 0 1150 0 1 {name=l40 sel=true lab=VSS}
C {lab_pin.sym} -20 1120 0 0 {name=l41 sel=true lab=VSS}
T {unit, 31 in series for 20 uA at 3.3 V} 40 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RM1 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l42 sel=true lab=m2}
C {lab_pin.sym} 400 30 0 1 {name=l43 sel=true lab=m1}
C {lab_pin.sym} 380 0 0 0 {name=l44 sel=true lab=VSS}
T {unit} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 140 0 0 {name=RM2 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 110 0 1 {name=l45 sel=true lab=m3}
C {lab_pin.sym} 400 170 0 1 {name=l46 sel=true lab=m2}
C {lab_pin.sym} 380 140 0 0 {name=l47 sel=true lab=VSS}
T {unit} 440 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 280 0 0 {name=RM3 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 250 0 1 {name=l48 sel=true lab=m4}
C {lab_pin.sym} 400 310 0 1 {name=l49 sel=true lab=m3}
C {lab_pin.sym} 380 280 0 0 {name=l50 sel=true lab=VSS}
T {unit} 440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 420 0 0 {name=RM4 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 390 0 1 {name=l51 sel=true lab=m5}
C {lab_pin.sym} 400 450 0 1 {name=l52 sel=true lab=m4}
C {lab_pin.sym} 380 420 0 0 {name=l53 sel=true lab=VSS}
T {unit} 440 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 560 0 0 {name=RM5 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 530 0 1 {name=l54 sel=true lab=m6}
C {lab_pin.sym} 400 590 0 1 {name=l55 sel=true lab=m5}
C {lab_pin.sym} 380 560 0 0 {name=l56 sel=true lab=VSS}
T {unit} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=RM6 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 670 0 1 {name=l57 sel=true lab=m7}
C {lab_pin.sym} 400 730 0 1 {name=l58 sel=true lab=m6}
C {lab_pin.sym} 380 700 0 0 {name=l59 sel=true lab=VSS}
T {unit} 440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 840 0 0 {name=RM7 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 810 0 1 {name=l60 sel=true lab=m8}
C {lab_pin.sym} 400 870 0 1 {name=l61 sel=true lab=m7}
C {lab_pin.sym} 380 840 0 0 {name=l62 sel=true lab=VSS}
T {unit} 440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 980 0 0 {name=RM8 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 950 0 1 {name=l63 sel=true lab=m9}
C {lab_pin.sym} 400 1010 0 1 {name=l64 sel=true lab=m8}
C {lab_pin.sym} 380 980 0 0 {name=l65 sel=true lab=VSS}
T {unit} 440 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1120 0 0 {name=RM9 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1090 0 1 {name=l66 sel=true lab=m10}
C {lab_pin.sym} 400 1150 0 1 {name=l67 sel=true lab=m9}
C {lab_pin.sym} 380 1120 0 0 {name=l68 sel=true lab=VSS}
T {unit} 440 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RM10 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l69 sel=true lab=m11}
C {lab_pin.sym} 800 30 0 1 {name=l70 sel=true lab=m10}
C {lab_pin.sym} 780 0 0 0 {name=l71 sel=true lab=VSS}
T {unit} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 140 0 0 {name=RM11 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 110 0 1 {name=l72 sel=true lab=m12}
C {lab_pin.sym} 800 170 0 1 {name=l73 sel=true lab=m11}
C {lab_pin.sym} 780 140 0 0 {name=l74 sel=true lab=VSS}
T {unit} 840 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 280 0 0 {name=RM12 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 250 0 1 {name=l75 sel=true lab=m13}
C {lab_pin.sym} 800 310 0 1 {name=l76 sel=true lab=m12}
C {lab_pin.sym} 780 280 0 0 {name=l77 sel=true lab=VSS}
T {unit} 840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 420 0 0 {name=RM13 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 390 0 1 {name=l78 sel=true lab=m14}
C {lab_pin.sym} 800 450 0 1 {name=l79 sel=true lab=m13}
C {lab_pin.sym} 780 420 0 0 {name=l80 sel=true lab=VSS}
T {unit} 840 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 560 0 0 {name=RM14 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 530 0 1 {name=l81 sel=true lab=m15}
C {lab_pin.sym} 800 590 0 1 {name=l82 sel=true lab=m14}
C {lab_pin.sym} 780 560 0 0 {name=l83 sel=true lab=VSS}
T {unit} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 700 0 0 {name=RM15 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 670 0 1 {name=l84 sel=true lab=m16}
C {lab_pin.sym} 800 730 0 1 {name=l85 sel=true lab=m15}
C {lab_pin.sym} 780 700 0 0 {name=l86 sel=true lab=VSS}
T {unit} 840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 840 0 0 {name=RM16 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 810 0 1 {name=l87 sel=true lab=m17}
C {lab_pin.sym} 800 870 0 1 {name=l88 sel=true lab=m16}
C {lab_pin.sym} 780 840 0 0 {name=l89 sel=true lab=VSS}
T {unit} 840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 980 0 0 {name=RM17 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 950 0 1 {name=l90 sel=true lab=m18}
C {lab_pin.sym} 800 1010 0 1 {name=l91 sel=true lab=m17}
C {lab_pin.sym} 780 980 0 0 {name=l92 sel=true lab=VSS}
T {unit} 840 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1120 0 0 {name=RM18 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1090 0 1 {name=l93 sel=true lab=m19}
C {lab_pin.sym} 800 1150 0 1 {name=l94 sel=true lab=m18}
C {lab_pin.sym} 780 1120 0 0 {name=l95 sel=true lab=VSS}
T {unit} 840 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RM19 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l96 sel=true lab=m20}
C {lab_pin.sym} 1200 30 0 1 {name=l97 sel=true lab=m19}
C {lab_pin.sym} 1180 0 0 0 {name=l98 sel=true lab=VSS}
T {unit} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 140 0 0 {name=RM20 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 110 0 1 {name=l99 sel=true lab=m21}
C {lab_pin.sym} 1200 170 0 1 {name=l100 sel=true lab=m20}
C {lab_pin.sym} 1180 140 0 0 {name=l101 sel=true lab=VSS}
T {unit} 1240 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 280 0 0 {name=RM21 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 250 0 1 {name=l102 sel=true lab=m22}
C {lab_pin.sym} 1200 310 0 1 {name=l103 sel=true lab=m21}
C {lab_pin.sym} 1180 280 0 0 {name=l104 sel=true lab=VSS}
T {unit} 1240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 420 0 0 {name=RM22 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 390 0 1 {name=l105 sel=true lab=m23}
C {lab_pin.sym} 1200 450 0 1 {name=l106 sel=true lab=m22}
C {lab_pin.sym} 1180 420 0 0 {name=l107 sel=true lab=VSS}
T {unit} 1240 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 560 0 0 {name=RM23 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 530 0 1 {name=l108 sel=true lab=m24}
C {lab_pin.sym} 1200 590 0 1 {name=l109 sel=true lab=m23}
C {lab_pin.sym} 1180 560 0 0 {name=l110 sel=true lab=VSS}
T {unit} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=RM24 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 670 0 1 {name=l111 sel=true lab=m25}
C {lab_pin.sym} 1200 730 0 1 {name=l112 sel=true lab=m24}
C {lab_pin.sym} 1180 700 0 0 {name=l113 sel=true lab=VSS}
T {unit} 1240 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 840 0 0 {name=RM25 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 810 0 1 {name=l114 sel=true lab=m26}
C {lab_pin.sym} 1200 870 0 1 {name=l115 sel=true lab=m25}
C {lab_pin.sym} 1180 840 0 0 {name=l116 sel=true lab=VSS}
T {unit} 1240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 980 0 0 {name=RM26 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 950 0 1 {name=l117 sel=true lab=m27}
C {lab_pin.sym} 1200 1010 0 1 {name=l118 sel=true lab=m26}
C {lab_pin.sym} 1180 980 0 0 {name=l119 sel=true lab=VSS}
T {unit} 1240 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1120 0 0 {name=RM27 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1090 0 1 {name=l120 sel=true lab=m28}
C {lab_pin.sym} 1200 1150 0 1 {name=l121 sel=true lab=m27}
C {lab_pin.sym} 1180 1120 0 0 {name=l122 sel=true lab=VSS}
T {unit} 1240 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RM28 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l123 sel=true lab=m29}
C {lab_pin.sym} 1600 30 0 1 {name=l124 sel=true lab=m28}
C {lab_pin.sym} 1580 0 0 0 {name=l125 sel=true lab=VSS}
T {unit} 1640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 140 0 0 {name=RM29 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 110 0 1 {name=l126 sel=true lab=m30}
C {lab_pin.sym} 1600 170 0 1 {name=l127 sel=true lab=m29}
C {lab_pin.sym} 1580 140 0 0 {name=l128 sel=true lab=VSS}
T {unit} 1640 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 280 0 0 {name=RM30 W=0.69 L=10.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 250 0 1 {name=l129 sel=true lab=m31}
C {lab_pin.sym} 1600 310 0 1 {name=l130 sel=true lab=m30}
C {lab_pin.sym} 1580 280 0 0 {name=l131 sel=true lab=VSS}
T {unit} 1640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 420 0 0 {name=RF0 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 390 0 1 {name=l132 sel=true lab=f1}
C {lab_pin.sym} 1600 450 0 1 {name=l133 sel=true lab=VSS}
C {lab_pin.sym} 1580 420 0 0 {name=l134 sel=true lab=VSS}
T {copy unit, a tenth of RM for 200 uA} 1640 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 560 0 0 {name=RF1 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 530 0 1 {name=l135 sel=true lab=f2}
C {lab_pin.sym} 1600 590 0 1 {name=l136 sel=true lab=f1}
C {lab_pin.sym} 1580 560 0 0 {name=l137 sel=true lab=VSS}
T {copy unit} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 700 0 0 {name=RF2 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 670 0 1 {name=l138 sel=true lab=f3}
C {lab_pin.sym} 1600 730 0 1 {name=l139 sel=true lab=f2}
C {lab_pin.sym} 1580 700 0 0 {name=l140 sel=true lab=VSS}
T {copy unit} 1640 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 840 0 0 {name=RF3 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 810 0 1 {name=l141 sel=true lab=f4}
C {lab_pin.sym} 1600 870 0 1 {name=l142 sel=true lab=f3}
C {lab_pin.sym} 1580 840 0 0 {name=l143 sel=true lab=VSS}
T {copy unit} 1640 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 980 0 0 {name=RF4 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 950 0 1 {name=l144 sel=true lab=f5}
C {lab_pin.sym} 1600 1010 0 1 {name=l145 sel=true lab=f4}
C {lab_pin.sym} 1580 980 0 0 {name=l146 sel=true lab=VSS}
T {copy unit} 1640 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1120 0 0 {name=RF5 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1090 0 1 {name=l147 sel=true lab=f6}
C {lab_pin.sym} 1600 1150 0 1 {name=l148 sel=true lab=f5}
C {lab_pin.sym} 1580 1120 0 0 {name=l149 sel=true lab=VSS}
T {copy unit} 1640 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RF6 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l150 sel=true lab=f7}
C {lab_pin.sym} 2000 30 0 1 {name=l151 sel=true lab=f6}
C {lab_pin.sym} 1980 0 0 0 {name=l152 sel=true lab=VSS}
T {copy unit} 2040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 140 0 0 {name=RF7 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 110 0 1 {name=l153 sel=true lab=f8}
C {lab_pin.sym} 2000 170 0 1 {name=l154 sel=true lab=f7}
C {lab_pin.sym} 1980 140 0 0 {name=l155 sel=true lab=VSS}
T {copy unit} 2040 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 280 0 0 {name=RF8 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 250 0 1 {name=l156 sel=true lab=f9}
C {lab_pin.sym} 2000 310 0 1 {name=l157 sel=true lab=f8}
C {lab_pin.sym} 1980 280 0 0 {name=l158 sel=true lab=VSS}
T {copy unit} 2040 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 420 0 0 {name=RF9 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 390 0 1 {name=l159 sel=true lab=f10}
C {lab_pin.sym} 2000 450 0 1 {name=l160 sel=true lab=f9}
C {lab_pin.sym} 1980 420 0 0 {name=l161 sel=true lab=VSS}
T {copy unit} 2040 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 560 0 0 {name=RF10 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 530 0 1 {name=l162 sel=true lab=f11}
C {lab_pin.sym} 2000 590 0 1 {name=l163 sel=true lab=f10}
C {lab_pin.sym} 1980 560 0 0 {name=l164 sel=true lab=VSS}
T {copy unit} 2040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 700 0 0 {name=RF11 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 670 0 1 {name=l165 sel=true lab=f12}
C {lab_pin.sym} 2000 730 0 1 {name=l166 sel=true lab=f11}
C {lab_pin.sym} 1980 700 0 0 {name=l167 sel=true lab=VSS}
T {copy unit} 2040 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 840 0 0 {name=RF12 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 810 0 1 {name=l168 sel=true lab=f13}
C {lab_pin.sym} 2000 870 0 1 {name=l169 sel=true lab=f12}
C {lab_pin.sym} 1980 840 0 0 {name=l170 sel=true lab=VSS}
T {copy unit} 2040 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 980 0 0 {name=RF13 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 950 0 1 {name=l171 sel=true lab=f14}
C {lab_pin.sym} 2000 1010 0 1 {name=l172 sel=true lab=f13}
C {lab_pin.sym} 1980 980 0 0 {name=l173 sel=true lab=VSS}
T {copy unit} 2040 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1120 0 0 {name=RF14 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1090 0 1 {name=l174 sel=true lab=f15}
C {lab_pin.sym} 2000 1150 0 1 {name=l175 sel=true lab=f14}
C {lab_pin.sym} 1980 1120 0 0 {name=l176 sel=true lab=VSS}
T {copy unit} 2040 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 0 0 0 {name=RF15 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 -30 0 1 {name=l177 sel=true lab=f16}
C {lab_pin.sym} 2400 30 0 1 {name=l178 sel=true lab=f15}
C {lab_pin.sym} 2380 0 0 0 {name=l179 sel=true lab=VSS}
T {copy unit} 2440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 140 0 0 {name=RF16 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 110 0 1 {name=l180 sel=true lab=f17}
C {lab_pin.sym} 2400 170 0 1 {name=l181 sel=true lab=f16}
C {lab_pin.sym} 2380 140 0 0 {name=l182 sel=true lab=VSS}
T {copy unit} 2440 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 280 0 0 {name=RF17 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 250 0 1 {name=l183 sel=true lab=f18}
C {lab_pin.sym} 2400 310 0 1 {name=l184 sel=true lab=f17}
C {lab_pin.sym} 2380 280 0 0 {name=l185 sel=true lab=VSS}
T {copy unit} 2440 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 420 0 0 {name=RF18 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 390 0 1 {name=l186 sel=true lab=f19}
C {lab_pin.sym} 2400 450 0 1 {name=l187 sel=true lab=f18}
C {lab_pin.sym} 2380 420 0 0 {name=l188 sel=true lab=VSS}
T {copy unit} 2440 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 560 0 0 {name=RF19 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 530 0 1 {name=l189 sel=true lab=f20}
C {lab_pin.sym} 2400 590 0 1 {name=l190 sel=true lab=f19}
C {lab_pin.sym} 2380 560 0 0 {name=l191 sel=true lab=VSS}
T {copy unit} 2440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 700 0 0 {name=RF20 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 670 0 1 {name=l192 sel=true lab=f21}
C {lab_pin.sym} 2400 730 0 1 {name=l193 sel=true lab=f20}
C {lab_pin.sym} 2380 700 0 0 {name=l194 sel=true lab=VSS}
T {copy unit} 2440 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 840 0 0 {name=RF21 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 810 0 1 {name=l195 sel=true lab=f22}
C {lab_pin.sym} 2400 870 0 1 {name=l196 sel=true lab=f21}
C {lab_pin.sym} 2380 840 0 0 {name=l197 sel=true lab=VSS}
T {copy unit} 2440 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 980 0 0 {name=RF22 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 950 0 1 {name=l198 sel=true lab=f23}
C {lab_pin.sym} 2400 1010 0 1 {name=l199 sel=true lab=f22}
C {lab_pin.sym} 2380 980 0 0 {name=l200 sel=true lab=VSS}
T {copy unit} 2440 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1120 0 0 {name=RF23 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1090 0 1 {name=l201 sel=true lab=f24}
C {lab_pin.sym} 2400 1150 0 1 {name=l202 sel=true lab=f23}
C {lab_pin.sym} 2380 1120 0 0 {name=l203 sel=true lab=VSS}
T {copy unit} 2440 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 0 0 0 {name=RF24 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 -30 0 1 {name=l204 sel=true lab=f25}
C {lab_pin.sym} 2800 30 0 1 {name=l205 sel=true lab=f24}
C {lab_pin.sym} 2780 0 0 0 {name=l206 sel=true lab=VSS}
T {copy unit} 2840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 140 0 0 {name=RF25 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 110 0 1 {name=l207 sel=true lab=f26}
C {lab_pin.sym} 2800 170 0 1 {name=l208 sel=true lab=f25}
C {lab_pin.sym} 2780 140 0 0 {name=l209 sel=true lab=VSS}
T {copy unit} 2840 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 280 0 0 {name=RF26 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 250 0 1 {name=l210 sel=true lab=f27}
C {lab_pin.sym} 2800 310 0 1 {name=l211 sel=true lab=f26}
C {lab_pin.sym} 2780 280 0 0 {name=l212 sel=true lab=VSS}
T {copy unit} 2840 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 420 0 0 {name=RF27 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 390 0 1 {name=l213 sel=true lab=f28}
C {lab_pin.sym} 2800 450 0 1 {name=l214 sel=true lab=f27}
C {lab_pin.sym} 2780 420 0 0 {name=l215 sel=true lab=VSS}
T {copy unit} 2840 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 560 0 0 {name=RF28 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 530 0 1 {name=l216 sel=true lab=f29}
C {lab_pin.sym} 2800 590 0 1 {name=l217 sel=true lab=f28}
C {lab_pin.sym} 2780 560 0 0 {name=l218 sel=true lab=VSS}
T {copy unit} 2840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 700 0 0 {name=RF29 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 670 0 1 {name=l219 sel=true lab=f30}
C {lab_pin.sym} 2800 730 0 1 {name=l220 sel=true lab=f29}
C {lab_pin.sym} 2780 700 0 0 {name=l221 sel=true lab=VSS}
T {copy unit} 2840 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 840 0 0 {name=RF30 W=5.73 L=8.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 810 0 1 {name=l222 sel=true lab=f31}
C {lab_pin.sym} 2800 870 0 1 {name=l223 sel=true lab=f30}
C {lab_pin.sym} 2780 840 0 0 {name=l224 sel=true lab=VSS}
T {copy unit} 2840 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 980 0 0 {name=MFT4 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 950 0 1 {name=l225 sel=true lab=m4}
C {lab_pin.sym} 2780 980 0 0 {name=l226 sel=true lab=FAST}
C {lab_pin.sym} 2820 1010 0 1 {name=l227 sel=true lab=f4}
C {lab_pin.sym} 2820 980 0 1 {name=l228 sel=true lab=VSS}
T {fast tap switch, well under the 2 kOhm copy tap} 2860 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 1120 0 0 {name=MFT8 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2820 1090 0 1 {name=l229 sel=true lab=m8}
C {lab_pin.sym} 2780 1120 0 0 {name=l230 sel=true lab=FAST}
C {lab_pin.sym} 2820 1150 0 1 {name=l231 sel=true lab=f8}
C {lab_pin.sym} 2820 1120 0 1 {name=l232 sel=true lab=VSS}
T {fast tap switch, well under the 2 kOhm copy tap} 2860 1100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 0 0 0 {name=MSELN W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l233 sel=true lab=VREF}
C {lab_pin.sym} 3180 0 0 0 {name=l234 sel=true lab=VERIFYB}
C {lab_pin.sym} 3220 30 0 1 {name=l235 sel=true lab=m4}
C {lab_pin.sym} 3220 0 0 1 {name=l236 sel=true lab=VSS}
T {normal tap 4/31, about 0.13 VDDR} 3260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 140 0 0 {name=MSELV W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 110 0 1 {name=l237 sel=true lab=VREF}
C {lab_pin.sym} 3180 140 0 0 {name=l238 sel=true lab=VERIFY}
C {lab_pin.sym} 3220 170 0 1 {name=l239 sel=true lab=m8}
C {lab_pin.sym} 3220 140 0 1 {name=l240 sel=true lab=VSS}
T {verify tap 8/31, about 0.26 VDDR: centres 12 to 18 kOhm over the corners, where 7/31 gave 11.6 kOhm at ff} 3260 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 280 0 0 {name=C1 W=36 L=36 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3200 250 0 1 {name=l241 sel=true lab=VREF}
C {lab_pin.sym} 3200 310 0 1 {name=l242 sel=true lab=VSS}
T {half of 5 pF, absorbs 16 latches' kickback} 3240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 420 0 0 {name=C2 W=36 L=36 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 3200 390 0 1 {name=l243 sel=true lab=VREF}
C {lab_pin.sym} 3200 450 0 1 {name=l244 sel=true lab=VSS}
T {half of 5 pF} 3240 400 0 0 0.2 0.2 {}
T {VREF divider} -600 -480 0 0 0.4 0.4 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Replica bitline} -300 -500 0 0 0.5 0.5 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=PCG}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=LOAD}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=EN}
C {opin.sym} -600 -310 0 0 {name=p4 lab=TRIP}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VDDR}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VPP}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=RBL}
C {cells/bl_frontend.sym} 0 0 0 0 {name=x1
}
C {lab_pin.sym} -80 -60 0 0 {name=l8 sig_type=std_logic lab=RBL}
C {lab_pin.sym} -80 -40 0 0 {name=l9 sig_type=std_logic lab=PCG}
C {lab_pin.sym} -80 -20 0 0 {name=l10 sig_type=std_logic lab=LOAD}
C {lab_pin.sym} -80 0 0 0 {name=l11 sig_type=std_logic lab=EN}
C {lab_pin.sym} -80 20 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -60 0 1 {name=l13 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 80 60 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {same front end and load as a data column} 70 -45 0 0 0.2 0.2 {}
C {cells/efuse_cell.sym} 400 -300 0 0 {name=x2}
C {lab_pin.sym} 340 -300 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -320 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -280 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -320 0 1 {name=l17 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 460 -300 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -280 0 1 {name=l19 sig_type=std_logic lab=VPP}
T {dummy unblown cell, gate off} 470 -345 0 0 0.2 0.2 {}
C {cells/efuse_cell.sym} 700 -300 0 0 {name=x3}
C {lab_pin.sym} 640 -300 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -320 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -280 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -320 0 1 {name=l22 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 760 -300 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -280 0 1 {name=l24 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 1000 -300 0 0 {name=x4}
C {lab_pin.sym} 940 -300 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -320 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -280 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -320 0 1 {name=l27 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1060 -300 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -280 0 1 {name=l29 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 1300 -300 0 0 {name=x5}
C {lab_pin.sym} 1240 -300 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 -320 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 -280 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -320 0 1 {name=l32 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1360 -300 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -280 0 1 {name=l34 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 400 -140 0 0 {name=x6}
C {lab_pin.sym} 340 -140 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -160 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -120 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -160 0 1 {name=l37 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 460 -140 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 -120 0 1 {name=l39 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 700 -140 0 0 {name=x7}
C {lab_pin.sym} 640 -140 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -160 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 -120 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -160 0 1 {name=l42 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 760 -140 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -120 0 1 {name=l44 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 1000 -140 0 0 {name=x8}
C {lab_pin.sym} 940 -140 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -160 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -120 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -160 0 1 {name=l47 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1060 -140 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 -120 0 1 {name=l49 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 1300 -140 0 0 {name=x9}
C {lab_pin.sym} 1240 -140 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 -160 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 -120 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -160 0 1 {name=l52 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1360 -140 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 -120 0 1 {name=l54 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 400 20 0 0 {name=x10}
C {lab_pin.sym} 340 20 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 0 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 40 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 0 0 1 {name=l57 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 460 20 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 40 0 1 {name=l59 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 700 20 0 0 {name=x11}
C {lab_pin.sym} 640 20 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 40 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 0 0 1 {name=l62 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 760 20 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 40 0 1 {name=l64 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 1000 20 0 0 {name=x12}
C {lab_pin.sym} 940 20 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 0 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 40 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 0 0 1 {name=l67 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1060 20 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 40 0 1 {name=l69 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 1300 20 0 0 {name=x13}
C {lab_pin.sym} 1240 20 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 0 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 40 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 0 0 1 {name=l72 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1360 20 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 40 0 1 {name=l74 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 400 180 0 0 {name=x14}
C {lab_pin.sym} 340 180 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 160 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 200 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 160 0 1 {name=l77 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 460 180 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 200 0 1 {name=l79 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 700 180 0 0 {name=x15}
C {lab_pin.sym} 640 180 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 160 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 640 200 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 160 0 1 {name=l82 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 760 180 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 200 0 1 {name=l84 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 1000 180 0 0 {name=x16}
C {lab_pin.sym} 940 180 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 160 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 200 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 160 0 1 {name=l87 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1060 180 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1060 200 0 1 {name=l89 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 1300 180 0 0 {name=x17}
C {lab_pin.sym} 1240 180 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 160 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1240 200 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 160 0 1 {name=l92 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1360 180 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1360 200 0 1 {name=l94 sig_type=std_logic lab=VPP}
C {cells/efuse_cell.sym} 1600 180 0 0 {name=x18}
C {lab_pin.sym} 1540 180 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 160 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 200 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 160 0 1 {name=l120 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 1660 180 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 200 0 1 {name=l122 sig_type=std_logic lab=VPP}
C {lab_pin.sym} 0 370 0 1 {name=l95 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 0 430 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 400 0 0 {name=MP1
W=3 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 370 0 1 {name=l97 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 380 400 0 0 {name=l98 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 420 430 0 1 {name=l99 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 420 400 0 1 {name=l100 sig_type=std_logic lab=VDDR}
T {3/0.5: with the 1/0.5 pull-down, trips near half of VDDR} 470 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 520 0 0 {name=MN1
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 490 0 1 {name=l101 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 380 520 0 0 {name=l102 sig_type=std_logic lab=RBL}
C {lab_pin.sym} 420 550 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 520 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {1/0.5: threshold ratio with the pull-up} 470 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 400 0 0 {name=MP2
W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 370 0 1 {name=l105 sig_type=std_logic lab=VDDR}
C {lab_pin.sym} 780 400 0 0 {name=l106 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 820 430 0 1 {name=l107 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 820 400 0 1 {name=l108 sig_type=std_logic lab=VDDR}
T {2/0.5: drives the SAEN delay input} 870 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 520 0 0 {name=MN2
W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 490 0 1 {name=l109 sig_type=std_logic lab=TRIP}
C {lab_pin.sym} 780 520 0 0 {name=l110 sig_type=std_logic lab=TRIPB}
C {lab_pin.sym} 820 550 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 520 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {1/0.5: logic} 870 475 0 0 0.2 0.2 {}

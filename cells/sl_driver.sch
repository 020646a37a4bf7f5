v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SL driver} -800 -560 0 0 0.5 0.5 {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=EN}
C {opin.sym} -800 -370 0 0 {name=p2 lab=SL}
C {iopin.sym} -800 -340 0 0 {name=p3 lab=VDDC}
C {iopin.sym} -800 -310 0 0 {name=p4 lab=VPP}
C {iopin.sym} -800 -280 0 0 {name=p5 lab=VSS}
C {sky130_stdcells/inv_1.sym} -400 0 0 0 {name=xu1 VGND=VSS VNB=VSS VPB=VDDC VPWR=VDDC prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} -360 0 0 1 {name=l2 lab=UAB}
T {kit inv_1: complement of the input for UMN2} -320 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=UMN1 W=4 L=0.5 nf=2 mult=1 ad=1.16 as=1.16 pd=5.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=UQB}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VSS}
T {4/0.5 in 2 fingers: input pair, overpowers UMP1 with VGS 1.62 V at ss, -40 C} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=UMN2 W=4 L=0.5 nf=2 mult=1 ad=1.16 as=1.16 pd=5.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=UQ}
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=UAB}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=VSS}
T {4/0.5 in 2 fingers: input pair, matches UMN1} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=UMP1 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=VPP}
C {lab_pin.sym} 580 0 0 0 {name=l12 lab=UQ}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=UQB}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=VPP}
T {0.5/0.5: latch load, wider than UMP2 so UQB rises first at power-up} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=UMP2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l15 lab=VPP}
C {lab_pin.sym} 580 200 0 0 {name=l16 lab=UQB}
C {lab_pin.sym} 620 230 0 1 {name=l17 lab=UQ}
C {lab_pin.sym} 620 200 0 1 {name=l18 lab=VPP}
T {0.42/0.5: minimum latch load so UMN2, UMN3 and UMNR win} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=UMN3 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=UQ}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=UQB}
C {lab_pin.sym} 20 430 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l22 lab=VSS}
T {0.5/0.5: holds UQ low while UQB is high, fixes the power-up state} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=UMNR W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l23 lab=UQ}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=UK}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l26 lab=VSS}
T {2/0.5: resets UQ once VDDC is gone, beats UMP2 well before UK reaches VPP} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=UMPD1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l27 lab=VPP}
C {lab_pin.sym} 580 400 0 0 {name=l28 lab=UKD1}
C {lab_pin.sym} 620 430 0 1 {name=l29 lab=UKD1}
C {lab_pin.sym} 620 400 0 1 {name=l30 lab=VPP}
T {0.42/0.5: diode, keeps the UK feed subthreshold (5 nA at most) while VDDC is up} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=UMPD2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l31 lab=UKD1}
C {lab_pin.sym} 580 600 0 0 {name=l32 lab=UKD2}
C {lab_pin.sym} 620 630 0 1 {name=l33 lab=UKD2}
C {lab_pin.sym} 620 600 0 1 {name=l34 lab=VPP}
T {0.42/0.5: second diode, as UMPD1} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=UMPV W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l35 lab=UKD2}
C {lab_pin.sym} 580 800 0 0 {name=l36 lab=VDDC}
C {lab_pin.sym} 620 830 0 1 {name=l37 lab=UKV}
C {lab_pin.sym} 620 800 0 1 {name=l38 lab=VPP}
T {0.42/4: opens as VDDC falls, long to limit the UK feed} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=UMPK W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l39 lab=UKV}
C {lab_pin.sym} 580 1000 0 0 {name=l40 lab=UQB}
C {lab_pin.sym} 620 1030 0 1 {name=l41 lab=UK}
C {lab_pin.sym} 620 1000 0 1 {name=l42 lab=VPP}
T {0.42/4: feeds UK only while the output is high, long as UMPV} 660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=UMNK W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l43 lab=UK}
C {lab_pin.sym} -20 800 0 0 {name=l44 lab=VDDC}
C {lab_pin.sym} 20 830 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l46 lab=VSS}
T {0.42/1: holds UK low while VDDC is up, small to leak little once it is off} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=UMPO W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l47 lab=VPP}
C {lab_pin.sym} 1180 0 0 0 {name=l48 lab=UQB}
C {lab_pin.sym} 1220 30 0 1 {name=l49 lab=ENH}
C {lab_pin.sym} 1220 0 0 1 {name=l50 lab=VPP}
T {2/0.5: output, 0.3 ns into 10 fF} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=UMNO W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l51 lab=ENH}
C {lab_pin.sym} 1180 200 0 0 {name=l52 lab=UQB}
C {lab_pin.sym} 1220 230 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l54 lab=VSS}
T {1/0.5: output pull-down, half of UMPO} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MPE W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l55 lab=VPP}
C {lab_pin.sym} 1980 0 0 0 {name=l56 lab=ENH}
C {lab_pin.sym} 2020 30 0 1 {name=l57 lab=ENB}
C {lab_pin.sym} 2020 0 0 1 {name=l58 lab=VPP}
T {1/0.5: enable complement for the VDDC monitor} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 200 0 0 {name=MNE W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l59 lab=ENB}
C {lab_pin.sym} 1980 200 0 0 {name=l60 lab=ENH}
C {lab_pin.sym} 2020 230 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l62 lab=VSS}
T {0.5/0.5: pull-down, half of MPE} 2060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 500 0 0 {name=MPMON W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l63 lab=VPP}
C {lab_pin.sym} 1980 500 0 0 {name=l64 lab=ENB}
C {lab_pin.sym} 2020 530 0 1 {name=l65 lab=MON}
C {lab_pin.sym} 2020 500 0 1 {name=l66 lab=VPP}
T {0.42/16: monitor pull-up, 2 to 4 uA and only while SL is driven} 2060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 700 0 0 {name=MNMON W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l67 lab=MON}
C {lab_pin.sym} 1980 700 0 0 {name=l68 lab=VDDC}
C {lab_pin.sym} 2020 730 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2020 700 0 1 {name=l70 lab=VSS}
T {0.42/1: loses to MPMON once VDDC falls to 0.9 to 1.3 V, above the trip of the WWLb up-shifters} 2060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 500 0 0 {name=MPMB W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l71 lab=VPP}
C {lab_pin.sym} 2580 500 0 0 {name=l72 lab=MON}
C {lab_pin.sym} 2620 530 0 1 {name=l73 lab=MONB}
C {lab_pin.sym} 2620 500 0 1 {name=l74 lab=VPP}
T {0.5/0.5: monitor output} 2660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 700 0 0 {name=MNMB W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l75 lab=MONB}
C {lab_pin.sym} 2580 700 0 0 {name=l76 lab=MON}
C {lab_pin.sym} 2620 730 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2620 700 0 1 {name=l78 lab=VSS}
T {0.5/0.5: monitor output pull-down} 2660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 0 0 0 {name=MPNA W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l79 lab=VPP}
C {lab_pin.sym} 3180 0 0 0 {name=l80 lab=ENH}
C {lab_pin.sym} 3220 30 0 1 {name=l81 lab=GA}
C {lab_pin.sym} 3220 0 0 1 {name=l82 lab=VPP}
T {1/0.5: NAND of enable and VDDC present} 3260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 200 0 0 {name=MPNB W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 170 0 1 {name=l83 lab=VPP}
C {lab_pin.sym} 3180 200 0 0 {name=l84 lab=MONB}
C {lab_pin.sym} 3220 230 0 1 {name=l85 lab=GA}
C {lab_pin.sym} 3220 200 0 1 {name=l86 lab=VPP}
T {1/0.5: NAND, as MPNA} 3260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 400 0 0 {name=MNNA W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 370 0 1 {name=l87 lab=GA}
C {lab_pin.sym} 3180 400 0 0 {name=l88 lab=ENH}
C {lab_pin.sym} 3220 430 0 1 {name=l89 lab=GN}
C {lab_pin.sym} 3220 400 0 1 {name=l90 lab=VSS}
T {2/0.5: NAND series pair, twice the PMOS} 3260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 600 0 0 {name=MNNB W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 570 0 1 {name=l91 lab=GN}
C {lab_pin.sym} 3180 600 0 0 {name=l92 lab=MONB}
C {lab_pin.sym} 3220 630 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 3220 600 0 1 {name=l94 lab=VSS}
T {2/0.5: NAND series pair, as MNNA} 3260 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 0 0 0 {name=MPP1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 1 {name=l95 lab=VPP}
C {lab_pin.sym} 3780 0 0 0 {name=l96 lab=GA}
C {lab_pin.sym} 3820 30 0 1 {name=l97 lab=GPB}
C {lab_pin.sym} 3820 0 0 1 {name=l98 lab=VPP}
T {2/0.5: pull-up gate chain, drives MPP2 and MNP2} 3860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 200 0 0 {name=MNP1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 170 0 1 {name=l99 lab=GPB}
C {lab_pin.sym} 3780 200 0 0 {name=l100 lab=GA}
C {lab_pin.sym} 3820 230 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 3820 200 0 1 {name=l102 lab=VSS}
T {1/0.5: pull-up gate chain, half of MPP1} 3860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 500 0 0 {name=MPP2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 470 0 1 {name=l103 lab=VPP}
C {lab_pin.sym} 3780 500 0 0 {name=l104 lab=GPB}
C {lab_pin.sym} 3820 530 0 1 {name=l105 lab=GP}
C {lab_pin.sym} 3820 500 0 1 {name=l106 lab=VPP}
T {0.42/1: weak, turns MPSL off over 15 to 25 ns to soften the SL fall} 3860 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 700 0 0 {name=MNP2 W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 670 0 1 {name=l107 lab=GP}
C {lab_pin.sym} 3780 700 0 0 {name=l108 lab=GPB}
C {lab_pin.sym} 3820 730 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 3820 700 0 1 {name=l110 lab=VSS}
T {0.42/1: weak, delays and softens the SL rise} 3860 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 1000 0 0 {name=MPN1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 970 0 1 {name=l111 lab=VPP}
C {lab_pin.sym} 3780 1000 0 0 {name=l112 lab=GA}
C {lab_pin.sym} 3820 1030 0 1 {name=l113 lab=GNB}
C {lab_pin.sym} 3820 1000 0 1 {name=l114 lab=VPP}
T {1/0.5: pull-down gate chain} 3860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 1200 0 0 {name=MNN1 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 1170 0 1 {name=l115 lab=GNB}
C {lab_pin.sym} 3780 1200 0 0 {name=l116 lab=GA}
C {lab_pin.sym} 3820 1230 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 3820 1200 0 1 {name=l118 lab=VSS}
T {0.5/0.5: pull-down gate chain, half of MPN1} 3860 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3800 1500 0 0 {name=MPN2 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 1470 0 1 {name=l119 lab=VPP}
C {lab_pin.sym} 3780 1500 0 0 {name=l120 lab=GNB}
C {lab_pin.sym} 3820 1530 0 1 {name=l121 lab=GNS}
C {lab_pin.sym} 3820 1500 0 1 {name=l122 lab=VPP}
T {2/0.5: turns MNSL on in about 1 ns} 3860 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 1700 0 0 {name=MNN2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3820 1670 0 1 {name=l123 lab=GNS}
C {lab_pin.sym} 3780 1700 0 0 {name=l124 lab=GNB}
C {lab_pin.sym} 3820 1730 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 3820 1700 0 1 {name=l126 lab=VSS}
T {1/0.5: turns MNSL off before MPSL turns on} 3860 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4400 0 0 0 {name=MPSL W=480 L=0.5 nf=48 mult=1 ad=139.2 as=139.2 pd=507.84 ps=567.84 nrd=0.0006 nrs=0.0006 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l127 lab=VPP}
C {lab_pin.sym} 4380 0 0 0 {name=l128 lab=GP}
C {lab_pin.sym} 4420 30 0 1 {name=l129 lab=SL}
C {lab_pin.sym} 4420 0 0 1 {name=l130 lab=VPP}
T {480/0.5 in 48 fingers: SL pull-up, carries the whole link current, 12 Ohm at ss and -40 C, 15 Ohm at ff and 85 C} 4460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4400 300 0 0 {name=MNSL W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 4420 270 0 1 {name=l131 lab=SL}
C {lab_pin.sym} 4380 300 0 0 {name=l132 lab=GNS}
C {lab_pin.sym} 4420 330 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 4420 300 0 1 {name=l134 lab=VSS}
T {1/0.5: SL pull-down, holds the p-wells at 0 V, the selected base discharges SL itself} 4460 280 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {WWLb driver} -800 -560 0 0 0.5 0.5 {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=HI}
C {ipin.sym} -800 -370 0 0 {name=p2 lab=RWL}
C {iopin.sym} -800 -340 0 0 {name=p3 lab=WWLB}
C {iopin.sym} -800 -310 0 0 {name=p4 lab=VDDC}
C {iopin.sym} -800 -280 0 0 {name=p5 lab=VPP}
C {iopin.sym} -800 -250 0 0 {name=p6 lab=VSS}
C {sky130_stdcells/inv_1.sym} -400 0 0 0 {name=xu1 VGND=VSS VNB=VSS VPB=VDDC VPWR=VDDC prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 0 0 0 {name=l1 lab=HI}
C {lab_pin.sym} -360 0 0 1 {name=l2 lab=UAB}
T {kit inv_1: complement of the input for UMN2} -320 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=UMN1 W=4 L=0.5 nf=2 mult=1 ad=1.16 as=1.16 pd=5.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=UQB}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=HI}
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
C {lab_pin.sym} 1220 30 0 1 {name=l49 lab=HIH}
C {lab_pin.sym} 1220 0 0 1 {name=l50 lab=VPP}
T {2/0.5: output, 0.3 ns into 10 fF} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=UMNO W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l51 lab=HIH}
C {lab_pin.sym} 1180 200 0 0 {name=l52 lab=UQB}
C {lab_pin.sym} 1220 230 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l54 lab=VSS}
T {1/0.5: output pull-down, half of UMPO} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MPDL W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l55 lab=VPP}
C {lab_pin.sym} 1980 0 0 0 {name=l56 lab=HIH}
C {lab_pin.sym} 2020 30 0 1 {name=l57 lab=DL}
C {lab_pin.sym} 2020 0 0 1 {name=l58 lab=VPP}
T {0.42/16: starved charge of CDL, sets the release delay} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 200 0 0 {name=MNDL W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l59 lab=DL}
C {lab_pin.sym} 1980 200 0 0 {name=l60 lab=HIH}
C {lab_pin.sym} 2020 230 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l62 lab=VSS}
T {2/0.5: discharges CDL in about 1 ns so WWLB rises at once} 2060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 450 0 0 {name=CDL W=16 L=16 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 420 0 1 {name=l63 lab=DL}
C {lab_pin.sym} 2000 480 0 1 {name=l64 lab=VPP}
T {16 x 16 um: 0.5 pF, with MPDL 160 to 380 ns at VPP 3.9 V; to VPP so DL rises with VPP at power-up and no slow edge reaches E} 2040 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 0 0 0 {name=MPE W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l65 lab=VPP}
C {lab_pin.sym} 2580 0 0 0 {name=l66 lab=DL}
C {lab_pin.sym} 2620 30 0 1 {name=l67 lab=E}
C {lab_pin.sym} 2620 0 0 1 {name=l68 lab=VPP}
T {0.5/0.5: threshold stage on the slow ramp, small for little crowbar current} 2660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 200 0 0 {name=MNE W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l69 lab=E}
C {lab_pin.sym} 2580 200 0 0 {name=l70 lab=DL}
C {lab_pin.sym} 2620 230 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 2620 200 0 1 {name=l72 lab=VSS}
T {1/0.5: threshold stage pull-down} 2660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 500 0 0 {name=MPGP W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l73 lab=VPP}
C {lab_pin.sym} 2580 500 0 0 {name=l74 lab=E}
C {lab_pin.sym} 2620 530 0 1 {name=l75 lab=GPW}
C {lab_pin.sym} 2620 500 0 1 {name=l76 lab=VPP}
T {2/0.5: turns MPW off at once on release} 2660 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 700 0 0 {name=MNGP W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l77 lab=GPW}
C {lab_pin.sym} 2580 700 0 0 {name=l78 lab=E}
C {lab_pin.sym} 2620 730 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2620 700 0 1 {name=l80 lab=VSS}
T {0.5/0.5: turns MPW on, MPW then sets the WWLB rise} 2660 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2600 1000 0 0 {name=MPGN W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 970 0 1 {name=l81 lab=VPP}
C {lab_pin.sym} 2580 1000 0 0 {name=l82 lab=E}
C {lab_pin.sym} 2620 1030 0 1 {name=l83 lab=GNW}
C {lab_pin.sym} 2620 1000 0 1 {name=l84 lab=VPP}
T {0.42/1: weak, turns MNW on over a few ns so WWLB falls slowly} 2660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 1200 0 0 {name=MNGN W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 1 {name=l85 lab=GNW}
C {lab_pin.sym} 2580 1200 0 0 {name=l86 lab=E}
C {lab_pin.sym} 2620 1230 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2620 1200 0 1 {name=l88 lab=VSS}
T {2/0.5: turns MNW off before MPW turns on} 2660 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3200 0 0 0 {name=MPW W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l89 lab=VPP}
C {lab_pin.sym} 3180 0 0 0 {name=l90 lab=GPW}
C {lab_pin.sym} 3220 30 0 1 {name=l91 lab=WWLB}
C {lab_pin.sym} 3220 0 0 1 {name=l92 lab=VPP}
T {2/0.5: WWLB pull-up, a few ns into a row, no DC load} 3260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 300 0 0 {name=MNW W=156 L=0.5 nf=24 mult=1 ad=45.24 as=45.24 pd=169.92 ps=208.92 nrd=0.0019 nrs=0.0019 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 270 0 1 {name=l93 lab=WWLB}
C {lab_pin.sym} 3180 300 0 0 {name=l94 lab=GNW}
C {lab_pin.sym} 3220 330 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 3220 300 0 1 {name=l96 lab=VSS}
T {156/0.5 in 24 fingers: program pull-down at VGS = VPP, 12 to 16 Ohm, 0.12 to 0.21 V of the 3.9 V at 10.7 to 12.8 mA; in triode, since the path leaves no room for its VDSAT} 3260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 700 0 0 {name=MNRD W=160 L=0.5 nf=16 mult=1 ad=46.4 as=46.4 pd=169.28 ps=189.28 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3220 670 0 1 {name=l97 lab=WWLB}
C {lab_pin.sym} 3180 700 0 0 {name=l98 lab=RWL}
C {lab_pin.sym} 3220 730 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 3220 700 0 1 {name=l100 lab=VSS}
T {160/0.5 in 16 fingers: read pull-down, with MNW under 20 mV at 1.5 mA at ff, -40 C} 3260 680 0 0 0.2 0.2 {}

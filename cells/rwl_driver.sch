v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RWL driver} -800 -560 0 0 0.5 0.5 {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=SEL}
C {ipin.sym} -800 -370 0 0 {name=p2 lab=EN}
C {opin.sym} -800 -340 0 0 {name=p3 lab=RWL}
C {iopin.sym} -800 -310 0 0 {name=p4 lab=VDDC}
C {iopin.sym} -800 -280 0 0 {name=p5 lab=VDDR}
C {iopin.sym} -800 -250 0 0 {name=p6 lab=VSS}
C {sky130_stdcells/and2_1.sym} -900 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDDC VPWR=VDDC prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -960 -20 0 0 {name=l1 lab=SEL}
C {lab_pin.sym} -960 20 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -840 0 0 1 {name=l3 lab=A}
T {kit and2_1: row select gated by EN in the core domain} -820 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -400 0 0 0 {name=xu1 VGND=VSS VNB=VSS VPB=VDDC VPWR=VDDC prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -440 0 0 0 {name=l4 lab=A}
C {lab_pin.sym} -360 0 0 1 {name=l5 lab=UAB}
T {kit inv_1: complement of the input for UMN2} -320 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=UMN1 W=4 L=0.5 nf=2 mult=1 ad=1.16 as=1.16 pd=5.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=UQB}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VSS}
T {4/0.5 in 2 fingers: input pair, overpowers UMP1 with VGS 1.62 V at ss, -40 C} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=UMN2 W=4 L=0.5 nf=2 mult=1 ad=1.16 as=1.16 pd=5.16 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l10 lab=UQ}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=UAB}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l13 lab=VSS}
T {4/0.5 in 2 fingers: input pair, matches UMN1} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=UMP1 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l14 lab=VDDR}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=UQ}
C {lab_pin.sym} 620 30 0 1 {name=l16 lab=UQB}
C {lab_pin.sym} 620 0 0 1 {name=l17 lab=VDDR}
T {0.5/0.5: latch load, wider than UMP2 so UQB rises first at power-up} 660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 200 0 0 {name=UMP2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l18 lab=VDDR}
C {lab_pin.sym} 580 200 0 0 {name=l19 lab=UQB}
C {lab_pin.sym} 620 230 0 1 {name=l20 lab=UQ}
C {lab_pin.sym} 620 200 0 1 {name=l21 lab=VDDR}
T {0.42/0.5: minimum latch load so UMN2, UMN3 and UMNR win} 660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=UMN3 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l22 lab=UQ}
C {lab_pin.sym} -20 400 0 0 {name=l23 lab=UQB}
C {lab_pin.sym} 20 430 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l25 lab=VSS}
T {0.5/0.5: holds UQ low while UQB is high, fixes the power-up state} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=UMNR W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l26 lab=UQ}
C {lab_pin.sym} -20 600 0 0 {name=l27 lab=UK}
C {lab_pin.sym} 20 630 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l29 lab=VSS}
T {2/0.5: resets UQ once VDDC is gone, beats UMP2 well before UK reaches VDDR} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 400 0 0 {name=UMPD1 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l30 lab=VDDR}
C {lab_pin.sym} 580 400 0 0 {name=l31 lab=UKD1}
C {lab_pin.sym} 620 430 0 1 {name=l32 lab=UKD1}
C {lab_pin.sym} 620 400 0 1 {name=l33 lab=VDDR}
T {0.42/0.5: diode, keeps the UK feed subthreshold (5 nA at most) while VDDC is up} 660 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=UMPD2 W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l34 lab=UKD1}
C {lab_pin.sym} 580 600 0 0 {name=l35 lab=UKD2}
C {lab_pin.sym} 620 630 0 1 {name=l36 lab=UKD2}
C {lab_pin.sym} 620 600 0 1 {name=l37 lab=VDDR}
T {0.42/0.5: second diode, as UMPD1} 660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 800 0 0 {name=UMPV W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 770 0 1 {name=l38 lab=UKD2}
C {lab_pin.sym} 580 800 0 0 {name=l39 lab=VDDC}
C {lab_pin.sym} 620 830 0 1 {name=l40 lab=UKV}
C {lab_pin.sym} 620 800 0 1 {name=l41 lab=VDDR}
T {0.42/4: opens as VDDC falls, long to limit the UK feed} 660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1000 0 0 {name=UMPK W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l42 lab=UKV}
C {lab_pin.sym} 580 1000 0 0 {name=l43 lab=UQB}
C {lab_pin.sym} 620 1030 0 1 {name=l44 lab=UK}
C {lab_pin.sym} 620 1000 0 1 {name=l45 lab=VDDR}
T {0.42/4: feeds UK only while the output is high, long as UMPV} 660 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=UMNK W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l46 lab=UK}
C {lab_pin.sym} -20 800 0 0 {name=l47 lab=VDDC}
C {lab_pin.sym} 20 830 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l49 lab=VSS}
T {0.42/1: holds UK low while VDDC is up, small to leak little once it is off} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=UMPO W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l50 lab=VDDR}
C {lab_pin.sym} 1180 0 0 0 {name=l51 lab=UQB}
C {lab_pin.sym} 1220 30 0 1 {name=l52 lab=AH}
C {lab_pin.sym} 1220 0 0 1 {name=l53 lab=VDDR}
T {2/0.5: output, 0.3 ns into 10 fF} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 200 0 0 {name=UMNO W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l54 lab=AH}
C {lab_pin.sym} 1180 200 0 0 {name=l55 lab=UQB}
C {lab_pin.sym} 1220 230 0 1 {name=l56 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l57 lab=VSS}
T {1/0.5: output pull-down, half of UMPO} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MP1 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l58 lab=VDDR}
C {lab_pin.sym} 1980 0 0 0 {name=l59 lab=AH}
C {lab_pin.sym} 2020 30 0 1 {name=l60 lab=RB}
C {lab_pin.sym} 2020 0 0 1 {name=l61 lab=VDDR}
T {2/0.5: first stage, a quarter of the final stage} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 200 0 0 {name=MN1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l62 lab=RB}
C {lab_pin.sym} 1980 200 0 0 {name=l63 lab=AH}
C {lab_pin.sym} 2020 230 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l65 lab=VSS}
T {1/0.5: first stage pull-down, half of MP1} 2060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 500 0 0 {name=MP2 W=8 L=0.5 nf=2 mult=1 ad=2.32 as=2.32 pd=9.16 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l66 lab=VDDR}
C {lab_pin.sym} 1980 500 0 0 {name=l67 lab=RB}
C {lab_pin.sym} 2020 530 0 1 {name=l68 lab=RWL}
C {lab_pin.sym} 2020 500 0 1 {name=l69 lab=VDDR}
T {8/0.5 in 2 fingers: RWL pull-up, 1.6 ns 10 to 90 percent at ss into 16 cell gates and the WWLb read pull-down} 2060 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 700 0 0 {name=MN2 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l70 lab=RWL}
C {lab_pin.sym} 1980 700 0 0 {name=l71 lab=RB}
C {lab_pin.sym} 2020 730 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 2020 700 0 1 {name=l73 lab=VSS}
T {4/0.5: RWL pull-down, half of MP2} 2060 680 0 0 0.2 0.2 {}

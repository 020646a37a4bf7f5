byte programs through the loop, then a read-back of every programmed row
* The tester in the co-simulation runs the operations of tests/cases/memory_ops.txt, each once
* the macro is idle. The run stops at the end of every program pulse: a link that carried 10 to
* 30 mA for the whole pulse while every other link stayed below 100 uA counts one full pulse, and
* takes its programmed value once it has had the pulses that the bench gives it (two for a weak
* link, never for a dead one). The run then resumes into the loop's verify read. The programmed
* value is 30 kOhm, above the verify threshold's 18 kOhm limit, since a link that has blown must
* pass the loop's verify read; the weakest accepted link, 12 kOhm, reads 1 at the normal tap only.
.include $ROOT/build/cases/memory_links.spice
.include $ROOT/build/rtl/memory_cosim.inc
.include $ROOT/benches/macro.inc
.include $ROOT/benches/memory_cosim.spice

* Case 1 is the default run, case 2 runs under its own row
.param mem_case=1
.param t_stop={mem_case == 2 ? t_stop_2 : t_stop_1}
.csparam t_run_end={t_stop}

* supplies: VPP at the program supply throughout, so the read-back runs as the loop's reads do
vddr vddr 0 pwl(0 0 100n {vdd})
vpp vpp 0 pwl(0 0 100n {vpp})
vddc vddc 0 pwl(0 0 100n {vcore})

* 10 MHz clock through the pad's 50 Ohm, first edge once the supplies are up
vclk clk_s 0 pulse(0 {vcore} 199.5n 1n 1n 49n 100n)
rclk clk_s clk 50

* case select of the tester
vcase case_s 0 {(mem_case - 1) * vcore}
rcase case_s program_case 100

* tester and sequencer
xlogic clk program_case qc16 qc15 qc14 qc13 qc12 qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0
+ en fast vsel pcg load hold prog tap2 tap1 tap0 row16 row15 row14 row13 row12 row11 row10 row9
+ row8 row7 row6 row5 row4 row3 row2 row1 row0 whi16 whi15 whi14 whi13 whi12 whi11 whi10 whi9 whi8
+ whi7 whi6 whi5 whi4 whi3 whi2 whi1 whi0 slen14 slen13 slen12 slen11 slen10 slen9 slen8 slen7
+ slen6 slen5 slen4 slen3 slen2 slen1 slen0 busy valid cal_fail ref_err pgm_fail repair4 repair3
+ repair2 repair1 repair0 capture done memory_cosim vcore={vcore}

* KLU and gear at the standard step tolerance, with device bypass. No standard cell of the
* capture path is simulated here; make step-check repeats wake and memory at trtol=1 without
* bypass (design notes).
.options klu method=gear xtrtol=7 bypass=1

.tran 10n {t_stop}
.control
set num_threads=1

* Save the current of every link device. Column 0 is the drawn sense column, whose devices
* extraction renumbers: its links' currents are taken from their programmed parts rgap_r_0, in
* series with each link, whose shared node carries only wiring capacitance.
save vddc prog done busy program_case
save @r.xdut.xarray.rgap_0_0[i]
save @r.xdut.xarray.xcol1.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell0.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_1_0[i]
save @r.xdut.xarray.xcol1.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell1.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_2_0[i]
save @r.xdut.xarray.xcol1.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell2.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_3_0[i]
save @r.xdut.xarray.xcol1.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell3.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_4_0[i]
save @r.xdut.xarray.xcol1.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell4.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_5_0[i]
save @r.xdut.xarray.xcol1.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell5.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_6_0[i]
save @r.xdut.xarray.xcol1.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell6.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_7_0[i]
save @r.xdut.xarray.xcol1.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell7.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_8_0[i]
save @r.xdut.xarray.xcol1.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell8.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_9_0[i]
save @r.xdut.xarray.xcol1.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell9.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_10_0[i]
save @r.xdut.xarray.xcol1.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell10.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_11_0[i]
save @r.xdut.xarray.xcol1.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell11.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_12_0[i]
save @r.xdut.xarray.xcol1.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell12.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_13_0[i]
save @r.xdut.xarray.xcol1.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell13.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_14_0[i]
save @r.xdut.xarray.xcol1.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell14.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_15_0[i]
save @r.xdut.xarray.xcol1.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell15.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.rgap_16_0[i]
save @r.xdut.xarray.xcol1.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol2.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol3.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol4.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol5.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol6.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol7.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol8.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol9.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol10.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol11.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol12.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol13.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]
save @r.xdut.xarray.xcol14.xcell16.xr1.rsky130_fd_pr__res_generic_po[i]

* Run from pulse to pulse until the tester is done
* The short image of the sequencer drives each pulse for 10 cycles, two cycles after PROG rises.
* Edges are taken at 1.2 V rising and 0.6 V falling of the 1.8 V core, clear of the 0.9 V that
* the bridges give an output before reset.
set finished = 0
set started = 0
set pulses = 0
repeat 40
    if $finished eq 0
        stop when v(prog) > 1.2
        stop when v(done) > 1.2
        if $started eq 0
            set started = 1
            run

            * Make the bench's vectors in the run's own plot
            let pulse = 10 * 100n
            let window = 14 * 100n
            let blown_links = 0
            let disturbed_links = 0
            foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
                foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
                    let pulses_{$r}_{$c} = 0
                end
            end
        else
            resume
        end
        delete all
        let last = length(time) - 1
        let t_rise = time[last]
        if v(done)[last] > 1.2
            set finished = 1
        else
            if t_rise > t_run_end * 0.999
                set finished = 2
            end
        end
    end
    if $finished eq 0
        let t_end = t_rise + window
        stop when time > $&t_end
        resume
        delete all
        let count = $pulses + 1
        set pulses = $&count
        let in_pulse = time ge t_rise

        * Count, at each time point, the links that carry more than 100 uA
        let nhot = 0 * time
        foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
            foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
                if $c eq 0
                    let ilink = abs(@r.xdut.xarray.rgap_{$r}_0[i])
                else
                    let ilink = abs(@r.xdut.xarray.xcol{$c}.xcell{$r}.xr1.rsky130_fd_pr__res_generic_po[i])
                end
                let nhot = nhot + (ilink gt 100u) * in_pulse
            end
        end

        * Count the links beside the pulsed one that carried more than 100 uA
        let hot_links = 0

        * Count a full pulse for each link that carried 10 to 30 mA alone, less 5 percent for its
        * edges, and blow it once it has had the pulses that it needs
        foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
            foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
                if $c eq 0
                    let ilink = abs(@r.xdut.xarray.rgap_{$r}_0[i])
                else
                    let ilink = abs(@r.xdut.xarray.xcol{$c}.xcell{$r}.xr1.rsky130_fd_pr__res_generic_po[i])
                end
                let peak = vecmax(ilink * in_pulse)
                if peak gt 100u
                    let hot_links = hot_links + 1
                    let alone = (ilink ge 10m) * (ilink le 30m) * (nhot le 1) * in_pulse
                    let on_time = integ(alone)
                    let full_time = on_time[length(on_time) - 1]
                    let peak_ma = peak * 1e3
                    if full_time ge 0.95 * pulse
                        let pulses_{$r}_{$c} = pulses_{$r}_{$c} + 1
                        let had = pulses_{$r}_{$c}

                        * A link needs one full pulse unless the bench names it weak or dead
                        let needed = 1
                        let k = 0
                        while k lt special_links
                            set kk = $&k
                            * An if takes no {$name} in its condition, so copy the vectors first
                            let row_k = special_row_{$kk}
                            let column_k = special_column_{$kk}
                            if row_k eq $r & column_k eq $c
                                let needed = special_needed_{$kk}
                            end
                            let k = k + 1
                        end
                        if needed gt 0 & had ge needed
                            * 30 kOhm in all: the programmed part rgap_r_c is 30 kOhm less the drawn 50.44 Ohm
                            alter @r.xdut.xarray.rgap_{$r}_{$c}[resistance] = 29949.56
                            let blown_links = blown_links + 1
                            echo "memory: pulse $pulses: row $r column $c blown after $&had full pulses, peak $&peak_ma mA"
                        else
                            echo "memory: pulse $pulses: row $r column $c had full pulse $&had of $&needed needed, peak $&peak_ma mA"
                        end
                    else
                        echo "memory: pulse $pulses: row $r column $c carried $&peak_ma mA for $&full_time s, not a full pulse"
                    end
                end
            end
        end

        if hot_links gt 1
            let disturbed_links = disturbed_links + hot_links - 1
        end

        * Run on to the end of the pulse
        stop when v(prog) < 0.6
        stop when v(done) > 1.2
        resume
        delete all
    end
end
echo "memory: $pulses pulses"
echo "blown_links = $&blown_links"
echo "disturbed_links = $&disturbed_links"

* Report the flags and the rows read back, only once the tester is done
if $finished eq 1
    let case_level = v(program_case)[length(time) - 1]
    let memory_case = 1 + (case_level gt 0.9)
    echo "memory_case = $&memory_case"
    foreach name busy pgm_fail
        let level = xlogic.d_$name
        let final = level[length(level) - 1]
        echo "$name = $&final"
    end
    let reads = 0
    foreach bit 3 2 1 0
        let level = xlogic.reads$bit
        let reads = 2 * reads + level[length(level) - 1]
    end
    let k = 0
    repeat 4
        if k lt reads
            set kk = $&k
            let row_read = 0
            foreach bit 3 2 1 0
                let level = xlogic.read_row{$kk}_$bit
                let row_read = 2 * row_read + level[length(level) - 1]
            end
            let word = 0
            let c = 13
            repeat 14
                set cc = $&c
                let level = xlogic.read_word{$kk}_{$cc}
                let word = 2 * word + level[length(level) - 1]
                let c = c - 1
            end
            echo "read_row$&row_read = $&word"
        end
        let k = k + 1
    end

    * The trim register and VALID, for a case that ends in a wake
    let valid_level = xlogic.d_valid
    let valid = valid_level[length(valid_level) - 1]
    echo "valid = $&valid"
    let repair = 0
    foreach bit 4 3 2 1 0
        let level = xlogic.d_repair$bit
        let repair = 2 * repair + level[length(level) - 1]
    end
    echo "repair = $&repair"
    let r = 0
    repeat 16
        let word = 0
        let c = 13
        repeat 14
            let n = 14 * r + c
            let level = xlogic.trim$&n
            let word = 2 * word + level[length(level) - 1]
            let c = c - 1
        end
        echo "trim_row$&r = $&word"
        let r = r + 1
    end
else
    echo "memory: the tester did not finish, so no figure"
end
.endc
.end

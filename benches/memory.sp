program a pattern, then wake and read it back
* Each program operation of tests/cases/memory_ops.txt gets its own time slot. Once programming
* ends the run stops, every link that carried 10 to 30 mA for a whole pulse while every other
* link stayed below 100 uA is set to the weakest accepted blown value, and the run resumes
* through a wake.
.include $ROOT/build/cases/unblown_pattern.spice
.include $ROOT/build/rtl/achene_logic_short.inc
.include $ROOT/benches/macro_logic.inc
.include $ROOT/build/cases/memory_stimulus.spice

* supplies: VPP at the program supply while programming, then back to the read supply
vddr vddr 0 pwl(0 0 100n {vdd})
vpp vpp 0 pwl(0 0 100n {vpp} {t_program_end} {vpp} {t_program_end + 1e-6} {vdd})
vddc vddc 0 pwl(0 0 100n {vcore})

* 10 MHz clock through the pad's 50 Ohm, first edge once the supplies are up
vclk clk_s 0 pulse(0 {vcore} 199.5n 1n 1n 49n 100n)
rclk clk_s clk 50

* inputs that stay low
vlow user_low 0 0
rrd user_low rd 100
rverify user_low verify 100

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
save vddc valid busy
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

* Stop once programming ends
stop when time > $&t_program_end
run

* Count, at each time point, the links that carry more than 100 uA
* The short image of the sequencer drives each pulse for 10 cycles of 100 ns.
let pulse = 10 * 100n
let nhot = 0 * time
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13
        if $c eq 0
            let ilink = abs(@r.xdut.xarray.rgap_{$r}_0[i])
        else
            let ilink = abs(@r.xdut.xarray.xcol{$c}.xcell{$r}.xr1.rsky130_fd_pr__res_generic_po[i])
        end
        let nhot = nhot + (ilink gt 100u)
    end
end

* Blow each link that carried 10 to 30 mA alone for a whole pulse, less 5 percent for its edges
let blown_links = 0
let disturbed_links = 0
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13
        if $c eq 0
            let ilink = abs(@r.xdut.xarray.rgap_{$r}_0[i])
        else
            let ilink = abs(@r.xdut.xarray.xcol{$c}.xcell{$r}.xr1.rsky130_fd_pr__res_generic_po[i])
        end
        let alone = (ilink ge 10m) * (ilink le 30m) * (nhot le 1)
        let on_time = integ(alone)
        let blown_time = on_time[length(on_time) - 1]
        let peak = maximum(ilink)
        if blown_time ge 0.95 * pulse
            let blown_links = blown_links + 1
            * 12 kOhm in all: the programmed part rgap_r_c is 12 kOhm less the drawn 50.44 Ohm
            alter @r.xdut.xarray.rgap_{$r}_{$c}[resistance] = 11949.56
            echo "memory: row $r column $c blown, $&blown_time s in range"
        else
            if peak gt 100u
                let disturbed_links = disturbed_links + 1
                echo "memory: row $r column $c carried $&peak A without blowing"
            end
        end
    end
end
echo "blown_links = $&blown_links"
echo "disturbed_links = $&disturbed_links"

* Resume through the wake
delete all
resume

* Print the sequencer's final state for the bit count
foreach name busy valid cal_fail ref_err
    let level = xlogic.d_$name
    let last = level[length(level) - 1]
    echo "$name = $&last"
end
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
.endc
.end

* Read of row 0 from power-down at core levels, as the sequencer drives it
* Needs .param vsel_level, tap0_level, tap1_level, tap2_level (0 or 1).

* Supplies, VPP tied to the read supply outside program mode. They stand at their levels from
* the operating point on, with EN low, so that every run starts in power-down without simulating
* a supply ramp, which took a fifth of a read's time points. Nothing moves before EN, so EN rises
* at 50 ns, 250 ns earlier than it used to (design notes, "The read sequence 250 ns earlier").
vddr vddr 0 {vdd}
vpp vpp 0 {vdd}
vddc vddc 0 {vcore}

* EN and FAST one cycle ahead of the launch at 150 ns, 1 ns edges through 100 Ohm
ven en_s 0 pwl(0 0 50n 0 51n {vcore} 450n {vcore} 451n 0)
ren en_s en_c 100
vfast fast_s 0 pwl(0 0 50n 0 51n {vcore} 150n {vcore} 151n 0)
rfast fast_s fast_c 100
vpcg pcg_s 0 pwl(0 0 150n 0 151n {vcore} 200n {vcore} 201n 0)
rpcg pcg_s pcg_c 100
vload load_s 0 pwl(0 0 200n 0 201n {vcore} 350n {vcore} 351n 0)
rload load_s load_c 100
vsel0 sel0_s 0 pwl(0 0 150n 0 151n {vcore} 350n {vcore} 351n 0)
rsel0 sel0_s sel0_c 100
vsel1 sel1_c 0 0
vvsel vsel_s 0 {vsel_level*vcore}
rvsel vsel_s vsel_c 100
vtap0 tap0_s 0 {tap0_level*vcore}
rtap0 tap0_s tap0_c 100
vtap1 tap1_s 0 {tap1_level*vcore}
rtap1 tap1_s tap1_c 100
vtap2 tap2_s 0 {tap2_level*vcore}
rtap2 tap2_s tap2_c 100

* Supplies and read controls from power-down
* Controls arrive at read-domain levels through 1 kOhm with 2 ns edges, as in the sense column's
* own read, so the bitline and the SAEN timing see the same edges.
vddr vddr 0 pwl(0 0 50n {vdd})
vpp vpp 0 pwl(0 0 50n {vdd})
ven en_s 0 pwl(0 0 300n 0 302n {vdd})
ren en_s en 1k
vpcg pcg_s 0 pwl(0 0 400n 0 402n {vdd} 450n {vdd} 452n 0)
rpcg pcg_s pcg 1k
vload load_s 0 pwl(0 0 450n 0 452n {vdd})
rload load_s load 1k

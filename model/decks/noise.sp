* Noise at the latch inputs while the bitline waits for SAEN
* The selected cell's path is a resistor of its on-resistance plus the link at the threshold,
* because the kit's fully-on nfet_g5v0d10v5 gives negative thermal noise. The solver is Sparse,
* since KLU breaks .noise.
xfe bl pcg load en 0 vddr 0 bl_frontend
xlatch bl vref 0 q qb vddr 0 sa_latch
xdiv en 0 0 vref vddr 0 vref_divider
cwire bl 0 @CWIRE@
rpath bl 0 @RPATH@
xcell0 0 link0 bl 0 vpp 0 efuse_cell
xcell1 0 link0 bl 0 vpp 0 efuse_cell
xcell2 0 link0 bl 0 vpp 0 efuse_cell
xcell3 0 link0 bl 0 vpp 0 efuse_cell
xcell4 0 link0 bl 0 vpp 0 efuse_cell
xcell5 0 link0 bl 0 vpp 0 efuse_cell
xcell6 0 link0 bl 0 vpp 0 efuse_cell
xcell7 0 link0 bl 0 vpp 0 efuse_cell
xcell8 0 link0 bl 0 vpp 0 efuse_cell
xcell9 0 link0 bl 0 vpp 0 efuse_cell
xcell10 0 link0 bl 0 vpp 0 efuse_cell
xcell11 0 link0 bl 0 vpp 0 efuse_cell
xcell12 0 link0 bl 0 vpp 0 efuse_cell
xcell13 0 link0 bl 0 vpp 0 efuse_cell
xcell14 0 link0 bl 0 vpp 0 efuse_cell
xcell15 0 link0 bl 0 vpp 0 efuse_cell
rlinks link0 0 3
vddr vddr 0 {vdd} ac 0
vpp vpp 0 {vdd}
ven en 0 {vdd}
vload load 0 {vdd}
vpcg pcg 0 0

.noise v(xlatch.inpf, xlatch.innf) vddr dec 10 1k 100G
.control
set num_threads=1
run
setplot noise2
echo "noise_rms = $&onoise_total"
.endc
.end

* Bitline load: supply to bitline resistance with the load switched on
* The bitline is held at vbl, the level where a read is decided.
xfe bl pcg load en prog vddr 0 bl_frontend
vddr vddr 0 {vdd}
vbl bl 0 @VBL@
ven en 0 {vdd}
vload load 0 {vdd}
vpcg pcg 0 0
vprog prog 0 0

.control
set num_threads=1
op
let r = (v(vddr) - v(bl)) / i(vbl)
echo "r_load = $&r"
.endc
.end

* Read path of an unblown cell: channel, link and its series part
* The bitline is held at vbl and the row line at the read supply. WWLb returns to ground through
* 50 Ohm, the read pull-down that the sense column's own read takes.
xcell rwl link bl 0 vpp 0 efuse_cell
xpath link row link_series
rrow row 0 50
vddr vddr 0 {vdd}
vpp vpp 0 {vdd}
vrwl rwl 0 {vdd}
vbl bl 0 @VBL@

.control
set num_threads=1
op
let r = -v(bl) / i(vbl)
echo "r_cell = $&r"
.endc
.end

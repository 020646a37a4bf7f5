* VREF divider: tap fractions of the read supply
xdiv en fast verify vref vddr 0 vref_divider
vddr vddr 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
vverify verify 0 0

.control
set num_threads=1
op
let k = v(vref) / v(vddr)
echo "k_read = $&k"
let high = v(vddr)
alter vverify = $&high
op
let k = v(vref) / v(vddr)
echo "k_verify = $&k"
.endc
.end

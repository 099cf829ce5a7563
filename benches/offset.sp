Ratlaf output offset at code 32
.include $ROOT/cells/ratlaf_lpf.sp
.include $ROOT/benches/drive.sp
.param code=32
Vin vin_source 0 {vcm}
Rin vin_source vin 1k

.control
set num_threads=1
op
let vos_mv = (v(vout) - v(vcm)) * 1000
echo "vos_mv = $&vos_mv"
.endc
.end

Ratlaf output offset at code 32
.include $ROOT/cells/ratlaf_lpf.sp
.include $ROOT/benches/pins.sp
.param code=32
Vin vin_source 0 {vcm}
Rin vin_source vin 1k
Cload vout 0 0.2p
Xlpf vin vout vcm iref d0 d1 d2 d3 d4 d5 vdd 0 ratlaf_lpf

.control
set num_threads=1
op
let vos_mv = (v(vout) - v(vcm)) * 1000
echo "vos_mv = $&vos_mv"
.endc
.end

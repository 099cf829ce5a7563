Ratlaf supply current at code 32, from a transient
.include $ROOT/cells/ratlaf_lpf.sp
.include $ROOT/benches/pins.sp
.param code=32
Vin vin_source 0 {vcm}
Rin vin_source vin 1k
Cload vout 0 0.2p
Xlpf vin vout vcm iref d0 d1 d2 d3 d4 d5 vdd 0 ratlaf_lpf

.control
set num_threads=1
tran 10n 20u
meas tran idd_avg avg i(Vsupply) from=10u to=20u
let idd_ma = -idd_avg * 1000
echo "idd_ma = $&idd_ma"
.endc
.end

Ratlaf supply current at code 32, both paths, from a transient
.include $ROOT/cells/ratlaf.sp
.include $ROOT/benches/pins.sp
.param code=32
Vin vin_source 0 {vcm}
Rin vin_source vin 1k
Cload vout 0 0.2p
* quiet Q input and its load
Vinq vinq_source 0 {vcm}
Rinq vinq_source vinq 1k
Cloadq voutq 0 0.2p
Xlpf vin vinq vout voutq vcm iref d0 d1 d2 d3 d4 d5 vdd 0 ratlaf

* source stepping with KLU finds the operating point about twice as fast as gmin stepping
.options klu noopiter gminsteps=-1

.control
set num_threads=1
tran 10n 20u
meas tran idd_avg avg i(Vsupply) from=10u to=20u
* one path's share is half the macro's current, since the two paths are identical here
let idd_macro_ma = -idd_avg * 1000
let idd_ma = idd_macro_ma / 2
echo "idd_ma = $&idd_ma"
echo "idd_macro_ma = $&idd_macro_ma"
.endc
.end

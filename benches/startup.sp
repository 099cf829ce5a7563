Ratlaf power-up: both outputs from a rising supply at code 32
.include $ROOT/cells/ratlaf.sp
.param vcm=1.015

* The supply, VCM, IREF, the inputs and the code pins rise together from zero over 10 us, and the
* transient starts from all nodes at zero. The macro's DC equations also have a false solution with VOUT
* near 0 V, so the outputs are read 15 and 20 us after the ramp: near VCM, and no longer moving.
Vsupply vdd_source 0 pwl(0 0 10u {vdd})
Rsupply vdd_source vdd 0.5
Vcm vcm_source 0 pwl(0 0 10u {vcm})
Rcm vcm_source vcm 10k
Iref 0 iref pwl(0 0 10u 10u)
Rref iref 0 10Meg
Cref iref 0 0.1p
Vd5 d5_source 0 pwl(0 0 10u {vdd})
Rd5 d5_source d5 1k
Vd4 d4_source 0 0
Rd4 d4_source d4 1k
Vd3 d3_source 0 0
Rd3 d3_source d3 1k
Vd2 d2_source 0 0
Rd2 d2_source d2 1k
Vd1 d1_source 0 0
Rd1 d1_source d1 1k
Vd0 d0_source 0 0
Rd0 d0_source d0 1k

Vin vin_source 0 pwl(0 0 10u {vcm})
Rin vin_source vin 1k
Cload vout 0 0.2p
Vinq vinq_source 0 pwl(0 0 10u {vcm})
Rinq vinq_source vinq 1k
Cloadq voutq 0 0.2p
Xlpf vin vinq vout voutq vcm iref d0 d1 d2 d3 d4 d5 vdd 0 ratlaf

.options klu

.control
set num_threads=1
tran 20n 30u 0 20n uic
let err_i = abs(v(vout) - v(vcm)) * 1000
let err_q = abs(v(voutq) - v(vcm)) * 1000
let ref_i = abs(v(xlpf.refi) - v(vcm)) * 1000
let out_i = v(vout) * 1e6
let out_q = v(voutq) * 1e6
meas tran vouti_mv find err_i at=30u
meas tran voutq_mv find err_q at=30u
meas tran refi_mv find ref_i at=30u
meas tran vouti_25 find out_i at=25u
meas tran vouti_30 find out_i at=30u
meas tran voutq_25 find out_q at=25u
meas tran voutq_30 find out_q at=30u
let startup_mv = (vouti_mv + voutq_mv + abs(vouti_mv - voutq_mv)) / 2
let move_i = abs(vouti_30 - vouti_25)
let move_q = abs(voutq_30 - voutq_25)
let settle_uv = (move_i + move_q + abs(move_i - move_q)) / 2
echo "startup_mv = $&startup_mv"
echo "settle_uv = $&settle_uv"
.endc
.end

Ratlaf output offset at code 32
.include $ROOT/cells/ratlaf_ladder.sp
.include $ROOT/benches/pins.sp
.param code=32
Vin vin_source 0 {vcm}
Rin vin_source vin 1k
Cload vout 0 0.2p
* The I path alone on the shared DAC, whose Q outputs sink from VDD: the Q path bears on this figure only
* through the DAC, and forty samples of the whole macro would not fit CI's time.
Xdac iref d0 d1 d2 d3 d4 d5 ibi1 ibi2 ibi3 ibi4 idi1 idi2 idi3 idi4
+ vdd vdd vdd vdd vdd vdd vdd vdd ibufi vdd vdd 0 bias_dac
Xbufi vcm refi ibufi vdd 0 vcm_buf
Xi vin vout refi ibi1 ibi2 ibi3 ibi4 idi1 idi2 idi3 idi4 vdd 0 ratlaf_ladder

.control
set num_threads=1
op
let vos_mv = (v(vout) - v(vcm)) * 1000
echo "vos_mv = $&vos_mv"
.endc
.end

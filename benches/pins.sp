* Ratlaf pin drive, shared by the filter benches (VIN and the top are each bench's own)
.param vcm=1.015

* supply through its bond and wiring
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5

* chip reference, a gate input behind 10 kOhm
Vcm vcm_source 0 {vcm}
Rcm vcm_source vcm 10k

* bench reference current with its source's leakage and capacitance
Iref 0 iref 10u
Rref iref 0 10Meg
Cref iref 0 0.1p

* code pins, static CMOS levels of the parameter code through 1 kOhm
Vd0 d0_source 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vd1 d1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vd2 d2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vd3 d3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vd4 d4_source 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vd5 d5_source 0 {vdd*(floor(code/32)-2*floor(code/64))}
Rd0 d0_source d0 1k
Rd1 d1_source d1 1k
Rd2 d2_source d2 1k
Rd3 d3_source d3 1k
Rd4 d4_source d4 1k
Rd5 d5_source d5 1k


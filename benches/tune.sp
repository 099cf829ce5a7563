Ratlaf cutoff at every code
.include $ROOT/cells/ratlaf_ladder.sp
.include $ROOT/benches/pins.sp
.param code=0
Vin vin_source 0 DC {vcm} AC 1
Rin vin_source vin 1k
Cload vout 0 0.2p
* The I path alone on the shared DAC, whose Q outputs sink from VDD: the Q path bears on this figure only
* through the DAC, and 64 operating points of the whole macro would not fit CI's time.
Xdac iref d0 d1 d2 d3 d4 d5 ibi1 ibi2 ibi3 ibi4 idi1 idi2 idi3 idi4
+ vdd vdd vdd vdd vdd vdd vdd vdd ibufi vdd vdd 0 bias_dac
Xbufi vcm refi ibufi vdd 0 vcm_buf
Xi vin vout refi ibi1 ibi2 ibi3 ibi4 idi1 idi2 idi3 idi4 vdd 0 ratlaf_ladder

* source stepping with KLU finds the operating point about twice as fast as gmin stepping
.options klu noopiter gminsteps=-1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code = $code
  reset
  ac dec 200 100k 5meg
  let gain = vdb(vout) - vdb(vin)
  wrdata tune_$code gain
end
.endc
.end

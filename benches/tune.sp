Ratlaf cutoff at every code
.include $ROOT/cells/ratlaf_lpf.sp
.include $ROOT/benches/drive.sp
.param code=0
Vin vin_source 0 DC {vcm} AC 1
Rin vin_source vin 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let code = 0
while code < 64
  alterparam code = $&code
  reset
  ac dec 40 100k 10meg
  let gain = vdb(vout) - vdb(vin)
  wrdata tune_$&code.dat gain
  setplot const
  let code = code + 1
end
.endc
.end

Ratlaf X-follower loop of each DVCCCTA in the ladder, at codes 0 and 63
.include $ROOT/cells/ratlaf_lpf.sp
.include $ROOT/benches/drive.sp
.param code=0
Vin vin_source 0 DC {vcm} AC 1
Rin vin_source vin 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 63
  alterparam code = $code
  reset
  ac dec 50 1meg 2g
  wrdata xloop_$code v(vin) v(xlpf.vi1) v(xlpf.v2) v(xlpf.vi3) v(vout) v(xlpf.ref) v(xlpf.xi1.xf) v(xlpf.xi2.xf) v(xlpf.xi3.xf) v(xlpf.xi4.xf)
end
.endc
.end

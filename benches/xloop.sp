Ratlaf X-follower loop of one DVCCCTA in the ladder's bias, broken at its XF-side gate
.include $ROOT/cells/dvcccta.sp
.include $ROOT/benches/pins.sp
.param code=0
Vin vin_source 0 {vcm}
Rin vin_source vin 1k

* bias and reference, as in the top
* the Q path's outputs sink from VDD, its buffer's bias too
Xbuf vcm ref ibuf vdd 0 vcm_buf
Xdac iref d0 d1 d2 d3 d4 d5 ib1 ib2 ib3 ib4 id1 id2 id3 id4
+ vdd vdd vdd vdd vdd vdd vdd vdd ibuf vdd vdd 0 bias_dac
Cw_ref ref 0 50f

* cell under test in I1's place
* The inductor closes the loop at DC only, and the capacitor feeds the test signal to the gate.
Xi1 vin ref ref vi1 vi1 ref ib1 id1 vdd 0 xf fb dvcccta_core
Lbreak xf fb 1G
Cinject fb inject 1
Vinject inject 0 DC 0 AC 1
XC1 vi1 0 sky130_fd_pr__cap_mim_m3_1 w=53.5 l=53.5
Cw_vi1 vi1 0 20f

* the other three cells at rest, loading REF and the DAC
Xi2 ref ref ref v2 v2 ref ib2 id2 vdd 0 dvcccta
Xi3 ref ref ref vi3 vi3 ref ib3 id3 vdd 0 dvcccta
Xi4 ref ref ref vout vout ref ib4 id4 vdd 0 dvcccta
XC2 v2 0 sky130_fd_pr__cap_mim_m3_1 w=83.84 l=83.84
XC3 vi3 0 sky130_fd_pr__cap_mim_m3_1 w=83.84 l=83.84
XC4 vout 0 sky130_fd_pr__cap_mim_m3_1 w=52.56 l=52.56

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xf fb
foreach code 0 63
  alterparam code = $code
  reset
  ac dec 50 10k 3g
  wrdata xloop_$code v(xf) v(fb)
end
.endc
.end

Ratlaf X-follower loop of the drawn DVCCCTA alone, loaded as I1, broken at its XF-side gate
.include $ROOT/benches/cell/drive.sp

* Y1 from VCM through the mixer's 1 kOhm
Vy1 y1_source 0 {vcm}
Ry1 y1_source y1 1k

* cell under test as I1, Z and O on its capacitor
* The inductor closes the loop at DC only, and the capacitor feeds the test signal to the gate.
Xdut y1 ref ref z z ref ib id vdd 0 xf fb dvcccta_core
Lbreak xf fb 1G
Cinject fb inject 1
Vinject inject 0 DC 0 AC 1
XC1 z 0 sky130_fd_pr__cap_mim_m3_1 w=53.5 l=53.5
Cw_z z 0 20f

* next cell, for its Y1 gate on Z
Xnext z ref ref znext znext ref ib_next id_next vdd 0 xf_next xf_next dvcccta_core
XCnext znext 0 sky130_fd_pr__cap_mim_m3_1 w=83.84 l=83.84
Iib_next ib_next 0 {ibias}
Iid_next id_next 0 {ibias}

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

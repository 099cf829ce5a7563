Ratlaf excess phase of the DVCCCTA alone as a lossless integrator at 2 MHz
.include $ROOT/benches/cell/drive.sp

* Y1 from VCM through the mixer's 1 kOhm
Vy1 y1_source 0 DC {vcm} AC 1
Ry1 y1_source y1 1k

* lossless integrator on I2's capacitor, O open
* Z has no DC path of its own, so a large inductor holds it at VCM below 1 Hz.
Xdut y1 ref ref z o ref ib id vdd 0 xf xf dvcccta_core
XC2 z 0 sky130_fd_pr__cap_mim_m3_1 w=83.84 l=83.84
Cw_z z 0 20f
Lhold z z_rest 1G
Vhold z_rest 0 {vcm}

* next cell, for its Y1 gate on Z
Xnext z ref ref znext znext ref ib_next id_next vdd 0 xf_next xf_next dvcccta_core
XCnext znext 0 sky130_fd_pr__cap_mim_m3_1 w=83.84 l=83.84
Iib_next ib_next 0 {ibias}
Iid_next id_next 0 {ibias}

.control
set num_threads=1
save z y1 xf

* lag against the ideal -90 degrees, positive for lag, and the DVCC's own share from Y1 to XF
* Each analysis opens a new plot, so each lag is kept in a shell variable.
alterparam code = 0
reset
ac lin 1 2meg 2meg
let lag = -90 - 180 / pi * ph(v(z) / v(y1))
echo "lag_code0_deg = $&lag"
let dvcc = -180 / pi * ph(v(xf) / v(y1))
echo "dvcc_lag_code0_deg = $&dvcc"
set lag_0 = $&lag

alterparam code = 32
reset
ac lin 1 2meg 2meg
let lag = -90 - 180 / pi * ph(v(z) / v(y1))
echo "lag_code32_deg = $&lag"
let dvcc = -180 / pi * ph(v(xf) / v(y1))
echo "dvcc_lag_code32_deg = $&dvcc"
set dvcc_32 = $&dvcc
set lag_32 = $&lag

alterparam code = 63
reset
ac lin 1 2meg 2meg
let lag = -90 - 180 / pi * ph(v(z) / v(y1))
echo "lag_code63_deg = $&lag"
let dvcc = -180 / pi * ph(v(xf) / v(y1))
echo "dvcc_lag_code63_deg = $&dvcc"
set lag_63 = $&lag

let worst = $lag_0
let other = $lag_32
if other > worst
  let worst = other
end
let other = $lag_63
if other > worst
  let worst = other
end
echo "lag_deg = $&worst"

* the DVCC's own lag at mid code, held apart from the cell's
echo "dvcc_lag_deg = $dvcc_32"
.endc
.end

Ratlaf DVCC error of the DVCCCTA alone with 50 mV peak at 300 kHz at Y1
.include $ROOT/benches/cell/drive.sp
* the error is a few uV of harmonic on a volt of common mode
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

* Y1 from VCM plus the tone, through the mixer's 1 kOhm
Vy1 y1_source 0 DC {vcm} SIN({vcm} 0.05 300k)
Ry1 y1_source y1 1k

* cell as I1, Z and O on its capacitor, Y2 and X on REF
Xdut y1 ref ref z z ref ib id vdd 0 xf xf dvcccta_core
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
save xf ref y1
tran 2n 26.7u 0 2n
let error = (v(xf) - v(ref)) - (v(y1) - v(ref))
wrdata lin_dvcc error
.endc
.end

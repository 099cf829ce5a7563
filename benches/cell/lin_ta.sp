Ratlaf transconductor linearity of the DVCCCTA alone with 50 mV peak at 300 kHz at Z
.include $ROOT/benches/cell/drive.sp
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

* Z driven through a small resistance, O held at its rest voltage so its current is read
Vz z_source 0 DC {vcm} SIN({vcm} 0.05 300k)
Rz z_source z 10
Vo o 0 {vcm}

* DVCC inputs and X at rest on REF
Xdut ref ref ref z o ref ib id vdd 0 xf xf dvcccta_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vo#branch
tran 2n 26.7u 0 2n
let current = -i(vo)
wrdata lin_ta current
.endc
.end

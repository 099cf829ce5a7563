Reference buffer characterization: operating point, loop gain, output impedance, tones
.include build/headers/tt.spice
.include cells/vcm_buf.sp

Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Ibuf ibuf 0 10u
Vvcm vcm_src 0 1.015
Rvcm vcm_src vcm 10k
Xdut vcm ref ibuf vdd 0 vcm_buf

* X loads, their far ends carry a 300 kHz and an 8 MHz tone of 25 mV each
Vslow far slow 0 sin(0 25m 300k)
Vfast slow 0 dc 1.015 sin(1.015 25m 8meg)
XRx1 ref far 0 sky130_fd_pr__res_high_po w=0.35 l=9.08
XRx2 ref far 0 sky130_fd_pr__res_high_po w=0.35 l=9.08
XRx3 ref far 0 sky130_fd_pr__res_high_po w=0.35 l=9.08
XRx4 ref far 0 sky130_fd_pr__res_high_po w=0.35 l=9.08
Cref ref 0 2p

Ibreak ref xdut.inn dc 0 ac 1m
Iprobe 0 ref dc 0 ac 0

.control
set num_threads=1
op
let ref_err_mv = 1000*(v(ref) - v(vcm_src))
let idd_ua = -1e6*i(vsupply)
print ref_err_mv idd_ua
print v(xdut.tail) v(xdut.out1) v(xdut.mir) v(xdut.nbias) v(ibuf)
print @m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xdut.xmp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmp3.msky130_fd_pr__pfet_01v8_lvt[gm]
print @m.xdut.xmnt.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xmnt.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* loop gain, broken at the inverting gate
ac dec 40 1k 1g
let loop = -v(ref)/v(xdut.inn)
let loop_db = db(loop)
let loop_ph = 180 + 180/pi*cph(loop)
meas ac gain_db find loop_db at=1k
meas ac unity_hz when loop_db=0 fall=1
meas ac pm_deg find loop_ph at=unity_hz

* output impedance with the loop closed
alter ibreak acmag=0
alter iprobe acmag=1
ac dec 40 1k 100meg
let z_ohm = abs(v(ref))
meas ac z_1meg find z_ohm at=1meg
meas ac z_2meg find z_ohm at=2meg
meas ac z_8meg find z_ohm at=8meg
meas ac z_10meg find z_ohm at=10meg

* REF error with the tones
tran 2n 8u
let err = 1000*(v(ref) - v(vcm_src))
meas tran err_max max err from=1.33u to=8u
meas tran err_min min err from=1.33u to=8u
.endc
.end

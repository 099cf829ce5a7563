Ratlaf DVCCCTA core: harmonics of the X stage's current with 50 mV peak at 300 kHz
.include $ROOT/benches/cell/drive.sp
.options reltol=1e-4

* 50 mV peak across the X stage, split between the Y inputs
Vy1 y1 0 DC {vcm} SIN({vcm} 25m 300k)
Vy2 y2 0 DC {vcm} SIN({vcm} -25m 300k)

* X on REF, Z and O held at REF by ammeters
Vx ref x 0
Vz z ref 0
Vo o ref 0

Xdut y1 y2 x z o ref ib id vdd 0 xf xf dvcccta_core

.control
set num_threads=1
save vz#branch xf ref
* two periods to settle, four read by the post step
tran 5n 20u 0 5n
let xstage = v(xf) - v(ref)
set wr_singlescale
set wr_vecnames
wrdata lin_x i(vz) xstage
.endc
.end

Ratlaf bias DAC: output current at every code
.include $ROOT/benches/pins.sp
.param code=0

* the cells' bias inputs are PMOS diodes, about a VSG below VDD
Vib1 ib1 0 {vdd-0.65}
Vib2 ib2 0 {vdd-0.65}
Vib3 ib3 0 {vdd-0.65}
Vib4 ib4 0 {vdd-0.65}
Vid1 id1 0 {vdd-0.65}
Vid2 id2 0 {vdd-0.65}
Vid3 id3 0 {vdd-0.65}
Vid4 id4 0 {vdd-0.65}
Vbuf ibuf 0 {vdd-0.65}
* the Q path's outputs and buffer bias at the same level
Vq qpin 0 {vdd-0.65}
Xdac iref d0 d1 d2 d3 d4 d5 ib1 ib2 ib3 ib4 id1 id2 id3 id4
+ qpin qpin qpin qpin qpin qpin qpin qpin ibuf qpin vdd 0 bias_dac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code = $code
  reset
  op
  let ib = -i(vib1)
  let id = -i(vid4)
  wrdata dac_$code ib id
end
.endc
.end

Ratlaf bias DAC: noise of its cell currents, as a share of the current, for the filter model
* The model bench puts the corner's models and cells first and sets the code.
.include $ROOT/benches/pins.sp
.param code=32

* the DAC, its outputs held near the cells' diode-connected PMOS inputs by ammeters
* the Q path's outputs and buffer bias sit on the same pin without ammeters
Xdac iref d0 d1 d2 d3 d4 d5 ib1 ib2 ib3 ib4 id1 id2 id3 id4
+ ib_pin ib_pin ib_pin ib_pin ib_pin ib_pin ib_pin ib_pin ibuf ib_pin vdd 0 bias_dac
Vib1 ib_pin ib1 0
Vib2 ib_pin ib2 0
Vib3 ib_pin ib3 0
Vib4 ib_pin ib4 0
Vid1 ib_pin id1 0
Vid2 ib_pin id2 0
Vid3 ib_pin id3 0
Vid4 ib_pin id4 0
Vbuf ib_pin ibuf 0
Vpin ib_pin 0 DC {vdd - 0.6} AC 0

* 1 V/A transresistances: IB1 alone, and IB1 less IB2 for the part that the outputs do not share
Hib1 nib1 0 Vib1 1
Hdiff ndiff 0 poly(2) Vib1 Vib2 0 1 -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let ib1_ua = i(vib1)*1e6
echo "ib1_ua = $&ib1_ua"
set ib1 = $&ib1_ua
noise v(nib1) vpin dec 10 1k 10meg
setplot previous
let share = onoise_spectrum/($ib1*1e-6)
wrdata dac_noise share
noise v(ndiff) vpin dec 10 1k 10meg
setplot previous
let share = onoise_spectrum/($ib1*1e-6)
wrdata dac_noise_apart share
.endc
.end

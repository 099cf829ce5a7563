Ratlaf reference buffer: output impedance and noise at REF, for the filter model
* The model bench puts the corner's models and cells first and sets ibuf to the DAC's IBUF current.
.param vcm=1.015
.param ibuf=10u

* supply through its bond and wiring
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5

* bias from the DAC, VCM from the chip reference through 10 kOhm
Ibuf ibuf 0 {ibuf}
Vvcm vcm_src 0 DC {vcm} AC 0
Rvcm vcm_src vcm 10k

Xbuf vcm ref ibuf vdd 0 vcm_buf

* 1 A of AC test current into REF reads the impedance in ohms
Iprobe 0 ref DC 0 AC 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 1k 1k
let r_low = real(v(ref))
echo "ref_r_1k_ohm = $&r_low"
* REF as R + sL, read at 2 MHz
ac lin 1 2meg 2meg
let r_ohm = real(v(ref))
let l_nh = imag(v(ref))/(2*pi*2e6)*1e9
echo "ref_r_ohm = $&r_ohm"
echo "ref_l_nh = $&l_nh"
let z2 = abs(v(ref))
echo "ref_z_2meg_ohm = $&z2"
ac lin 1 10meg 10meg
let z10 = abs(v(ref))
echo "ref_z_10meg_ohm = $&z10"
* open-circuit noise at REF, the VCM resistor's included
alter iprobe acmag = 0
noise v(ref) vvcm dec 10 1k 10meg
setplot previous
let vn_ref = onoise_spectrum
wrdata ref_noise vn_ref
.endc
.end

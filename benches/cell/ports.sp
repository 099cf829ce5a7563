Ratlaf DVCCCTA core: admittances and rest currents of the Y, Z and O ports, for the filter model
.include $ROOT/benches/cell/drive.sp

* Y inputs from ideal sources, so their currents are the gates' own
Vy1 y1 0 DC {vcm} AC 0
Vy2 y2 0 DC {vcm} AC 0

* cell as in a lossy integrator's terminals: X on REF, Z and O each held at REF by a source
Vx ref x 0
Vz z ref DC 0 AC 0
Vo o ref DC 0 AC 0
Xdut y1 y2 x z o ref ib id vdd 0 xf xf dvcccta_core

* the same cell as in a lossless integrator: O on VDD, Z held at REF, its own bias
Vzl zl ref DC 0 AC 0
Xless ref ref ref zl vdd ref ib_less id_less vdd 0 xf_less xf_less dvcccta_core
Iib_less ib_less 0 {ibias}
Iid_less id_less 0 {idbias}

.control
set num_threads=1
set codes = ( 0 32 63 )
set wr_singlescale
set wr_vecnames
let w2 = 2*pi*2e6
foreach code $codes
  alterparam code = $code
  reset

  * rest currents leaving Z and O, with every port on REF
  op
  let iz_na = i(vz)*1e9
  let io_na = i(vo)*1e9
  echo "iz_rest_na_$code = $&iz_na"
  echo "io_rest_na_$code = $&io_na"

  * Z and O currents per unit share of both bias currents, for the DAC's noise
  alterparam bias_ac = 1
  reset
  ac lin 1 1k 1k
  let iz_bias_na = real(i(vz))*1e9
  let io_bias_na = real(i(vo))*1e9
  echo "iz_bias_na_$code = $&iz_bias_na"
  echo "io_bias_na_$code = $&io_bias_na"
  * and over frequency, where the fold's two paths to Z part in phase
  ac dec 10 1k 10meg
  wrdata bias_$code i(vz) i(vo)
  let iz_bias_2meg_na = abs(i(vz)[33])*1e9
  echo "iz_bias_2meg_na_$code = $&iz_bias_2meg_na"
  alterparam bias_ac = 0
  reset

  * Z driven, O on REF: conductance at 1 kHz, capacitance at 2 MHz (currents into the port)
  alter vz acmag = 1
  alter vzl acmag = 1
  ac lin 1 1k 1k
  let gz_us = -real(i(vz))*1e6
  let gzl_us = -real(i(vzl))*1e6
  echo "gz_us_$code = $&gz_us"
  echo "gz_lossless_us_$code = $&gzl_us"
  ac lin 1 2meg 2meg
  let gz2_us = -real(i(vz))*1e6
  let cz_ff = -imag(i(vz))/w2*1e15
  let gzl2_us = -real(i(vzl))*1e6
  let czl_ff = -imag(i(vzl))/w2*1e15
  echo "gz_2meg_us_$code = $&gz2_us"
  echo "cz_ff_$code = $&cz_ff"
  echo "gz_lossless_2meg_us_$code = $&gzl2_us"
  echo "cz_lossless_ff_$code = $&czl_ff"
  alter vz acmag = 0
  alter vzl acmag = 0

  * O driven, Z on REF
  alter vo acmag = 1
  ac lin 1 1k 1k
  let go_us = -real(i(vo))*1e6
  echo "go_us_$code = $&go_us"
  ac lin 1 2meg 2meg
  let co_ff = -imag(i(vo))/w2*1e15
  echo "co_ff_$code = $&co_ff"
  alter vo acmag = 0

  * the three port admittances over frequency, for the model
  alter vz acmag = 1
  alter vzl acmag = 1
  ac dec 10 1k 10meg
  wrdata yz_$code i(vz) i(vzl)
  alter vz acmag = 0
  alter vzl acmag = 0
  alter vo acmag = 1
  ac dec 10 1k 10meg
  wrdata yo_$code i(vo)
  alter vo acmag = 0

  * Y1 and Y2 driven in turn at 2 MHz, X, Z and O on REF
  alter vy1 acmag = 1
  ac lin 1 2meg 2meg
  let cy1_ff = -imag(i(vy1))/w2*1e15
  echo "cy1_ff_$code = $&cy1_ff"
  alter vy1 acmag = 0
  alter vy2 acmag = 1
  ac lin 1 2meg 2meg
  let cy2_ff = -imag(i(vy2))/w2*1e15
  echo "cy2_ff_$code = $&cy2_ff"
  alter vy2 acmag = 0
end
.endc
.end

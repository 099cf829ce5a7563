Ratlaf DVCCCTA core: Rx, alpha, beta, gm and gm Rx at codes 0, 32 and 63
.include $ROOT/benches/cell/drive.sp

* Y inputs, differential
Vy1 y1 0 DC {vcm} AC 0.5
Vy2 y2 0 DC {vcm} AC -0.5

* X on REF through an ammeter, opened for beta
Rxs ref xs 1m
Vx xs x 0

* Z and O held at REF by ammeters, Z driven for gm
Vz z ref DC 0 AC 0
Vo o ref 0

Xdut y1 y2 x z o ref ib id vdd 0 xf xf dvcccta_core

.control
set num_threads=1
set worst = 0
set codes = ( 0 32 63 )
foreach code $codes
  alterparam code = $code
  reset

  * Rx and alpha with X on REF
  ac lin 1 1k 1k
  let ix = real(i(vx))
  let vd = real(v(y1) - v(y2))
  let alpha = -real(i(vz))/ix
  let g_low = abs(i(vz)/(v(y1) - v(y2)))
  set g_low = $&g_low
  set ix = $&ix
  set vd = $&vd
  set alpha = $&alpha

  * lag of i(Z) at 2 MHz, behind the X stage's own voltage and behind Y1 - Y2
  ac lin 1 2meg 2meg
  let lag = -180/pi*cph(i(vz)/(v(xf) - v(x)))
  let cell_lag = -180/pi*cph(i(vz)/(v(y1) - v(y2)))
  * fall of |i(Z)/(Y1 - Y2)| from 1 kHz to 2 MHz
  let droop = 100*(1 - abs(i(vz)/(v(y1) - v(y2)))/$g_low)
  set droop = $&droop
  set lag = $&lag
  set cell_lag = $&cell_lag

  * beta with X open
  alter rxs = 1e12
  ac lin 1 1k 1k
  let beta = real((v(x) - v(ref))/(v(y1) - v(y2)))
  set beta = $&beta
  alter rxs = 1m

  * gm from Z to O with the Y inputs quiet
  alter vy1 acmag = 0
  alter vy2 acmag = 0
  alter vz acmag = 1
  ac lin 1 1k 1k
  let gm_us = -real(i(vo)/(v(z) - v(ref)))*1e6
  set gm_us = $&gm_us
  * lag of i(O) behind v(Z) at 2 MHz
  ac lin 1 2meg 2meg
  let gm_lag = -180/pi*cph(-i(vo)/(v(z) - v(ref)))
  set gm_lag = $&gm_lag
  alter vz acmag = 0
  alter vy1 acmag = 0.5
  alter vy2 acmag = -0.5
  let gm_us = $gm_us

  let rx_kohm = -$beta*$vd/$ix/1k
  let gm_rx = gm_us*rx_kohm*1e-3
  let deviation = abs(gm_rx - 1)
  if deviation > $worst
    set worst = $&deviation
  end
  echo "rx_kohm_$code = $&rx_kohm"
  echo "alpha_$code = $alpha"
  echo "beta_$code = $beta"
  echo "gm_us_$code = $&gm_us"
  echo "gm_rx_$code = $&gm_rx"
  echo "x_lag_deg_$code = $lag"
  echo "cell_lag_deg_$code = $cell_lag"
  echo "gm_lag_deg_$code = $gm_lag"
  echo "cell_droop_pct_$code = $droop"
end
let gm_rx_dev_pct = 100*$worst
echo "gm_rx_dev_pct = $&gm_rx_dev_pct"
.endc
.end

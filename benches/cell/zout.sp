Ratlaf DVCCCTA core: Z output resistance and its ratio to Rx
.include $ROOT/benches/cell/drive.sp

* Y inputs at REF, X on REF through an ammeter
Vy1 y1 0 DC {vcm} AC 0
Vy2 y2 0 DC {vcm} AC 0
Vx ref x 0

* Z driven from REF, O held at REF
Vz z ref DC 0 AC 1
Vo o ref 0

Xdut y1 y2 x z o ref ib id vdd 0 xf xf dvcccta_core

.control
set num_threads=1
set worst = 1e6
set codes = ( 0 32 63 )
foreach code $codes
  alterparam code = $code
  reset

  * Rx from a differential Y drive
  alter vz acmag = 0
  alter vy1 acmag = 0.5
  alter vy2 acmag = -0.5
  ac lin 1 1k 1k
  let rx_kohm = -real((v(xf) - v(ref))/i(vx))/1k
  set rx = $&rx_kohm

  * Z driven alone
  alter vz acmag = 1
  alter vy1 acmag = 0
  alter vy2 acmag = 0
  ac lin 1 1k 1k
  let zout_kohm = -real((v(z) - v(ref))/i(vz))/1k
  let ratio = zout_kohm/$rx
  if ratio < $worst
    set worst = $&ratio
  end
  echo "zout_kohm_$code = $&zout_kohm"
  echo "zout_rx_$code = $&ratio"
end
echo "zout_rx = $worst"
.endc
.end

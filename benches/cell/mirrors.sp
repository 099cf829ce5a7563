Ratlaf DVCCCTA core: poles of the two Z mirrors, the fold mirror at ncg and the bottom mirror at pdrain
.include $ROOT/benches/cell/drive.sp

* cell at rest as in a lossy integrator's terminals, every port on REF
Vy1 y1 0 {vcm}
Vy2 y2 0 {vcm}
Vx ref x 0
Vz z ref 0
Vo o ref 0
Xdut y1 y2 x z o ref ib id vdd 0 xf xf dvcccta_core

* A unit AC current into each mirror's diode node reads that node's impedance, 1/(gm + sC), whose
* -3 dB frequency is the mirror's pole. The sources reach the inner nets by their flattened names.
Ifold 0 xdut.ncg DC 0 AC 0
Ibottom 0 xdut.pdrain DC 0 AC 0

.control
set num_threads=1
save xdut.ncg xdut.pdrain
set worst = 1
foreach code 0 32 63
  alterparam code = $code
  reset

  alter ifold acmag = 1
  ac dec 50 1meg 3g
  meas ac fold_$code when vdb(xdut.ncg)=vdb(xdut.ncg)[0]-3.0103 fall=1
  let fold_mhz = fold_$code/1e6
  set fold = $&fold_mhz
  alter ifold acmag = 0

  alter ibottom acmag = 1
  ac dec 50 1meg 3g
  meas ac bottom_$code when vdb(xdut.pdrain)=vdb(xdut.pdrain)[0]-3.0103 fall=1
  let bottom_mhz = bottom_$code/1e6
  set bottom = $&bottom_mhz
  alter ibottom acmag = 0

  * the two halves' poles as the larger over the smaller
  let ratio = $fold/$bottom
  if ratio < 1
    let ratio = 1/ratio
  end
  echo "fold_pole_mhz_$code = $fold"
  echo "bottom_pole_mhz_$code = $bottom"
  echo "pole_ratio_$code = $&ratio"
  let larger = $&ratio
  if larger > $worst
    set worst = $&ratio
  end
  let lower = $fold
  if $bottom < $fold
    let lower = $bottom
  end
  echo "lowest_pole_mhz_$code = $&lower"
end
echo "pole_ratio = $worst"
.endc
.end

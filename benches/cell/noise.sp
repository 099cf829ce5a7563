Ratlaf DVCCCTA core: output noise current densities of a lossless and a lossy cell, for the filter model
.include $ROOT/benches/cell/drive.sp

* Y inputs and X on REF; each noise current is read as the current of the source that holds its port at REF
Vy1 y1 0 DC {vcm} AC 0

* lossless: O on VDD, noise into Z
Vz z ref 0
Xless y1 ref ref z vdd ref ib id vdd 0 xf xf dvcccta_core
Hz nz 0 Vz 1

* lossy: O tied to Z, noise into the joined port
Vzo zo ref 0
Xlossy ref ref ref zo zo ref ib_lossy id_lossy vdd 0 xf_lossy xf_lossy dvcccta_core
Iib_lossy ib_lossy 0 {ibias}
Iid_lossy id_lossy 0 {idbias}
Hzo nzo 0 Vzo 1

.control
set num_threads=1
set codes = ( 0 32 63 )
set wr_singlescale
set wr_vecnames
foreach code $codes
  alterparam code = $code
  reset
  * 1 V/A transresistances, so each density reads in A/sqrt(Hz)
  noise v(nz) vy1 dec 10 1k 10meg
  * noise opens a spectrum plot and then a totals plot; the spectrum is the one before
  setplot previous
  let in_z = onoise_spectrum
  wrdata noise_z_$code in_z
  let pa_1k = in_z[0]*1e12
  let pa_1meg = in_z[30]*1e12
  echo "in_z_1k_pa_$code = $&pa_1k"
  echo "in_z_1meg_pa_$code = $&pa_1meg"
  noise v(nzo) vy1 dec 10 1k 10meg
  setplot previous
  let in_zo = onoise_spectrum
  wrdata noise_zo_$code in_zo
  let pa_1k = in_zo[0]*1e12
  let pa_1meg = in_zo[30]*1e12
  echo "in_lossy_1k_pa_$code = $&pa_1k"
  echo "in_lossy_1meg_pa_$code = $&pa_1meg"
end
.endc
.end

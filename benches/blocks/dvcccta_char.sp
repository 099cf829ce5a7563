* DVCCCTA cell characterization
* Run from the repository root: ngspice -b benches/blocks/dvcccta_char.sp

.include build/headers/tt.spice
.include cells/dvcccta.sp

* Both bias pins see the same code-scaled current.
.param ib=5u vcm=0.95 cint=14.7p

Vdd vdd 0 {vdd}
Vref ref 0 {vcm}

* port relations at 1 kHz
Va1 ya1 0 dc {vcm} ac 0.5
Va2 ya2 0 dc {vcm} ac -0.5
Vxa ra xa 0
Rxa ra ref 2
Vza za 0 {vcm}
Voa oa 0 {vcm}
Iiba iba 0 {ib}
Iida ida 0 {ib}
Vdda vdda 0 {vdd}
Xa ya1 ya2 xa za oa ref iba ida vdda 0 dvcccta

* Z drive for gm and Z output resistance
Vxb rb xb 0
Rxb rb ref 2
Vzb zb 0 dc {vcm} ac 1
Vob ob 0 {vcm}
Iibb ibb 0 {ib}
Iidb idb 0 {ib}
Xb ref ref xb zb ob ref ibb idb vdd 0 dvcccta

* integrator on the ladder's lossless capacitor, O open, two Y gates of neighbours on Z
Vc1 yc1 0 dc {vcm} ac 0.5
Vc2 yc2 0 dc {vcm} ac -0.5
Rxc xc ref 2
Cint zc 0 {cint}
Lzc zc zdc 1G
Vzdc zdc 0 {vcm}
Iibc ibc 0 {ib}
Iidc idc 0 {ib}
Xc yc1 yc2 xc zc oc ref ibc idc vdd 0 dvcccta
Rxn1 xn1 ref 2
Rxn2 xn2 ref 2
Iibn1 ibn1 0 {ib}
Iidn1 idn1 0 {ib}
Iibn2 ibn2 0 {ib}
Iidn2 idn2 0 {ib}
Xn1 zc ref xn1 zn1 ref ref ibn1 idn1 vdd 0 dvcccta
Xn2 ref zc xn2 zn2 ref ref ibn2 idn2 vdd 0 dvcccta
Czn1 zn1 0 {cint}
Lzn1 zn1 zdc 1G
Czn2 zn2 0 {cint}
Lzn2 zn2 zdc 1G

* X-follower loop broken at the gate of the XF-side input
Rxl xl ref 2
Cl zl 0 {cint}
Lzl zl zdc 1G
Lbreak xfl fbl 1G
Cinject fbl inject 1
Vinject inject 0 dc 0 ac 1
Iibl ibl 0 {ib}
Iidl idl 0 {ib}
Xl ref ref xl zl ol ref ibl idl vdd 0 xfl fbl dvcccta_core

* linearity, 300 kHz at 50 mV peak differential
Vt1 yt1 0 dc {vcm} sin({vcm} 25m 300k)
Vt2 yt2 0 dc {vcm} sin({vcm} -25m 300k)
Rxt xt ref 2
Vzt zt 0 {vcm}
Iibt ibt 0 {ib}
Iidt idt 0 {ib}
Xt yt1 yt2 xt zt zt ref ibt idt vdd 0 dvcccta

* headroom: one cell sweeps Y1, one Y2, one Z over 0.95 V +- 80 mV
Vsweep sweep 0 {vcm}
Rxh1 xh1 ref 2
Rxh2 xh2 ref 2
Rxh3 xh3 ref 2
Vzh zh 0 {vcm}
Iibh1 ibh1 0 {ib}
Iidh1 idh1 0 {ib}
Iibh2 ibh2 0 {ib}
Iidh2 idh2 0 {ib}
Iibh3 ibh3 0 {ib}
Iidh3 idh3 0 {ib}
Xh1 sweep ref xh1 zh zh ref ibh1 idh1 vdd 0 dvcccta
Xh2 ref sweep xh2 zh zh ref ibh2 idh2 vdd 0 dvcccta
Xh3 ref ref xh3 sweep sweep ref ibh3 idh3 vdd 0 dvcccta

.control
set num_threads=1

* supply of one cell, pin currents included
op
let idd_cell_ua = -i(vdda)*1e6
print idd_cell_ua v(iba) v(ida) v(xa.xf)

* port relations
ac lin 1 1k 1k
let ix = real(i(vxa))
let vd = real(v(ya1) - v(ya2))
let rx_kohm = real(v(xa) - v(ref) - vd)/ix/1k
let alpha = -real(i(vza))/ix
let gm_us = -real(i(vob))*1e6
let gm_rx = gm_us*rx_kohm*1e-3
let rout_z_kohm = 1/abs(real(i(vzb)))/1k
let rout_over_rx = rout_z_kohm/rx_kohm
print rx_kohm alpha gm_us gm_rx rout_z_kohm rout_over_rx

* excess phase at 2 MHz
ac lin 1 2meg 2meg
let integ = v(zc)/(v(yc1) - v(yc2))
let excess_phase_deg = 180/pi*cph(integ) + 90
print excess_phase_deg

* loop margin at both ends of the code range
foreach bias 2u 8u
  alterparam ib=$bias
  reset
  ac dec 40 1k 10g
  let loop = -v(xfl)/v(fbl)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac unity_hz when loop_db=0 fall=1
  meas ac unity_phase find loop_phase at=unity_hz
  let xloop_pm_deg = 180 + unity_phase
  let xloop_unity_mhz = unity_hz/1e6
  echo bias $bias
  print xloop_pm_deg xloop_unity_mhz
end
alterparam ib=5u
reset

* linearity of the X current over 50 mV
tran 10n 20u 0 10n
linearize i(vzt)
let t0 = 20u - 3/300k
let keep = time ge t0
let iz = i(vzt)
let w = 2*pi*300k
let s1 = mean(keep*iz*sin(w*time))/mean(keep)
let c1 = mean(keep*iz*cos(w*time))/mean(keep)
let s2 = mean(keep*iz*sin(2*w*time))/mean(keep)
let c2 = mean(keep*iz*cos(2*w*time))/mean(keep)
let s3 = mean(keep*iz*sin(3*w*time))/mean(keep)
let c3 = mean(keep*iz*cos(3*w*time))/mean(keep)
let thd_db = 10*log10((s2^2 + c2^2 + s3^2 + c3^2)/(s1^2 + c1^2))
let iz_peak_ua = 2*sqrt(s1^2 + c1^2)*1e6
print thd_db iz_peak_ua

* headroom at the top of the code range
alterparam ib=8u
reset
save @m.xh1.xcore.xmp_ib1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh1.xcore.xmp_ib1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh1.xcore.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh1.xcore.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh1.xcore.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmp_diode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh1.xcore.xmp_diode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmp_follow.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh1.xcore.xmp_follow.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmp_top1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh1.xcore.xmp_top1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmp_top2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh1.xcore.xmp_top2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmn_ib1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh1.xcore.xmn_ib1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh1.xcore.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmn_tailb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh1.xcore.xmn_tailb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh1.xcore.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xm_y1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh1.xcore.xm_y1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh1.xcore.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xm_y2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh1.xcore.xm_y2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xm_ref.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh1.xcore.xm_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmn_bot1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh1.xcore.xmn_bot1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmn_bot2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh1.xcore.xmn_bot2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmn_shift.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh1.xcore.xmn_shift.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh1.xcore.xmn_diode.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xh1.xcore.xmn_diode.msky130_fd_pr__nfet_03v3_nvt[vdsat]
save @m.xh1.xcore.xmn_follow.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xh1.xcore.xmn_follow.msky130_fd_pr__nfet_03v3_nvt[vdsat]
save @m.xh1.xcore.xmn_shiftf.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xh1.xcore.xmn_shiftf.msky130_fd_pr__nfet_03v3_nvt[vdsat]
save @m.xh2.xcore.xmp_ib1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh2.xcore.xmp_ib1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh2.xcore.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh2.xcore.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh2.xcore.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmp_diode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh2.xcore.xmp_diode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmp_follow.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh2.xcore.xmp_follow.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmp_top1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh2.xcore.xmp_top1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmp_top2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh2.xcore.xmp_top2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmn_ib1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh2.xcore.xmn_ib1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh2.xcore.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmn_tailb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh2.xcore.xmn_tailb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh2.xcore.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xm_y1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh2.xcore.xm_y1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh2.xcore.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xm_y2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh2.xcore.xm_y2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xm_ref.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh2.xcore.xm_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmn_bot1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh2.xcore.xmn_bot1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmn_bot2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh2.xcore.xmn_bot2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmn_shift.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh2.xcore.xmn_shift.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh2.xcore.xmn_diode.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xh2.xcore.xmn_diode.msky130_fd_pr__nfet_03v3_nvt[vdsat]
save @m.xh2.xcore.xmn_follow.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xh2.xcore.xmn_follow.msky130_fd_pr__nfet_03v3_nvt[vdsat]
save @m.xh2.xcore.xmn_shiftf.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xh2.xcore.xmn_shiftf.msky130_fd_pr__nfet_03v3_nvt[vdsat]
save @m.xh3.xcore.xmp_ib1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh3.xcore.xmp_ib1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh3.xcore.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh3.xcore.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh3.xcore.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmp_diode.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh3.xcore.xmp_diode.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmp_follow.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh3.xcore.xmp_follow.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmp_top1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh3.xcore.xmp_top1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmp_top2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xh3.xcore.xmp_top2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmn_ib1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh3.xcore.xmn_ib1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh3.xcore.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmn_tailb.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh3.xcore.xmn_tailb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh3.xcore.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xm_y1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh3.xcore.xm_y1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh3.xcore.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xm_y2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh3.xcore.xm_y2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xm_ref.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh3.xcore.xm_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmn_bot1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh3.xcore.xmn_bot1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmn_bot2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh3.xcore.xmn_bot2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmn_shift.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xh3.xcore.xmn_shift.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xh3.xcore.xmn_diode.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xh3.xcore.xmn_diode.msky130_fd_pr__nfet_03v3_nvt[vdsat]
save @m.xh3.xcore.xmn_follow.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xh3.xcore.xmn_follow.msky130_fd_pr__nfet_03v3_nvt[vdsat]
save @m.xh3.xcore.xmn_shiftf.msky130_fd_pr__nfet_03v3_nvt[vds] @m.xh3.xcore.xmn_shiftf.msky130_fd_pr__nfet_03v3_nvt[vdsat]
dc vsweep 0.87 1.03 0.01
let worst = 1
set worst_device = none
let margin = vecmin(abs(@m.xh1.xcore.xmp_ib1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmp_ib1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmp_ib1
end
let margin = vecmin(abs(@m.xh1.xcore.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmp_load1
end
let margin = vecmin(abs(@m.xh1.xcore.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmp_load2
end
let margin = vecmin(abs(@m.xh1.xcore.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmp_out
end
let margin = vecmin(abs(@m.xh1.xcore.xmp_diode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmp_diode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmp_diode
end
let margin = vecmin(abs(@m.xh1.xcore.xmp_follow.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmp_follow.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmp_follow
end
let margin = vecmin(abs(@m.xh1.xcore.xmp_top1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmp_top1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmp_top1
end
let margin = vecmin(abs(@m.xh1.xcore.xmp_top2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmp_top2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmp_top2
end
let margin = vecmin(abs(@m.xh1.xcore.xmn_ib1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmn_ib1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmn_ib1
end
let margin = vecmin(abs(@m.xh1.xcore.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmn_taila
end
let margin = vecmin(abs(@m.xh1.xcore.xmn_tailb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmn_tailb.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmn_tailb
end
let margin = vecmin(abs(@m.xh1.xcore.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmn_sink
end
let margin = vecmin(abs(@m.xh1.xcore.xm_y1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xm_y1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xm_y1
end
let margin = vecmin(abs(@m.xh1.xcore.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xm_xf
end
let margin = vecmin(abs(@m.xh1.xcore.xm_y2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xm_y2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xm_y2
end
let margin = vecmin(abs(@m.xh1.xcore.xm_ref.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xm_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xm_ref
end
let margin = vecmin(abs(@m.xh1.xcore.xmn_bot1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmn_bot1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmn_bot1
end
let margin = vecmin(abs(@m.xh1.xcore.xmn_bot2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmn_bot2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmn_bot2
end
let margin = vecmin(abs(@m.xh1.xcore.xmn_shift.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh1.xcore.xmn_shift.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmn_shift
end
let margin = vecmin(abs(@m.xh1.xcore.xmn_diode.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xh1.xcore.xmn_diode.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmn_diode
end
let margin = vecmin(abs(@m.xh1.xcore.xmn_follow.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xh1.xcore.xmn_follow.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmn_follow
end
let margin = vecmin(abs(@m.xh1.xcore.xmn_shiftf.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xh1.xcore.xmn_shiftf.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh1.xmn_shiftf
end
let margin = vecmin(abs(@m.xh2.xcore.xmp_ib1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmp_ib1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmp_ib1
end
let margin = vecmin(abs(@m.xh2.xcore.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmp_load1
end
let margin = vecmin(abs(@m.xh2.xcore.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmp_load2
end
let margin = vecmin(abs(@m.xh2.xcore.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmp_out
end
let margin = vecmin(abs(@m.xh2.xcore.xmp_diode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmp_diode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmp_diode
end
let margin = vecmin(abs(@m.xh2.xcore.xmp_follow.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmp_follow.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmp_follow
end
let margin = vecmin(abs(@m.xh2.xcore.xmp_top1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmp_top1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmp_top1
end
let margin = vecmin(abs(@m.xh2.xcore.xmp_top2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmp_top2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmp_top2
end
let margin = vecmin(abs(@m.xh2.xcore.xmn_ib1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmn_ib1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmn_ib1
end
let margin = vecmin(abs(@m.xh2.xcore.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmn_taila
end
let margin = vecmin(abs(@m.xh2.xcore.xmn_tailb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmn_tailb.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmn_tailb
end
let margin = vecmin(abs(@m.xh2.xcore.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmn_sink
end
let margin = vecmin(abs(@m.xh2.xcore.xm_y1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xm_y1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xm_y1
end
let margin = vecmin(abs(@m.xh2.xcore.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xm_xf
end
let margin = vecmin(abs(@m.xh2.xcore.xm_y2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xm_y2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xm_y2
end
let margin = vecmin(abs(@m.xh2.xcore.xm_ref.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xm_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xm_ref
end
let margin = vecmin(abs(@m.xh2.xcore.xmn_bot1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmn_bot1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmn_bot1
end
let margin = vecmin(abs(@m.xh2.xcore.xmn_bot2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmn_bot2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmn_bot2
end
let margin = vecmin(abs(@m.xh2.xcore.xmn_shift.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh2.xcore.xmn_shift.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmn_shift
end
let margin = vecmin(abs(@m.xh2.xcore.xmn_diode.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xh2.xcore.xmn_diode.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmn_diode
end
let margin = vecmin(abs(@m.xh2.xcore.xmn_follow.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xh2.xcore.xmn_follow.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmn_follow
end
let margin = vecmin(abs(@m.xh2.xcore.xmn_shiftf.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xh2.xcore.xmn_shiftf.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh2.xmn_shiftf
end
let margin = vecmin(abs(@m.xh3.xcore.xmp_ib1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmp_ib1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmp_ib1
end
let margin = vecmin(abs(@m.xh3.xcore.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmp_load1
end
let margin = vecmin(abs(@m.xh3.xcore.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmp_load2
end
let margin = vecmin(abs(@m.xh3.xcore.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmp_out
end
let margin = vecmin(abs(@m.xh3.xcore.xmp_diode.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmp_diode.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmp_diode
end
let margin = vecmin(abs(@m.xh3.xcore.xmp_follow.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmp_follow.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmp_follow
end
let margin = vecmin(abs(@m.xh3.xcore.xmp_top1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmp_top1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmp_top1
end
let margin = vecmin(abs(@m.xh3.xcore.xmp_top2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmp_top2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmp_top2
end
let margin = vecmin(abs(@m.xh3.xcore.xmn_ib1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmn_ib1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmn_ib1
end
let margin = vecmin(abs(@m.xh3.xcore.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmn_taila
end
let margin = vecmin(abs(@m.xh3.xcore.xmn_tailb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmn_tailb.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmn_tailb
end
let margin = vecmin(abs(@m.xh3.xcore.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmn_sink
end
let margin = vecmin(abs(@m.xh3.xcore.xm_y1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xm_y1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xm_y1
end
let margin = vecmin(abs(@m.xh3.xcore.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xm_xf
end
let margin = vecmin(abs(@m.xh3.xcore.xm_y2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xm_y2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xm_y2
end
let margin = vecmin(abs(@m.xh3.xcore.xm_ref.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xm_ref.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xm_ref
end
let margin = vecmin(abs(@m.xh3.xcore.xmn_bot1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmn_bot1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmn_bot1
end
let margin = vecmin(abs(@m.xh3.xcore.xmn_bot2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmn_bot2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmn_bot2
end
let margin = vecmin(abs(@m.xh3.xcore.xmn_shift.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xh3.xcore.xmn_shift.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmn_shift
end
let margin = vecmin(abs(@m.xh3.xcore.xmn_diode.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xh3.xcore.xmn_diode.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmn_diode
end
let margin = vecmin(abs(@m.xh3.xcore.xmn_follow.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xh3.xcore.xmn_follow.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmn_follow
end
let margin = vecmin(abs(@m.xh3.xcore.xmn_shiftf.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xh3.xcore.xmn_shiftf.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
if margin < worst
  let worst = margin
  set worst_device = xh3.xmn_shiftf
end
let headroom_margin_v = worst
print headroom_margin_v
echo worst device $worst_device
.endc
.end

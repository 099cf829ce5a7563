* run at ss, 1.62 V, -20 C, res high, cap high
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.option seed=1 
.temp -20
.param vdd=1.62
.include /work/h_dvcc2/build/scratch/B3.sp
.param vcm=1.015
.param kdac=22
.param code=32
.param ibias={5u*(kdac+code)/(kdac+32)}
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5
Vref ref_source 0 {vcm}
Rref ref_source ref 30
Cw_ref ref 0 50f
Iib ib 0 {ibias}
Rib ib 0 10Meg
Cib ib 0 0.1p
Iid id 0 {ibias}
Rid id 0 10Meg
Cid id 0 0.1p
Vy1 y1_source 0 {vcm}
Ry1 y1_source y1 1k
Xdut y1 ref ref z z ref ib id vdd 0 xf fb dvcccta_core
Lbreak xf fb 1G
Cinject fb inject 1
Vinject inject 0 DC 0 AC 1
XC1 z 0 sky130_fd_pr__cap_mim_m3_1 w=54.35 l=54.35
Cw_z z 0 20f
Xnext z ref ref znext znext ref ib_next id_next vdd 0 xf_next xf_next dvcccta_core
XCnext znext 0 sky130_fd_pr__cap_mim_m3_1 w=85.14 l=85.14
Iib_next ib_next 0 {ibias}
Iid_next id_next 0 {ibias}
.control
set num_threads=1
alterparam code = 63
reset
op
print @m.xdut.xmp_out.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xdut.xmp_out.msky130_fd_pr__pfet_01v8_lvt[gm]
print @m.xdut.xmp_out.msky130_fd_pr__pfet_01v8_lvt[gds]
print @m.xdut.xmp_out.msky130_fd_pr__pfet_01v8_lvt[cgs]
print @m.xdut.xmp_out.msky130_fd_pr__pfet_01v8_lvt[cgd]
print @m.xdut.xmp_out.msky130_fd_pr__pfet_01v8_lvt[cdd]
print @m.xdut.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vds]
print @m.xdut.xmp_out.msky130_fd_pr__pfet_01v8_lvt[vgs]
print @m.xdut.xm_xf.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xdut.xm_xf.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xdut.xm_xf.msky130_fd_pr__nfet_01v8_lvt[gds]
print @m.xdut.xm_xf.msky130_fd_pr__nfet_01v8_lvt[cgs]
print @m.xdut.xm_xf.msky130_fd_pr__nfet_01v8_lvt[cgd]
print @m.xdut.xm_xf.msky130_fd_pr__nfet_01v8_lvt[cdd]
print @m.xdut.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vds]
print @m.xdut.xm_xf.msky130_fd_pr__nfet_01v8_lvt[vgs]
print @m.xdut.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xdut.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xdut.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[gds]
print @m.xdut.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[cgs]
print @m.xdut.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[cgd]
print @m.xdut.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[cdd]
print @m.xdut.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vds]
print @m.xdut.xmn_sink.msky130_fd_pr__nfet_01v8_lvt[vgs]
print @m.xdut.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xdut.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[gm]
print @m.xdut.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[gds]
print @m.xdut.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[cgs]
print @m.xdut.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[cgd]
print @m.xdut.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[cdd]
print @m.xdut.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vds]
print @m.xdut.xmp_load1.msky130_fd_pr__pfet_01v8_lvt[vgs]
print @m.xdut.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xdut.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[gm]
print @m.xdut.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[gds]
print @m.xdut.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[cgs]
print @m.xdut.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[cgd]
print @m.xdut.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[cdd]
print @m.xdut.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vds]
print @m.xdut.xmp_load2.msky130_fd_pr__pfet_01v8_lvt[vgs]
print @m.xdut.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xdut.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xdut.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[gds]
print @m.xdut.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[cgs]
print @m.xdut.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[cgd]
print @m.xdut.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[cdd]
print @m.xdut.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vds]
print @m.xdut.xmn_taila.msky130_fd_pr__nfet_01v8_lvt[vgs]
print @m.xdut.xm_taz.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xdut.xm_taz.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xdut.xm_taz.msky130_fd_pr__nfet_01v8_lvt[gds]
print @m.xdut.xm_taz.msky130_fd_pr__nfet_01v8_lvt[cgs]
print @m.xdut.xm_taz.msky130_fd_pr__nfet_01v8_lvt[cgd]
print @m.xdut.xm_taz.msky130_fd_pr__nfet_01v8_lvt[cdd]
print @m.xdut.xm_taz.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xm_taz.msky130_fd_pr__nfet_01v8_lvt[vds]
print @m.xdut.xm_taz.msky130_fd_pr__nfet_01v8_lvt[vgs]
print @m.xdut.xmp_ta1.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xdut.xmp_ta1.msky130_fd_pr__pfet_01v8_lvt[gm]
print @m.xdut.xmp_ta1.msky130_fd_pr__pfet_01v8_lvt[gds]
print @m.xdut.xmp_ta1.msky130_fd_pr__pfet_01v8_lvt[cgs]
print @m.xdut.xmp_ta1.msky130_fd_pr__pfet_01v8_lvt[cgd]
print @m.xdut.xmp_ta1.msky130_fd_pr__pfet_01v8_lvt[cdd]
print @m.xdut.xmp_ta1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xmp_ta1.msky130_fd_pr__pfet_01v8_lvt[vds]
print @m.xdut.xmp_ta1.msky130_fd_pr__pfet_01v8_lvt[vgs]
print @m.xdut.xmn_ib2.msky130_fd_pr__nfet_01v8_lvt[id]
print @m.xdut.xmn_ib2.msky130_fd_pr__nfet_01v8_lvt[gm]
print @m.xdut.xmn_ib2.msky130_fd_pr__nfet_01v8_lvt[gds]
print @m.xdut.xmn_ib2.msky130_fd_pr__nfet_01v8_lvt[cgs]
print @m.xdut.xmn_ib2.msky130_fd_pr__nfet_01v8_lvt[cgd]
print @m.xdut.xmn_ib2.msky130_fd_pr__nfet_01v8_lvt[cdd]
print @m.xdut.xmn_ib2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xmn_ib2.msky130_fd_pr__nfet_01v8_lvt[vds]
print @m.xdut.xmn_ib2.msky130_fd_pr__nfet_01v8_lvt[vgs]
print @m.xdut.xmp_zero.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xdut.xmp_zero.msky130_fd_pr__pfet_01v8_lvt[gm]
print @m.xdut.xmp_zero.msky130_fd_pr__pfet_01v8_lvt[gds]
print @m.xdut.xmp_zero.msky130_fd_pr__pfet_01v8_lvt[cgs]
print @m.xdut.xmp_zero.msky130_fd_pr__pfet_01v8_lvt[cgd]
print @m.xdut.xmp_zero.msky130_fd_pr__pfet_01v8_lvt[cdd]
print @m.xdut.xmp_zero.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xmp_zero.msky130_fd_pr__pfet_01v8_lvt[vds]
print @m.xdut.xmp_zero.msky130_fd_pr__pfet_01v8_lvt[vgs]
print @m.xdut.xmp_zrep.msky130_fd_pr__pfet_01v8_lvt[id]
print @m.xdut.xmp_zrep.msky130_fd_pr__pfet_01v8_lvt[gm]
print @m.xdut.xmp_zrep.msky130_fd_pr__pfet_01v8_lvt[gds]
print @m.xdut.xmp_zrep.msky130_fd_pr__pfet_01v8_lvt[cgs]
print @m.xdut.xmp_zrep.msky130_fd_pr__pfet_01v8_lvt[cgd]
print @m.xdut.xmp_zrep.msky130_fd_pr__pfet_01v8_lvt[cdd]
print @m.xdut.xmp_zrep.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xmp_zrep.msky130_fd_pr__pfet_01v8_lvt[vds]
print @m.xdut.xmp_zrep.msky130_fd_pr__pfet_01v8_lvt[vgs]
print v(xdut.dvcc_out) v(xf) v(xdut.dvcc_diode) v(xdut.tail_a) v(xdut.id_ref) v(xdut.comp) v(z) v(xdut.ta_tail) v(xdut.ta_diode) v(xdut.zgate) v(xf)-v(y1)
.endc
.end

* DVCCCTA core, the drawn leaf

* The core brings out XF and the gate of the XF-side DVCC input, so the loop bench can break it there.
* Mirror fingers are 8 um wide where a ratio matters. Narrower fingers fall outside the model bin that
* the total width selects, and the ratios then come out wrong by 10 to 20 %.
* Operating points below are at tt and IB = ID = 5 uA (code 32).
.subckt dvcccta_core Y1 Y2 X Z O REF IB ID VDD VSS XF FB

* bias from IB
* L 2: at L 1 the ratio moved 11 % between corners with the drain voltages
XMP_ib IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6
XMP_ib1 ngate IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XMP_ibref ib_stack IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN_ibstack ib_stack ib_stack ib_ref VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* IB1 and IB2 ratio mirror, 8/4 fingers at 0.65 uA (gm/ID 21)
* L 4 because IB2/IB1 sets gm Rx, and the three drains sit at different voltages
XMN_ibref ib_ref ib_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN_ib1 pgate ib_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XMN_ib2 ta_tail ib_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=192 l=4 nf=24 ad=55.68 as=55.68 pd=397.9 ps=397.9
XMN_shift topgate ib_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48

* bias from ID, same fingers
XMP_id ID ID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6
XMP_idref id_stack ID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN_idstack id_stack id_stack id_ref VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN_idref id_ref id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN_taila tail_a id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6
XMN_tailb tail_b id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6
XMN_sink XF id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=128 l=4 nf=16 ad=37.12 as=37.12 pd=265.3 ps=265.3

* DVCC input pairs, 2.6 uA each (gm/ID 19 at L 1, tails at 0.37 V)
XM_y1 dvcc_out Y1 tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM_xf dvcc_diode FB tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM_y2 dvcc_diode Y2 tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM_ref dvcc_out REF tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DVCC mirror load, 5.1 uA each (gm/ID 13 at L 0.5)
XMP_load1 dvcc_diode dvcc_diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP_load2 dvcc_out dvcc_diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DVCC output stage, 11 uA at the load's current density
XMP_out XF dvcc_out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* Miller compensation
* 88 fF with a 30 um zero resistor, the pair that held 60 degrees at both code ends and all three corners
XC_comp comp XF sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6
XR_zero dvcc_out comp VSS sky130_fd_pr__res_high_po w=0.35 l=30

* translinear input branch, 3.8 uA, Rx 10.5 kOhm
* The native half is four L 0.9 devices in series, because its bins stop at L 0.9 and one device
* alone let the follower current drift 25 % from the diode current with its drain voltage.
XMN_diode ngate ngate nd1 VSS sky130_fd_pr__nfet_03v3_nvt w=4.8 l=0.9 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMN_diodeb nd1 ngate nd2 VSS sky130_fd_pr__nfet_03v3_nvt w=4.8 l=0.9 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMN_diodec nd2 ngate nd3 VSS sky130_fd_pr__nfet_03v3_nvt w=4.8 l=0.9 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMN_dioded nd3 ngate XF VSS sky130_fd_pr__nfet_03v3_nvt w=4.8 l=0.9 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMP_diode pgate pgate XF XF sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* followers to X, copies of the diodes (gm/ID 17 native, 13.6 PMOS)
XMN_follow ndrain ngate nf1 VSS sky130_fd_pr__nfet_03v3_nvt w=4.8 l=0.9 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMN_followb nf1 ngate nf2 VSS sky130_fd_pr__nfet_03v3_nvt w=4.8 l=0.9 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMN_followc nf2 ngate nf3 VSS sky130_fd_pr__nfet_03v3_nvt w=4.8 l=0.9 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMN_followd nf3 ngate X VSS sky130_fd_pr__nfet_03v3_nvt w=4.8 l=0.9 ad=1.392 as=1.392 pd=10.18 ps=10.18
XMP_follow pdrain pgate X X sky130_fd_pr__pfet_01v8_lvt w=14 l=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* top Z mirror, level shifted (gm/ID 15 at L 2)
* W/L 24 and the wide native shifter split the margin between the follower at ss_cold and this
* mirror's input at ff_hot, about 50 mV each at rest.
XMP_top1 ndrain topgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
XMP_top2 Z topgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=4 ad=13.92 as=13.92 pd=98.32 ps=98.32
XMN_shiftf VDD ndrain topgate VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bottom Z mirror (gm/ID 17 at L 2)
XMN_bot1 pdrain pdrain VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMN_bot2 Z pdrain VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* transconductor, 7.6 uA a side (gm/ID 13 at L 1), gm 1/Rx from 24 tail fingers to 2 reference ones
XM_taz O Z ta_tail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM_taref ta_diode REF ta_tail VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP_ta1 ta_diode ta_diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMP_ta2 O ta_diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

.ends dvcccta_core

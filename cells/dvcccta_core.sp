* DVCCCTA core, the drawn leaf

* The core brings out XF and the gate of the XF-side DVCC input, so the loop bench can break it there.
* Mirror fingers are 8 um wide where a ratio matters. Narrower fingers fall outside the model bin that
* the total width selects, and the ratios then come out wrong by 10 to 20 %.
* Operating points below are at tt and IB = ID = 5 uA (code 32).
.subckt dvcccta_core Y1 Y2 X Z O REF IB ID VDD VSS XF FB

* bias from IB
* L 2 PMOS: at L 1 the ratio moved 11 % between corners with the drain voltages
XMP_ib IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6
* input branch source, 7/8 IB (gm/ID 20, low Vdsat under the native stack)
XMP_ib1 ngate IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=7 ad=16.24 as=16.24 pd=116.1 ps=116.1
* NMOS reference, 1/8 IB, its drain raised towards XMP_ib1's by the stacked diode
XMP_ibref ib_stack IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN_ibstack ib_stack ib_stack ib_ref VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* IB1:IB2 ratio mirror, interdigitated 8 um fingers at IB/8 each (gm/ID 21)
* L 4 because IB2/IB1 sets gm Rx, and the drains sit at different voltages
XMN_ibref ib_ref ib_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN_ib1 pgate ib_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=56 l=4 nf=7 ad=16.24 as=16.24 pd=116.1 ps=116.1
* TA tail, 42 fingers for 27 uA at code 32, so gm Rx/beta is near 1 at the trimmed codes
XMN_ib2 ta_tail ib_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=336 l=4 nf=42 ad=97.44 as=97.44 pd=696.4 ps=696.4
* fold reference, 6 fingers for 3.75 uA
XMN_fold vfold ib_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=4 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48

* bias from ID, same fingers
* the reference branch takes ID/2, so each tail carries 2 ID and the sink 6 ID
XMP_id ID ID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6
XMP_idref id_stack ID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMN_idstack id_stack id_stack id_ref VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN_idref id_ref id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN_taila tail_a id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6
XMN_tailb tail_b id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=4 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6
XMN_sink XF id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=192 l=4 nf=24 ad=55.68 as=55.68 pd=397.9 ps=397.9

* DVCC input pairs, 5.2 uA each (gm/ID 16 at L 2, W L 16 um2 for offset)
XM_y1 dvcc_out Y1 tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM_xf dvcc_diode FB tail_a VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM_y2 dvcc_diode Y2 tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM_ref dvcc_out REF tail_b VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* DVCC mirror load, 10 uA each (gm/ID 10 at L 0.5, narrow for a fast mirror pole)
XMP_load1 dvcc_diode dvcc_diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP_load2 dvcc_out dvcc_diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DVCC output stage, 33 uA at the load's current density (gm/ID 10)
XMP_out XF dvcc_out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74

* Miller compensation
* 150 fF and about 10 kOhm hold 60 degrees at code 0 at ff_hot, where the margin binds. A longer
* resistor lifts the loop gain at code 63 into a second crossing, first at ss_cold where it runs high.
XC_comp comp XF sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
XR_zero dvcc_out comp VSS sky130_fd_pr__res_high_po w=0.35 l=10

* translinear input branch, 4.4 uA, Rx 9.5 kOhm
* The native half is three L 0.9 devices in series, sized as one L 2.7 device from the stack's table
* (gm/ID 11.5). The PMOS width balances the second harmonic between ss_cold and ff_hot, where the
* two halves' inversion levels drift apart in opposite directions.
XMN_diode ngate ngate nd1 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_diodeb nd1 ngate nd2 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_diodec nd2 ngate XF VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_diode pgate pgate XF XF sky130_fd_pr__pfet_01v8_lvt w=8.6 l=1 ad=2.494 as=2.494 pd=17.78 ps=17.78

* followers to X, copies of the diodes
XMN_follow ndrain ngate nf1 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_followb nf1 ngate nf2 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_followc nf2 ngate X VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_follow pdrain pgate X X sky130_fd_pr__pfet_01v8_lvt w=8.6 l=1 ad=2.494 as=2.494 pd=17.78 ps=17.78

* fold of the NMOS follower's drain
* sources 3 fingers of the reference's one, 11.25 uA (gm/ID 8 at L 4, noise)
XMP_fref vfold vfold VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP_fold1 ndrain vfold VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMP_fold2 Z vfold VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=4 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
* The common gate shares vfold. At gm/ID 17 its VSG is smaller than the sources' by their Vdsat and
* about 60 mV, so ndrain needs no bias branch of its own. Its well is on its source, away from body effect.
XMP_cg ncg vfold ndrain ndrain sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6
* fold mirror, gm/ID 8 at L 2 (noise, speed)
XMN_fd ncg ncg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_fz Z ncg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS follower's drain into Z (gm/ID 10 at L 2)
XMN_bot1 pdrain pdrain VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_bot2 Z pdrain VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* transconductor, 13 uA a side (gm/ID 7.6 at L 2), 100 uS from the 40-finger tail
* The mirror is L 1 so its pole stays near 150 MHz and the lossy cells keep their phase.
* two fingers each, so the pair can be drawn common-centroid
XM_taz O Z ta_tail VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 nf=2 ad=0.928 as=0.928 pd=7.56 ps=7.56
XM_taref ta_diode REF ta_tail VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 nf=2 ad=0.928 as=0.928 pd=7.56 ps=7.56
XMP_ta1 ta_diode ta_diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMP_ta2 O ta_diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

.ends dvcccta_core

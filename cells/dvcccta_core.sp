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

* bias from ID, 8 um fingers at L 2
* The reference branch takes ID/2. The sink and the zero's replica share 6 ID.
XMP_id ID ID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6
XMP_idref id_stack ID VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
XMN_idstack id_stack id_stack id_ref VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN_idref id_ref id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* DVCC pair sources, 3 ID on each side of each pair
* A source of its own on each side lets a resistor degenerate the pair without a DC drop.
XMN_taila1 tail_a1 id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XMN_taila2 tail_a2 id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XMN_tailb1 tail_b1 id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
XMN_tailb2 tail_b2 id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=48 l=2 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
* XF sink, 5.5 ID
* L 2 with 11 fingers instead of L 4 with 24, because its drain stripes were most of XF's load.
* The whole ID family moved to L 2 with it, so the sink keeps its ratio at every corner.
XMN_sink XF id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=88 l=2 nf=11 ad=25.52 as=25.52 pd=182.4 ps=182.4

* DVCC input pairs, 15 uA a side (gm/ID 11 at L 2, W L 16 um2 for offset)
* The loop holds the two pairs' currents equal, so a load mismatch current becomes an offset on the FB
* pair and its curvature gives XF a second harmonic. The 10 kOhm between the sources widens each
* pair's range about twice at the gm/ID 16 pair's Gm (90 uS at tt), and the curvature falls as the cube.
XM_y1 dvcc_out Y1 tail_a1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM_xf dvcc_diode FB tail_a2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM_y2 dvcc_diode Y2 tail_b1 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM_ref dvcc_out REF tail_b2 VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XR_dega tail_a1 tail_a2 VSS sky130_fd_pr__res_high_po w=0.35 l=10
XR_degb tail_b1 tail_b2 VSS sky130_fd_pr__res_high_po w=0.35 l=10

* DVCC mirror load, 30 uA each, a copy of the output stage (gm/ID 6 at L 0.5)
* L 1 would halve its current mismatch, but the output stage and the zero's replica must follow it, and
* the loop margin fell to 38 degrees at ff_hot.
XMP_load1 dvcc_diode dvcc_diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.3 l=0.5 nf=3 ad=1.827 as=1.827 pd=14.34 ps=14.34
XMP_load2 dvcc_out dvcc_diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.3 l=0.5 nf=3 ad=1.827 as=1.827 pd=14.34 ps=14.34

* DVCC output stage, 6 ID
* Its drain follows VDD, and its gate must sit at the load's drain for the pairs to balance. At L 0.5 its
* drain conductance moved the DVCC's offset from -3.2 mV (ss_cold) to +1.3 mV (ff_hot) in every cell, and
* the trimmed output from -2.9 to +3.1 mV. At L 0.75 the cell reads -2.1 to +0.5 mV, and W 15 puts the
* trimmed output at -0.4 to +1.0 mV (schematic).
XMP_out XF dvcc_out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=0.75 nf=3 ad=4.35 as=4.35 pd=31.74 ps=31.74

* Miller compensation, about 125 fF, for the DVCC's lag at the degenerated pairs' Gm and the output
* stage's gate
XC_comp comp dvcc_out sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
* Zero resistor in triode, about 3.3/gm of the output stage at every code and corner
* A fixed resistor either left code 0 at ff_hot without margin or gave code 63 a second crossing.
* The device sits on the XF side of the capacitor, where the replica can hang from XF (held at REF)
* and still leave its sink 0.13 V at ss_cold and code 63, about 60 mV over its Vdsat. Both wells are on XF.
XMP_zero comp zgate XF XF sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.5 ad=0.986 as=0.986 pd=7.38 ps=7.38
* replica at the output stage's current density, ID/2
XMP_zrep zgate zgate XF XF sky130_fd_pr__pfet_01v8_lvt w=0.53 l=0.5 ad=0.1537 as=0.1537 pd=1.64 ps=1.64
XMN_zbias zgate id_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* translinear input branch, 4.4 uA, Rx 9.3 kOhm
* The native half is three L 0.9 devices in series, sized as one L 2.7 device from the stack's table
* (gm/ID 11.5). The PMOS width sets the second harmonic's null, which moves with corner and code: it lies
* near W 7.25 at ss_cold, 8.5 at tt and 9.5 at ff_hot. W 7.25 puts it at ss_cold, where the samples of
* the thd bench spread most, and keeps about 5 dB inside the row at ff_hot.
XMN_diode ngate ngate nd1 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_diodeb nd1 ngate nd2 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_diodec nd2 ngate XF VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_diode pgate pgate XF XF sky130_fd_pr__pfet_01v8_lvt w=7.25 l=1 ad=2.1025 as=2.1025 pd=15.08 ps=15.08

* followers to X, copies of the diodes
XMN_follow ndrain ngate nf1 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_followb nf1 ngate nf2 VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN_followc nf2 ngate X VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP_follow pdrain pgate X X sky130_fd_pr__pfet_01v8_lvt w=7.25 l=1 ad=2.1025 as=2.1025 pd=15.08 ps=15.08

* fold of the NMOS follower's drain
* sources 8 fingers of the reference's two, 16 uA at code 32
* Four times the reference's current keeps the common gate conducting at the follower's peak under the
* two tones. Their Vdsat comes out of the room between VDD and the state: at 85 C and 1.62 V the slow part
* trims high, and at W 64 (154 mV of Vdsat at code 63) a part whose output sat 20 mV above VCM lost its
* fold sources at the THD tone's peaks. W 128 takes Vdsat to 117 mV there.
XMP_fref vfold vfold VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
XMP_fold1 ndrain vfold VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=2 nf=8 ad=37.12 as=37.12 pd=260.64 ps=260.64
XMP_fold2 zfold vfold VDD VDD sky130_fd_pr__pfet_01v8 w=128 l=2 nf=8 ad=37.12 as=37.12 pd=260.64 ps=260.64
* offset trim beside fold2, about 0.1 uA
* With equal sources the Z node's cascoded mirrors leave a standing current that puts VOUT at -2.9, -4.4
* and +0.2 mV (tt, ss_cold, ff_hot); this one moves it by +2.1 mV at each. A long narrow device of its
* own keeps fold1 and fold2 identical fingers (at L 2 the same width gave four times the current).
XMP_ftrim zfold vfold VDD VDD sky130_fd_pr__pfet_01v8 w=0.46 l=8 ad=0.1334 as=0.1334 pd=1.5 ps=1.5
* The common gate and fold2's cascode share vcas, so fold2's drain sits at fold1's and fold2 carries
* fold1's current. vcas follows ngate, so ndrain sits within 0.1 V of ngate at every supply.
* With vfold on this gate ndrain followed VDD, and the NMOS follower put 1.5 uA/V of the supply on Z.
* W/L 183 and L 0.35 keep its capacitance off ndrain and ncg. Well on its source (no body effect).
XMP_cg ncg vcas ndrain ndrain sky130_fd_pr__pfet_01v8 w=64 l=0.35 nf=8 ad=18.56 as=18.56 pd=132.6 ps=132.6
* fold2's cascode, at the common gate's current density (16 against 11.6 uA)
XMP_fc Z vcas zfold zfold sky130_fd_pr__pfet_01v8 w=88 l=0.35 nf=11 ad=25.52 as=25.52 pd=182.4 ps=182.4

* cascode bias for the fold, ngate less a native VGS less a replica of the common gate's VSG
* vtop follows ngate with the signal on purpose: a static copy of ngate left the NMOS follower in triode
* at the two tones' peaks at ff_hot. ngate takes one small native gate, so the X loop keeps its margin.
* native follower in weak inversion, one IB/8 unit
XMN_cgsf VDD ngate vtop VSS sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* the common gate's replica, at a quarter of its density
XMP_cgr vcas vcas vtop vtop sky130_fd_pr__pfet_01v8 w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN_cgs vcas ib_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* fold mirror, W L 10 um2
* Its drain sits at REF less a cascode VGS. At W 2.5 L 2.5 its Vdsat reached 371 mV at code 63 at 85 C
* and 1.62 V and it left saturation at the THD tone's peaks; W 5 L 2 reads 225 mV there.
* Its gain error leaves part of the followers' even-order current in Z. Its pole stays within 1.09 of the
* bottom mirror's at ss_cold and tt and within 1.16 at ff_hot (mirrors cell bench, code 0), the L of the
* bottom mirror at 2.5 times its current.
XMN_fd nfd ncg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN_fz nfz ncg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS follower's drain into Z (gm/ID 10 at L 2)
XMN_bot1 pdrain pdrain VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN_bot2 nb2 pdrain VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold mirror cascodes on REF, wide-swing: the diode's gate is taken above its cascode, so the diode and
* its copy at Z share one drain voltage (REF less a cascode VGS) at any mirror size, with the signal too
* W 8 for a low VGS: the fold mirror keeps 178 mV at code 63 at ss_cold and 154 mV at 85 C and 1.62 V
XMN_fdc ncg REF nfd VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN_fzc Z REF nfz VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bottom mirror output cascode, native, on a replica stack of bot1 and itself, so bot2's drain sits at
* bot1's VGS. The class-AB follower's current nearly stops at its valley, where a wide-swing diode side
* left saturation at ff_hot. The replicas are bot1's L at its current density and must follow it.
* The cascode is kept small: at W 16 its source node added 0.1 degree to the integrator's lag.
XMN_b2c Z nbg nb2 VSS sky130_fd_pr__nfet_03v3_nvt w=8 l=0.9 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
* two IB/8 units from the IB diode, whose low Vdsat keeps the stack under VDD
XMP_bsi nbg IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* replica cascode at about half the cascode's density, bot2's drain within 0.03 V of bot1's
XMN_bcr nbg nbg nbr VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bot1's replica, its L at its density
XMN_bdr nbr nbr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.57 l=2 ad=0.1653 as=0.1653 pd=1.72 ps=1.72

* transconductor, 13 uA a side (gm/ID 7.6 at L 2), 100 uS from the 42-finger tail
* two fingers each, so the pair can be drawn common-centroid
XM_taz ta_sz Z ta_tail VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 nf=2 ad=0.928 as=0.928 pd=7.56 ps=7.56
XM_taref ta_sr REF ta_tail VSS sky130_fd_pr__nfet_01v8_lvt w=3.2 l=2 nf=2 ad=0.928 as=0.928 pd=7.56 ps=7.56
* pair cascodes on vtop, so both drains sit at one voltage, away from O and VDD
* W 16 L 1 for a low VGS: the pair keeps about 0.13 V over its Vdsat at ss_cold
XMN_tacz O vtop ta_sz VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMN_tacr ta_diode vtop ta_sr VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* wide-swing mirror: both drains at vcp plus a cascode VSG, which tracks VDD
* The mirror is L 1 so its pole stays near 150 MHz and the lossy cells keep their phase.
XMP_ta1 ta_p1 ta_diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
XMP_ta2 ta_p2 ta_diode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* cascodes at W/L 256, weak inversion, for a low VSG
XMP_tac1 ta_diode vcp ta_p1 ta_p1 sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=16 ad=37.12 as=37.12 pd=265.3 ps=265.3
XMP_tac2 O vcp ta_p2 ta_p2 sky130_fd_pr__pfet_01v8 w=128 l=0.5 nf=16 ad=37.12 as=37.12 pd=265.3 ps=265.3
* mirror cascode bias, a long pfet_01v8 diode that leaves the mirror 0.25 V of VSD at ss_cold
* The VSD grows to 0.37 V at ff_hot, where the diode-side cascode XMP_tac1 keeps only 9 to 13 mV under
* the tones. A shorter diode takes the ss_cold row's margin from XMP_ta2 instead.
XMP_tacb vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN_tacs vcp ib_ref VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends dvcccta_core

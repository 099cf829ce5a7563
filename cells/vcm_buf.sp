* vcm_buf: REF follows VCM through a slow two-stage loop around a fast flipped PMOS follower
.subckt vcm_buf VCM REF IBUF VDD VSS

* bias
XMPB IBUF IBUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 9 at L 1, 1.25 uA/um, tt
XMPC NBIAS IBUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3.3 uA, gm/ID 11 at L 2, tt

* input pair
XMNT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 6.8 uA
XMN1 S1 VCM TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 S2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 18 at L 2, 0.43 uA/um, tt; nfet_01v8 for its match (1.2 mV sigma across the pair) and for a
* VGS about 0.13 V above the lvt cascodes'

* Feedback reaches the inverting gate through a small poly resistor. It costs nothing at these
* frequencies and gives the testbench a branch to break the loop in.
XRG REF INN VSS sky130_fd_pr__res_high_po w=1 l=1

* cascodes
XMC1 OUT1 VCAS S1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2 MIR VCAS S2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* gm/ID 22 at L 1, 0.17 uA/um, tt; gates at VCM, so the pair keeps the VGS difference of the two types
XRB VCM VCAS VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCB VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* The cascode gates see VCM through an RC. Tied straight to VCM, the compensation current at S1
* reached the non-inverting gate through their Cgs and the 10 kOhm source, and REF rang near 23 MHz.

* mirror load
XMP1 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 OUT1 MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 7 at L 4, 0.43 uA/um, tt; low gm/ID and 32 um2 keep its share of the offset near 0.9 mV

* second stage
XMP4 GATE OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.86 uA/um at L 2 has the VSG of the mirror at L 4 within 10 mV at every corner, so OUT1 sits at MIR
XMN4 GATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 6.8 uA, 0.17 V over its Vdsat under a gate at 0.29 V at ss_cold

* output stage
XMPS REF IBUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=1 nf=8 ad=14.5 as=14.5 pd=105.2 ps=105.2
* 127 uA, 12.5 units of the bias diode, 0.44 V over its Vdsat at ss_cold
XMPF DRAIN GATE REF REF sky130_fd_pr__pfet_01v8_lvt w=90 l=1 nf=9 ad=13.05 as=13.05 pd=95.8 ps=95.8
* follower, 31 uA, gm/ID 13 at L 1, tt; well on REF against body effect
XMNF DRAIN NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=28 l=4 nf=4 ad=4.06 as=4.06 pd=30.9 ps=30.9
* follower's sink, L 4 so that the follower's own ro sets the drain resistance
XMNSH REF DRAIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 nf=4 ad=3.48 as=3.48 pd=26.9 ps=26.9
* shunt, 97 uA, gm/ID 17 at L 0.25, tt; the short channel keeps the follower's drain light, and its VGS
* (0.66 V at ss_cold) leaves the follower 0.35 V of VSD

* The follower's gate must be quiet above the outer loop's crossing. Left to the second stage alone,
* REF pulls it along through the follower's Cgs and the fast loop oscillates near 70 MHz.
XCG GATE VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* compensation
XCC GATE S1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* The Miller current goes into the cascode's source, not into OUT1. OUT1 then follows VDD through the
* mirror, and the second stage no longer carries the supply onto GATE above the dominant pole.
XRO OUT1 ODAMP VSS sky130_fd_pr__res_high_po w=0.35 l=200
XCO ODAMP VDD sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* Damps the second stage's local loop through the cascode, which otherwise peaks near 20 MHz with
* about 1 dB of gain margin. It returns to VDD because OUT1 follows VDD.

* REF damping
XRD REF DAMP VSS sky130_fd_pr__res_high_po w=4 l=1.5
XCD DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* Takes the fast loop's peak near 250 MHz from about 2 kOhm down to about 450 Ohm

* wire loads
Cw_OUT1 OUT1 VSS 3f
Cw_MIR MIR VSS 2f
Cw_S1 S1 VSS 2f
Cw_VCAS VCAS VSS 3f
Cw_GATE GATE VSS 3f
Cw_DRAIN DRAIN VSS 3f
Cw_REF REF VSS 10f
.ends vcm_buf

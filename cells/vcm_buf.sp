* vcm_buf: REF follows VCM through a slow two-stage loop around a fast flipped PMOS follower
.subckt vcm_buf VCM REF IBUF VDD VSS

* bias
XMPB IBUF IBUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 9 at L 1, 1.25 uA/um, tt
XMPC NBIAS IBUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 3.3 uA, gm/ID 12 at L 2, tt; L 2 for the follower's sink

* input pair
XMNT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 6.9 uA
XMN1 OUT1 VCM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 MIR INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 18 at L 1, 0.85 uA/um, tt

* Feedback reaches the inverting gate through a small poly resistor. It costs nothing at these
* frequencies and gives the testbench a branch to break the loop in.
XRG REF INN VSS sky130_fd_pr__res_high_po w=1 l=1

* mirror load
XMP1 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMP2 OUT1 MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
* gm/ID 14 at L 0.5, 0.5 uA/um, tt

* second stage
XMP4 GATE OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=15.16 ps=29.16
* twice the mirror at its density, so no systematic offset
XMN4 GATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 6.9 uA, Vdsat 0.12 V under a gate at 0.26 V at ss_cold

* output stage
XMPS REF IBUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=8 ad=10.44 as=10.44 pd=83.32 ps=83.32
* 91 uA, nine units of the bias diode, Vdsat 0.2 V in 0.6 V at ss_cold
XMPF DRAIN GATE REF REF sky130_fd_pr__pfet_01v8_lvt w=63 l=1 nf=7 ad=9.14 as=9.14 pd=72.5 ps=72.5
* follower, 35 uA, gm/ID 11 at L 1, tt; L 1 for gm ro of about 50; well on REF against body effect
XMNF DRAIN NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=2.9 pd=24.32 ps=24.32
* follower's sink, L 2 so that its ro stays well above the follower's
XMNSH REF DRAIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=3 ad=2.175 as=2.175 pd=19.74 ps=19.74
* shunt, 55 uA at rest, gm/ID 16 at L 0.5, tt; VGS 0.65 V at ss_cold leaves the follower 0.36 V of VSD

* The follower's gate must be quiet above the outer loop's crossing. Left to the second stage alone,
* REF pulls it along through the follower's Cgs and the fast loop oscillates near 70 MHz.
XCG GATE VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* compensation
XRZ GATE COMP VSS sky130_fd_pr__res_high_po w=1 l=48
XCC COMP OUT1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* Rz above 1/gm of the second stage puts the zero in the left half plane

* wire loads
Cw_OUT1 OUT1 VSS 3f
Cw_MIR MIR VSS 2f
Cw_GATE GATE VSS 3f
Cw_DRAIN DRAIN VSS 3f
Cw_REF REF VSS 10f
.ends vcm_buf

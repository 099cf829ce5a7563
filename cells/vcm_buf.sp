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
XMN1 S1 VCM TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 S2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 18 at L 2, 0.43 uA/um, tt

* Feedback reaches the inverting gate through a small poly resistor. It costs nothing at these
* frequencies and gives the testbench a branch to break the loop in.
XRG REF INN VSS sky130_fd_pr__res_high_po w=1 l=1

* cascodes
XMC1 OUT1 VCM S1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMC2 MIR VCM S2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror load
XMP1 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 OUT1 MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage
XMP4 GATE OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN4 GATE NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
XMPS REF IBUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=8 ad=10.44 as=10.44 pd=83.32 ps=83.32
XMPF DRAIN GATE REF REF sky130_fd_pr__pfet_01v8_lvt w=63 l=1 nf=7 ad=9.14 as=9.14 pd=72.5 ps=72.5
XMNF DRAIN NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=2.9 pd=24.32 ps=24.32
XMNSH REF DRAIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.5 nf=3 ad=2.175 as=2.175 pd=19.74 ps=19.74

XCG GATE VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* compensation
XCC GATE S1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wire loads
Cw_OUT1 OUT1 VSS 3f
Cw_MIR MIR VSS 2f
Cw_S1 S1 VSS 2f
Cw_GATE GATE VSS 3f
Cw_DRAIN DRAIN VSS 3f
Cw_REF REF VSS 10f
.ends vcm_buf

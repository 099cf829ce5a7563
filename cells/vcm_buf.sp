* vcm_buf: two-stage unity-gain follower from VCM to REF
.subckt vcm_buf VCM REF IBUF VDD VSS

* bias
XMPB IBUF IBUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* gm/ID 9 at L 1, 1.25 uA/um, tt
XMPC NBIAS IBUF VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gm/ID 13 at L 1, 2.3 uA/um, tt

* input pair
XMNT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 uA, Vdsat 0.13 V
XMN1 OUT1 VCM TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 MIR INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 16 at L 1, 1.2 uA/um, vsb 0.4, tt

* Feedback reaches the inverting gate through a small poly resistor. It costs nothing at these
* frequencies and gives the testbench a branch to break the loop in.
XRG REF INN VSS sky130_fd_pr__res_high_po w=1 l=1

* mirror load
XMP1 MIR MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMP2 OUT1 MIR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
* gm/ID 12 at L 0.5, 0.7 uA/um, tt, the density of the output device

* output stage
XMP3 REF OUT1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=63 l=0.5 nf=9 ad=18.27 as=18.27 pd=131.22 ps=131.22
XMNS REF NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8
* 53 uA, ten units of the bias diode

* compensation
XRZ OUT1 COMP VSS sky130_fd_pr__res_high_po w=1 l=16
XCC COMP REF sky130_fd_pr__cap_mim_m3_1 w=9 l=9
* smallest Cc that keeps 60 degrees at ff_hot with some room, for the lowest Z at 10 MHz

* wire loads
Cw_OUT1 OUT1 VSS 3f
Cw_MIR MIR VSS 2f
Cw_REF REF VSS 5f
.ends vcm_buf

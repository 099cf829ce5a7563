* Ratlaf ladder: one path's leapfrog of four DVCCCTA integrators
.include dvcccta.sp

.subckt ratlaf_ladder VIN VOUT REF IB1 IB2 IB3 IB4 ID1 ID2 ID3 ID4 VDD VSS

* I1, lossy: vI1 = (VIN - V2) / (1 + s L1/Rx)
Xi1 VIN V2 REF VI1 VI1 REF IB1 ID1 VDD VSS dvcccta
* A lossless cell has no use for its TA, so O goes to VDD: both halves of the TA then draw from VDD and the
* supply takes only the tail's constant current. Left open, O ran at the TA's whole open-loop gain, and its
* wiring's few fF into the cell's bias lines (extracted core) gave Z a negative conductance of -10 uS near
* 300 kHz at ff_hot: a 1.5 dB bump in the passband, and the trim refused the part.
* I2, lossless: V2 = (vI1 - vI3) / (s C1 Rx)
Xi2 VI1 VI3 REF V2 VDD REF IB2 ID2 VDD VSS dvcccta
* I3, lossless: vI3 = (V2 - VOUT) / (s L2/Rx)
Xi3 V2 VOUT REF VI3 VDD REF IB3 ID3 VDD VSS dvcccta
* I4, lossy: VOUT = vI3 / (1 + s C2 Rx)
Xi4 VI3 REF REF VOUT VOUT REF IB4 ID4 VDD VSS dvcccta

* integrating capacitors
* Cd = 0.97 g/(w0 Rx) at Rx = 10 kOhm, 2.0 MHz, less about 0.15 pF of Z node (cell, two Y gates, wiring);
* C4 also less the 0.2 pF of the next stage. C = 2 fF/um2 x (w + 0.15)(l + 0.15).
* The 0.97 moves the trim down the DAC. At g/(w0 Rx) the slow part at 85 C and 1.62 V trimmed to code 58
* and some of its mismatch samples asked for codes beyond 63; 3 % less capacitance asks about 5 % less
* bias current of every part at every code, and 20 samples there trim to codes 48 to 60 (thd bench).
XC1 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=53.5 l=53.5
XC2 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=83.84 l=83.84
XC3 c3 VSS sky130_fd_pr__cap_mim_m3_1 w=83.84 l=83.84
XC4 c4 VSS sky130_fd_pr__cap_mim_m3_1 w=52.56 l=52.56

* small phase lead, RC = 1.65 ns (1.2 degrees at 2 MHz); the resistors narrowed with the capacitors, so RC stays
* It takes back about a third of the cell's lag at the trimmed codes. A larger lead does not track the
* cell over the corners, so the rest is left to the cell's speed.
XRC1 VI1 c1 VSS sky130_fd_pr__res_high_po w=2.62 l=1
XRC2 V2 c2 VSS sky130_fd_pr__res_high_po w=6.31 l=1
XRC3 VI3 c3 VSS sky130_fd_pr__res_high_po w=6.31 l=1
XRC4 VOUT c4 VSS sky130_fd_pr__res_high_po w=2.62 l=1

* wire loads
Cw_ref REF VSS 50f
Cw_vi1 VI1 VSS 20f
Cw_v2 V2 VSS 20f
Cw_vi3 VI3 VSS 20f
Cw_vout VOUT VSS 20f
Cw_ib1 IB1 VSS 10f
Cw_ib2 IB2 VSS 10f
Cw_ib3 IB3 VSS 10f
Cw_ib4 IB4 VSS 10f
Cw_id1 ID1 VSS 10f
Cw_id2 ID2 VSS 10f
Cw_id3 ID3 VSS 10f
Cw_id4 ID4 VSS 10f
.ends ratlaf_ladder

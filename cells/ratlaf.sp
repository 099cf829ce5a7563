* Ratlaf I/Q macro: two ladders on one bias DAC and one code, each on its own reference buffer
.include ratlaf_ladder.sp

.subckt ratlaf VINI VINQ VOUTI VOUTQ VCM IREF D0 D1 D2 D3 D4 D5 VDD VSS

* bias and trim, shared by both paths
Xdac IREF D0 D1 D2 D3 D4 D5 IBI1 IBI2 IBI3 IBI4 IDI1 IDI2 IDI3 IDI4
+ IBQ1 IBQ2 IBQ3 IBQ4 IDQ1 IDQ2 IDQ3 IDQ4 IBUFI IBUFQ VDD VSS bias_dac

* references, one a path so that one path's X currents stay off the other's cells
Xbufi VCM REFI IBUFI VDD VSS vcm_buf
Xbufq VCM REFQ IBUFQ VDD VSS vcm_buf

* ladders
Xi VINI VOUTI REFI IBI1 IBI2 IBI3 IBI4 IDI1 IDI2 IDI3 IDI4 VDD VSS ratlaf_ladder
Xq VINQ VOUTQ REFQ IBQ1 IBQ2 IBQ3 IBQ4 IDQ1 IDQ2 IDQ3 IDQ4 VDD VSS ratlaf_ladder

* wire loads of the bias and reference runs, about 150 um each from the DAC and buffers to the cells
Cw_ibi1 IBI1 VSS 10f
Cw_ibi2 IBI2 VSS 10f
Cw_ibi3 IBI3 VSS 10f
Cw_ibi4 IBI4 VSS 10f
Cw_idi1 IDI1 VSS 10f
Cw_idi2 IDI2 VSS 10f
Cw_idi3 IDI3 VSS 10f
Cw_idi4 IDI4 VSS 10f
Cw_ibq1 IBQ1 VSS 10f
Cw_ibq2 IBQ2 VSS 10f
Cw_ibq3 IBQ3 VSS 10f
Cw_ibq4 IBQ4 VSS 10f
Cw_idq1 IDQ1 VSS 10f
Cw_idq2 IDQ2 VSS 10f
Cw_idq3 IDQ3 VSS 10f
Cw_idq4 IDQ4 VSS 10f
Cw_ibufi IBUFI VSS 10f
Cw_ibufq IBUFQ VSS 10f
Cw_vcm VCM VSS 20f
.ends ratlaf

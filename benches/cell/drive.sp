* DVCCCTA cell benches: supply, reference and bias currents of the cell alone
* The DAC gives I(code) = Iu (K + code) with I(32) = IREF/2, to both IB and ID.
.param vcm=1.015
.param kdac=26
.param code=32
.param ibias={5u*(kdac+code)/(kdac+32)}
* the ID input takes the same current from the DAC
.param idbias={ibias}
* AC share of both bias currents, 1 for a bench that reads the cell's response to its bias
.param bias_ac=0

* supply through its bond and wiring
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5

* REF from the reference buffer, about 30 Ohm closed-loop at the signal frequencies
Vref ref_source 0 {vcm}
Rref ref_source ref 30
Cw_ref ref 0 50f

* bias currents drawn by the DAC's cascoded NMOS outputs
Iib ib 0 DC {ibias} AC {bias_ac*ibias}
Rib ib 0 10Meg
Cib ib 0 0.1p
Iid id 0 DC {idbias} AC {bias_ac*idbias}
Rid id 0 10Meg
Cid id 0 0.1p

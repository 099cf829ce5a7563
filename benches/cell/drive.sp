* DVCCCTA cell benches: supply, reference and bias currents of the cell alone
* The DAC gives I(code) = Iu (K + code) with I(32) = IREF/2, to both IB and ID.
.param vcm=1.015
.param kdac=23
.param code=32
.param ibias={5u*(kdac+code)/(kdac+32)}

* supply through its bond and wiring
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.5

* REF from the reference buffer, about 30 Ohm closed-loop at the signal frequencies
Vref ref_source 0 {vcm}
Rref ref_source ref 30
Cw_ref ref 0 50f

* bias currents drawn by the DAC's cascoded NMOS outputs
Iib ib 0 {ibias}
Rib ib 0 10Meg
Cib ib 0 0.1p
Iid id 0 {ibias}
Rid id 0 10Meg
Cid id 0 0.1p

Reference buffer: loop phase margin and REF error under the four X loads

* supply and bias
Vsupply vsupply 0 {vdd}
Rsupply vsupply vdd 0.5
Ibuf ibuf 0 10u

* VCM from the chip reference
Vvcm vcm_src 0 1.015
Rvcm vcm_src vcm 10k

Xdut vcm ref ibuf vdd 0 vcm_buf

* four X terminals of about 10 kOhm, plus gates and wiring
Vfar far 0 1.015
XRx1 ref far 0 sky130_fd_pr__res_high_po w=0.35 l=9.08
XRx2 ref far 0 sky130_fd_pr__res_high_po w=0.35 l=9.08
XRx3 ref far 0 sky130_fd_pr__res_high_po w=0.35 l=9.08
XRx4 ref far 0 sky130_fd_pr__res_high_po w=0.35 l=9.08
Cref ref 0 2p

* A floating current across the cell's feedback resistor acts as a series voltage at the
* inverting gate, so the loop is broken there while the DC loop stays closed.
Ibreak ref xdut.inn dc 0 ac 1m

.control
set num_threads=1
save ref vcm_src xdut.inn
op
let ref_err_mv = 1000*(v(ref) - v(vcm_src))
print ref_err_mv

set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
wrdata vcmbuf_loop.dat v(ref) v(xdut.inn)
.endc
.end

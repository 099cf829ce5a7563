Reference buffer: loop phase margin, REF error, REF impedance, supply rejection and start-up under the four X loads

* Supply, bias, VCM and the far ends of the X loads ramp together from zero for the start-up
* transient, because their blocks share the supply. The operating point and the AC runs see the DC values.
Vsupply vsupply 0 dc {vdd} pwl(0 0 10u {vdd}) ac 0
Rsupply vsupply vdd 0.5
Ibuf ibuf 0 dc 10u pwl(0 0 10u 10u)

* VCM from the chip reference
Vvcm vcm_src 0 dc 1.015 pwl(0 0 10u 1.015)
Rvcm vcm_src vcm 10k

Xdut vcm ref ibuf vdd 0 vcm_buf

* four X terminals of about 10 kOhm, plus gates and wiring
Vfar far 0 dc 1.015 pwl(0 0 10u 1.015)
XRx1 ref far 0 sky130_fd_pr__res_high_po w=0.35 l=9.08
XRx2 ref far 0 sky130_fd_pr__res_high_po w=0.35 l=9.08
XRx3 ref far 0 sky130_fd_pr__res_high_po w=0.35 l=9.08
XRx4 ref far 0 sky130_fd_pr__res_high_po w=0.35 l=9.08
Cref ref 0 2p

* A floating current across the cell's feedback resistor acts as a series voltage at the
* inverting gate, so the loop is broken there while the DC loop stays closed.
Ibreak ref xdut.inn dc 0 ac 1m

* 1 A of test current into REF reads its impedance in ohms
Iprobe 0 ref dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ref vdd vcm_src xdut.inn
op
let ref_err_mv = 1000*(v(ref) - v(vcm_src))
print ref_err_mv
wrdata vcmbuf_op.dat v(ref)

ac dec 40 1k 1g
wrdata vcmbuf_loop.dat v(ref) v(xdut.inn)

* impedance
alter ibreak acmag = 0
alter iprobe acmag = 1
ac dec 40 100k 1g
wrdata vcmbuf_z.dat v(ref)

* supply to REF, with VCM and the far ends of the X loads quiet
alter iprobe acmag = 0
alter vsupply acmag = 1
ac dec 40 1k 10meg
wrdata vcmbuf_supply.dat v(ref)

* start-up from the rising supply
tran 10n 40u
wrdata vcmbuf_start.dat v(vdd) v(ref)
.endc
.end

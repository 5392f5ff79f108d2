* Gurquad enable: supply up, both TIAs parked at vdd with en low, then en rises
.include circuits/tia.spice
.include circuits/gurquad.spice
.include benches/sources.spice

* the parked operating point floats on leakage and needs many Newton steps
.options itl1=5000

.param edge=1n

vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vddlo}
xreference ibias vcm vdd 0 bench_reference

* en rises from t = 0, while the parked outputs are still at vdd; behind 1 kohm
ven en_src 0 pwl(0 0 {edge} {vdd})
ren en_src en 1k

* LO held low behind 100 ohm, RF source 50 ohm
xlo lo_i_p lo_i_n lo_q_p lo_q_n 0 bench_lo_low
rrf rf 0 50

xdut rf lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vcm ibias en vdd vdd_lo 0 gurquad

* channel filter load
xload_i if_i_p if_i_n 0 bench_load
xload_q if_q_p if_q_n 0 bench_load

* TIA inputs and outputs parked at vdd for the operating point
.ic v(if_i_p)={vdd} v(if_i_n)={vdd} v(if_q_p)={vdd} v(if_q_n)={vdd}
.ic v(xdut.x_ip)={vdd} v(xdut.x_in)={vdd} v(xdut.x_qp)={vdd} v(xdut.x_qn)={vdd}

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(en)

.control
set wr_singlescale
set wr_vecnames
tran 1n 2.2u 0 5n
wrdata enable.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(en)
.endc
.end

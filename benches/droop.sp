* Gurquad droop bench: tone at LO + 1 MHz, 150 ns settling, one IF period
.include circuits/ota.spice
.include circuits/tia.spice
.include circuits/gurquad.spice
.include benches/sources.spice

.param flo=2.4g tlo={1/flo} tedge=30p frf={flo+1meg} vrf=10m

* supplies, bias reference, common mode and enable
vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vddlo}
xreference ibias vcm vdd 0 bench_reference
ren vdd en 1k

* RF source, 50 ohm
vrf rf_src 0 sin(0 {vrf} {frf})
rrf rf_src rf 50

* quadrature LO
xlo lo_i_p lo_i_n lo_q_p lo_q_n 0 bench_lo

xdut rf lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vcm ibias en vdd vdd_lo 0 gurquad

* channel filter load
xload_i if_i_p if_i_n 0 bench_load
xload_q if_q_p if_q_n 0 bench_load

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

.control
set wr_singlescale
set wr_vecnames
* Points before 90 ns are not kept: the post-script's earliest window opens at 100 ns.
tran 1p 1150n 90n 2p
wrdata droop.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
.endc
.end

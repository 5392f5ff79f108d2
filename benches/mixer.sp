* Gurquad mixer bench: tone at LO + 20 MHz, 55 ns settling, one IF period
.include circuits/ota.spice
.include circuits/tia.spice
.include circuits/gurquad.spice
.include benches/sources.spice

.param flo=2.4g tlo={1/flo} tedge=30p frf={flo+20meg} vrf=10m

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

* replica switch for the turn-on voltage, source and drain at the common mode
vrep_g rep_g 0 0
vrep_s rep_s 0 0.3
vrep_d rep_d 0 0.301
xrep rep_d rep_g rep_s 0 sg13_lv_nmos w=64u l=0.13u ng=8

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vdd) i(vddlo)
.save v(xdut.xfront.xcore.g_ip) v(xdut.xfront.xcore.g_qp) v(xdut.xfront.xcore.g_in) v(xdut.xfront.xcore.g_qn) i(vrep_d)

.control
set wr_singlescale
set wr_vecnames
dc vrep_g 0 1.4 5m
wrdata replica.dat i(vrep_d)
tran 1p 105n 0 2p
wrdata mixer.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vdd) i(vddlo) v(xdut.xfront.xcore.g_ip) v(xdut.xfront.xcore.g_qp) v(xdut.xfront.xcore.g_in) v(xdut.xfront.xcore.g_qn)
.endc
.end

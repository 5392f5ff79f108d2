* Gurquad mixer bench: tone at LO + 20 MHz, 55 ns settling, one IF period
.include circuits/tia.spice
.include circuits/gurquad.spice

.param flo=2.4g tlo={1/flo} tedge=30p frf={flo+20meg} vrf=10m

* supplies, bias reference and common mode
vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vddlo}
iref vdd ibias 50u
rref vdd ibias 1meg
cref vdd ibias 1p
rcm vcm_src vcm 10k
vcm vcm_src 0 0.3
ren vdd en 1k

* RF source, 50 ohm
vrf rf_src 0 sin(0 {vrf} {frf})
rrf rf_src rf 50

* quadrature LO, I leads Q by a quarter period
vlo_i_p lo_i_p_src 0 pulse(0 {vddlo} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_i_n lo_i_n_src 0 pulse({vddlo} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_q_p lo_q_p_src 0 pulse(0 {vddlo} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_q_n lo_q_n_src 0 pulse({vddlo} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rlo_i_p lo_i_p_src lo_i_p 100
rlo_i_n lo_i_n_src lo_i_n 100
rlo_q_p lo_q_p_src lo_q_p 100
rlo_q_n lo_q_n_src lo_q_n 100

xdut rf lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vcm ibias en vdd vdd_lo 0 gurquad

* channel filter load
cif_i_p if_i_p 0 1p
cif_i_n if_i_n 0 1p
cif_q_p if_q_p 0 1p
cif_q_n if_q_n 0 1p
rif_i if_i_p if_i_n 20k
rif_q if_q_p if_q_n 20k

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

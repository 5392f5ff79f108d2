* Gurquad core bench: switch currents into the two TIAs, tone at LO + 20 MHz
.include circuits/tia.spice
.include circuits/ota_amplifier.spice
.include circuits/ota_cmfb.spice
.include circuits/ota_sinks.spice
.include circuits/ota.spice
.include circuits/bias.spice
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

* coupling capacitor, core and wire loads as in the mixer
xfront rf lo_i_p lo_i_n lo_q_p lo_q_n x_ip x_in x_qp x_qn vdd_lo 0 gurquad_front

* switch currents, front outputs to TIA inputs
vsense_ip x_ip tia_ip 0
vsense_in x_in tia_in 0
vsense_qp x_qp tia_qp 0
vsense_qn x_qn tia_qn 0

xtia_i tia_ip tia_in if_i_p if_i_n vcm ib_i vdd 0 tia
xtia_q tia_qp tia_qn if_q_p if_q_n vcm ib_q vdd 0 tia
xbias ibias en ib_i ib_q vdd 0 bias

* channel filter load
xload_i if_i_p if_i_n 0 bench_load
xload_q if_q_p if_q_n 0 bench_load

.save i(vsense_ip) i(vsense_in) i(vsense_qp) i(vsense_qn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 105n 0 2p
wrdata core.dat i(vsense_ip) i(vsense_in) i(vsense_qp) i(vsense_qn)
.endc
.end

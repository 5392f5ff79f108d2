* Gurquad core bench: switch currents into the two TIAs, tone at LO + 20 MHz
.include circuits/tia.spice
.include circuits/ota.spice
.include circuits/bias.spice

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

* RF source, 50 ohm, and CC 20 pF in two plates
vrf rf_src 0 sin(0 {vrf} {frf})
rrf rf_src rf 50
xcc1 rf rfx cap_cmim w=81u l=81u
xcc2 rf rfx cap_cmim w=81u l=81u

* quadrature LO, I leads Q by a quarter period
vlo_i_p lo_i_p_src 0 pulse(0 {vddlo} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_i_n lo_i_n_src 0 pulse({vddlo} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_q_p lo_q_p_src 0 pulse(0 {vddlo} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_q_n lo_q_n_src 0 pulse({vddlo} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rlo_i_p lo_i_p_src lo_i_p 100
rlo_i_n lo_i_n_src lo_i_n 100
rlo_q_p lo_q_p_src lo_q_p 100
rlo_q_n lo_q_n_src lo_q_n 100

xdut rfx lo_i_p lo_i_n lo_q_p lo_q_n x_ip x_in x_qp x_qn vdd_lo 0 switch_core

* switch currents, core outputs to TIA inputs
vsense_ip x_ip tia_ip 0
vsense_in x_in tia_in 0
vsense_qp x_qp tia_qp 0
vsense_qn x_qn tia_qn 0

* estimated wire loads, RF node and TIA inputs
cwire_rf rfx 0 30f
cwire_ip tia_ip 0 20f
cwire_in tia_in 0 20f
cwire_qp tia_qp 0 20f
cwire_qn tia_qn 0 20f

xtia_i tia_ip tia_in if_i_p if_i_n vcm ib_i vdd 0 tia
xtia_q tia_qp tia_qn if_q_p if_q_n vcm ib_q vdd 0 tia
xbias ibias en ib_i ib_q vdd 0 bias

* channel filter load
cif_i_p if_i_p 0 1p
cif_i_n if_i_n 0 1p
cif_q_p if_q_p 0 1p
cif_q_n if_q_n 0 1p
rif_i if_i_p if_i_n 20k
rif_q if_q_p if_q_n 20k

.save i(vsense_ip) i(vsense_in) i(vsense_qp) i(vsense_qn)

.control
set wr_singlescale
set wr_vecnames
tran 1p 105n 0 2p
wrdata core.dat i(vsense_ip) i(vsense_in) i(vsense_qp) i(vsense_qn)
.endc
.end

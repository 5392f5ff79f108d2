* Gurquad top: coupling capacitor, switch core, two TIAs, bias
.subckt gurquad rf lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vcm ibias en vdd vdd_lo vss
xfront rf lo_i_p lo_i_n lo_q_p lo_q_n x_ip x_in x_qp x_qn vdd_lo vss gurquad_front
xtia_i x_ip x_in if_i_p if_i_n vcm ib_i vdd vss tia
xtia_q x_qp x_qn if_q_p if_q_n vcm ib_q vdd vss tia
xbias ibias en ib_i ib_q vdd vss bias
.ends gurquad

* RF side up to the TIA inputs, apart so the loop bench can open one TIA
.subckt gurquad_front rf lo_i_p lo_i_n lo_q_p lo_q_n x_ip x_in x_qp x_qn vdd_lo vss

* CC 20 pF, two plates of 10 pF
xcc1 rf rfx cap_cmim w=81u l=81u
xcc2 rf rfx cap_cmim w=81u l=81u

xcore rfx lo_i_p lo_i_n lo_q_p lo_q_n x_ip x_in x_qp x_qn vdd_lo vss switch_core

* estimated wire loads, RF node and TIA inputs
cwire_rf rfx vss 30f
cwire_ip x_ip vss 20f
cwire_in x_in vss 20f
cwire_qp x_qp vss 20f
cwire_qn x_qn vss 20f
.ends gurquad_front

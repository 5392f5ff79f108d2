* Gurquad model: Verilog-A switches and OTAs with the kit's passives
* The bench writes the .model cards gurquad_switch_fit and gurquad_ota_fit from its fit.

* RF side: CC and the wire loads as in gurquad_front, switches driven at their gates
.subckt model_front rf x_ip x_in x_qp x_qn g_ip g_qp g_in g_qn vss core_rf=0

* CC 20 pF, two plates of 10 pF
xcc1 rf rfx cap_cmim w=81u l=81u
xcc2 rf rfx cap_cmim w=81u l=81u

nsw_ip rfx g_ip x_ip vss gurquad_switch_fit
nsw_qp rfx g_qp x_qp vss gurquad_switch_fit
nsw_in rfx g_in x_in vss gurquad_switch_fit
nsw_qn rfx g_qn x_qn vss gurquad_switch_fit

* the core's RF node beyond its four switches, fitted with them
ccore_rf rfx vss {core_rf}

* estimated wire loads, RF node and TIA inputs
cwire_rf rfx vss 30f
cwire_ip x_ip vss 20f
cwire_in x_in vss 20f
cwire_qp x_qp vss 20f
cwire_qn x_qn vss 20f
.ends model_front

* TIA: OTA macromodel in the kit's RF, CF and Cin
.subckt model_tia in_p in_n out_p out_n vcm vss
nota in_p in_n out_p out_n vcm vss gurquad_ota_fit
xnet in_p in_n out_p out_n vss tia_network
.ends model_tia

* Gurquad TIA two-tone bench: the I TIA alone, differential current tones at 3 and 5 MHz
.include circuits/ota.spice
.include circuits/tia.spice
.include benches/sources.spice

* Each tone is about 105 mV at the outputs, the level of the mixer's two-tone run at -25 dBm.
* The source between the inputs is 8 (RS + Rin) with the 35 ohm Rin of ss_hot.
.param itone=106u rsource={8*(50+35)}

* supplies, bias reference, common mode and enable
vdd vdd 0 {vdd}
xreference ibias vcm vdd 0 bench_reference
ren vdd en 1k
xbias ibias en ib_i ib_q vdd 0 bias

* I TIA behind the source, with the tones between its inputs
rsource_i x_ip x_in {rsource}
itone_low x_in x_ip sin(0 {itone} 3meg)
itone_high x_in x_ip sin(0 {itone} 5meg)
xtia_i x_ip x_in if_i_p if_i_n vcm ib_i vdd 0 tia

* Q TIA idle behind the same source
rsource_q x_qp x_qn {rsource}
xtia_q x_qp x_qn if_q_p if_q_n vcm ib_q vdd 0 tia

* channel filter load
xload_i if_i_p if_i_n 0 bench_load
xload_q if_q_p if_q_n 0 bench_load

.save v(if_i_p) v(if_i_n) @n.xtia_i.xota.xamp.xm6a.nsg13_lv_nmos[vdss] @n.xtia_i.xota.xamp.xm6b.nsg13_lv_nmos[vdss]

.control
set wr_singlescale
set wr_vecnames
tran 0.2n 1.3u 0 0.5n
wrdata tiatone.dat v(if_i_p) v(if_i_n) @n.xtia_i.xota.xamp.xm6a.nsg13_lv_nmos[vdss] @n.xtia_i.xota.xamp.xm6b.nsg13_lv_nmos[vdss]
.endc
.end

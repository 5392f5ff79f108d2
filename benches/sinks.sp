* Gurquad input sinks: both sink currents with their drains at the TIA input level
.include circuits/bias.spice
.include circuits/ota_sinks.spice
.include circuits/tia.spice
.include benches/sources.spice

vdd vdd 0 {vdd}

* bias reference and enable, the bias block as in the mixer
xreference ibias vcm vdd 0 bench_reference
ren vdd en 1k
xbias ibias en ib_i ib_q vdd 0 bias

* The amplifier's bias diode mb is not in this cell, so a copy of it sets ib as in the OTA.
* The Q output gets its own copy so that both bias sinks stay saturated.
xmb_i ib_i ib_i vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4
xmb_q ib_q ib_q vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4

xdut in_p in_n ib_i vdd 0 ota_sinks

* Each input hangs from the output common mode (0.3 V, held by the CMFB at vcm) through one RF,
* as in the TIA, so the drains settle at the input level that the sink current itself sets.
vout_p out_p 0 0.3
vout_n out_n 0 0.3
xrf_p out_p in_p 0 tia_rf
xrf_n out_n in_n 0 tia_rf

.nodeset v(in_p)=0.2 v(in_n)=0.2

.control
op
let sink_p = -1000 * i(vout_p)
let sink_n = -1000 * i(vout_n)
let level_p = v(in_p)
let level_n = v(in_n)
echo "sink_ma = $&sink_p"
echo "sink_ma = $&sink_n"
echo "input_level_v = $&level_p"
echo "input_level_v = $&level_n"
.endc
.end

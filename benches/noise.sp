* Gurquad noise bench: OTA input noise at 1 MHz, Rin at the RF tone, RF at the corner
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

* One TIA for .noise, built as tia is but from the OTA's amplifier and CMFB alone, so that
* the 0 V probe vnoise can sit in series with the OTA's in_p gate and the sinks stay out of en.
* Output noise referred to vnoise is the OTA's differential input voltage noise. Noiseless DC
* sinks, set from the mixer's operating point, hold the TIA at its real bias. The bench
* resistors are noiseless, so the output sum holds the OTA, its bias block and the network,
* and the post-script takes RF out of it.
iref_n vdd ibias_n 50u
rref_n vdd ibias_n 1meg noisy=0
cref_n vdd ibias_n 1p
vcm_n vcm_n_src 0 0.3
rcm_n vcm_n_src vcm_n 10k noisy=0
ren_n vdd en_n 1k noisy=0
* spare sink to vdd
xbias_n ibias_n en_n ib_n vdd vdd 0 bias

vnoise gate_p in_p dc 0 ac 1
xamp_n gate_p in_n out_p out_n pull_n ib_n vdd 0 ota_amplifier
xcmfb_n out_p out_n vcm_n pull_n ib_n vdd 0 ota_cmfb
isink_p in_p 0 dc 200u
isink_n in_n 0 dc 200u
xnet in_p in_n out_p out_n 0 tia_network

* The OTA's own sinks on the same bias, drains held at the TIA input level through 1 ohm,
* so that their differential noise current reads as volts at sink_p, sink_n.
xsinks_n sink_p sink_n ib_n vdd 0 ota_sinks
rsink_p sink_p hold 1 noisy=0
rsink_n sink_n hold 1 noisy=0
vhold hold 0 0.2

* The time-averaged source is 4(RS + Rin) a side, 624 ohm between the inputs at Rin = 28 ohm.
* It is fixed because en moves by less than 0.2 % between Rin = 20 and 80 ohm.
rsrc in_p in_n 624 noisy=0
cout_p out_p 0 1p
cout_n out_n 0 1p
rout out_p out_n 20k noisy=0

* The whole deck's operating point fails at ss_cold without a start near the common mode.
.nodeset v(in_p)=0.2 v(in_n)=0.2 v(out_p)=0.3 v(out_n)=0.3 v(gate_p)=0.2

* one RF resistor, biased midway between the input and output levels, for its value at the corner
vrf_probe rf_a rf_b dc 0 ac 1
vrf_cm rf_b 0 0.25
xrf_probe rf_a rf_b 0 tia_rf

.control
set wr_singlescale
set wr_vecnames

* sink current and input level of the mixer's I TIA
op
let sink_current = @n.xdut.xtia_i.xota.xsinks.xms_p.nsg13_lv_nmos[ids]
let input_level = v(xdut.x_ip)
alter isink_p dc = $&sink_current
alter isink_n dc = $&sink_current
alter vhold dc = $&input_level

ac dec 10 100k 10meg
let rf_real = real(-i(vrf_probe))
let rf_imag = imag(-i(vrf_probe))
wrdata rf.dat rf_real rf_imag

noise v(out_p,out_n) vnoise dec 10 100k 10meg 1
setplot noise1
wrdata noise.dat onoise_spectrum inoise_spectrum onoise_n.xnet.xrf_p.xr.nr1 onoise_n.xnet.xrf_n.xr.nr1

noise v(sink_p,sink_n) vnoise dec 10 100k 10meg 1
setplot noise3
wrdata sink.dat onoise_spectrum

save v(xdut.xfront.rfx) i(vrf)
tran 1p 65n 0 2p
wrdata rin.dat v(xdut.xfront.rfx) i(vrf)
.endc
.end

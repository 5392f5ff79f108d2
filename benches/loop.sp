* Gurquad OTA loop gain: Middlebrook double injection at the I OTA outputs
.include circuits/switch_core.spice
.include circuits/bias.spice
.include circuits/ota_amplifier.spice
.include circuits/ota_cmfb.spice
.include circuits/ota_sinks.spice
.include circuits/ota.spice
.include circuits/tia.spice
.include circuits/gurquad.spice
.include benches/sources.spice

* the three copies need more Newton steps for their operating point at ss_cold
.options itl1=500

.param rin_low=15

* I TIA opened between the OTA outputs (y) and the CMFB sense, network and loads (x)
* The input sinks and the wire loads stay in, so the open loop sits at the closed OTA's operating point.
.subckt opened_tia in_p in_n x_p x_n vcm ib vdd vss drive_vp drive_vn drive_ip drive_in
xamp in_p in_n y_p y_n pull ib vdd vss ota_amplifier
xcmfb x_p x_n vcm pull ib vdd vss ota_cmfb
xsinks in_p in_n ib vdd vss ota_sinks
xwires in_p in_n x_p x_n pull ib vss ota_wires
einj_p x_p y_p drive_vp 0 1
einj_n x_n y_n drive_vn 0 1
ginj_p 0 x_p drive_ip 0 1
ginj_n 0 x_n drive_in 0 1
xnet in_p in_n x_p x_n vss tia_network
.ends opened_tia

* bias reference, common mode, enable and channel-filter loads
.subckt bench_sources ibias vcm en if_i_p if_i_n if_q_p if_q_n vdd vss
xreference ibias vcm vdd vss bench_reference
ren vdd en 1k
xload_i if_i_p if_i_n vss bench_load
xload_q if_q_p if_q_n vss bench_load
.ends bench_sources

* switch front with static LO levels behind 100 ohm, RF source 50 ohm
.subckt front_case lo_i_p lo_i_n lo_q_p lo_q_n vdd vdd_lo vss drive_vp drive_vn drive_ip drive_in
rrf rf vss 50
rlo_i_p lo_i_p lo_i_p_pin 100
rlo_i_n lo_i_n lo_i_n_pin 100
rlo_q_p lo_q_p lo_q_p_pin 100
rlo_q_n lo_q_n lo_q_n_pin 100
xfront rf lo_i_p_pin lo_i_n_pin lo_q_p_pin lo_q_n_pin x_ip x_in x_qp x_qn vdd_lo vss gurquad_front
xi x_ip x_in x_p x_n vcm ib_i vdd vss drive_vp drive_vn drive_ip drive_in opened_tia
xq x_qp x_qn if_q_p if_q_n vcm ib_q vdd vss tia
xbias ibias en ib_i ib_q vdd vss bias
xsources ibias vcm en x_p x_n if_q_p if_q_n vdd vss bench_sources
.ends front_case

* time-averaged source in place of the front, 4 (RS + Rin) a side with the lowest Rin of the corners (ff_cold)
.subckt averaged_case vdd vss drive_vp drive_vn drive_ip drive_in
rsource x_ip x_in {8 * (50 + rin_low)}
xi x_ip x_in x_p x_n vcm ib_i vdd vss drive_vp drive_vn drive_ip drive_in opened_tia
xq x_qp x_qn if_q_p if_q_n vcm ib_q vdd vss tia
xbias ibias en ib_i ib_q vdd vss bias
xsources ibias vcm en x_p x_n if_q_p if_q_n vdd vss bench_sources
.ends averaged_case

vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vddlo}

* injection drives, one unit each, set by alter for each run
vdrive_vp drive_vp 0 dc 0 ac 0
vdrive_vn drive_vn 0 dc 0 ac 0
vdrive_ip drive_ip 0 dc 0 ac 0
vdrive_in drive_in 0 dc 0 ac 0

* switches open, I+ closed onto the source, averaged source
xopen 0 0 0 0 vdd vdd_lo 0 drive_vp drive_vn drive_ip drive_in front_case
xclosed vdd_lo 0 0 vdd_lo vdd vdd_lo 0 drive_vp drive_vn drive_ip drive_in front_case
xaveraged vdd 0 drive_vp drive_vn drive_ip drive_in averaged_case

.control
set wr_singlescale
set wr_vecnames
set probes = ( drive_ip drive_in xopen.x_p xopen.x_n xopen.xi.y_p xopen.xi.y_n e.xopen.xi.einj_p#branch e.xopen.xi.einj_n#branch xclosed.x_p xclosed.x_n xclosed.xi.y_p xclosed.xi.y_n e.xclosed.xi.einj_p#branch e.xclosed.xi.einj_n#branch xaveraged.x_p xaveraged.x_n xaveraged.xi.y_p xaveraged.xi.y_n e.xaveraged.xi.einj_p#branch e.xaveraged.xi.einj_n#branch )

* differential voltage
alter vdrive_vp acmag=0.5
alter vdrive_vn acmag=-0.5
alter vdrive_ip acmag=0
alter vdrive_in acmag=0
ac dec 40 10 10g
wrdata loop_dv.dat $probes

* differential current
alter vdrive_vp acmag=0
alter vdrive_vn acmag=0
alter vdrive_ip acmag=0.5
alter vdrive_in acmag=-0.5
ac dec 40 10 10g
wrdata loop_di.dat $probes

* common-mode voltage
alter vdrive_vp acmag=0.5
alter vdrive_vn acmag=0.5
alter vdrive_ip acmag=0
alter vdrive_in acmag=0
ac dec 40 10 10g
wrdata loop_cv.dat $probes

* common-mode current
alter vdrive_vp acmag=0
alter vdrive_vn acmag=0
alter vdrive_ip acmag=0.5
alter vdrive_in acmag=0.5
ac dec 40 10 10g
wrdata loop_ci.dat $probes
.endc
.end

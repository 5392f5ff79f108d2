* Gurquad OTA common-mode loops: CMFB broken at the pull-down gates, and both loops at the outputs
.include circuits/switch_core.spice
.include circuits/bias.spice
.include circuits/ota_amplifier.spice
.include circuits/ota_cmfb.spice
.include circuits/ota_sinks.spice
.include circuits/ota.spice
.include circuits/tia.spice
.include circuits/gurquad.spice
.include benches/sources.spice

* more Newton steps for the operating point at ss_cold
.options itl1=500

* I TIA opened at the pull-down gates (pull_y the CMFB output, pull_x the gates)
* and between the OTA outputs (y) and the CMFB sense, network and loads (x)
* The input sinks and the wire loads stay in, so the open loops sit at the closed OTA's operating point.
.subckt opened_tia in_p in_n x_p x_n vcm ib vdd vss drive_pv drive_pi drive_vp drive_vn drive_ip drive_in
xamp in_p in_n y_p y_n pull_x ib vdd vss ota_amplifier
xcmfb x_p x_n vcm pull_y ib vdd vss ota_cmfb
xsinks in_p in_n ib vdd vss ota_sinks
xwires in_p in_n x_p x_n pull_x ib vss ota_wires
epull pull_x pull_y drive_pv 0 1
gpull 0 pull_x drive_pi 0 1
einj_p x_p y_p drive_vp 0 1
einj_n x_n y_n drive_vn 0 1
ginj_p 0 x_p drive_ip 0 1
ginj_n 0 x_n drive_in 0 1
xnet in_p in_n x_p x_n vss tia_network
.ends opened_tia

vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vddlo}

* bias reference, common mode and enable
xreference ibias vcm vdd 0 bench_reference
ren vdd en 1k

* switches open: every LO input low behind 100 ohm, RF source 50 ohm
rrf rf 0 50
xlo lo_i_p lo_i_n lo_q_p lo_q_n 0 bench_lo_low

* injection drives, one unit each, set by alter for each run
vdrive_pv drive_pv 0 dc 0 ac 0
vdrive_pi drive_pi 0 dc 0 ac 0
vdrive_vp drive_vp 0 dc 0 ac 0
vdrive_vn drive_vn 0 dc 0 ac 0
vdrive_ip drive_ip 0 dc 0 ac 0
vdrive_in drive_in 0 dc 0 ac 0

xfront rf lo_i_p lo_i_n lo_q_p lo_q_n x_ip x_in x_qp x_qn vdd_lo 0 gurquad_front
xi x_ip x_in if_i_p if_i_n vcm ib_i vdd 0 drive_pv drive_pi drive_vp drive_vn drive_ip drive_in opened_tia
xq x_qp x_qn if_q_p if_q_n vcm ib_q vdd 0 tia
xbias ibias en ib_i ib_q vdd 0 bias

* channel filter load
xload_i if_i_p if_i_n 0 bench_load
xload_q if_q_p if_q_n 0 bench_load

.control
set wr_singlescale
set wr_vecnames

* CMFB: voltage, then current at the pull-down gates
alter vdrive_pv acmag=1
ac dec 40 10 10g
wrdata cmfb_pv.dat drive_pi xi.pull_x xi.pull_y i(e.xi.epull)
alter vdrive_pv acmag=0
alter vdrive_pi acmag=1
ac dec 40 10 10g
wrdata cmfb_pi.dat drive_pi xi.pull_x xi.pull_y i(e.xi.epull)
alter vdrive_pi acmag=0

* both loops: common-mode voltage, then current at the OTA outputs
alter vdrive_vp acmag=0.5
alter vdrive_vn acmag=0.5
ac dec 40 10 10g
wrdata cmfb_cv.dat drive_ip drive_in if_i_p if_i_n xi.y_p xi.y_n i(e.xi.einj_p) i(e.xi.einj_n)
alter vdrive_vp acmag=0
alter vdrive_vn acmag=0
alter vdrive_ip acmag=0.5
alter vdrive_in acmag=0.5
ac dec 40 10 10g
wrdata cmfb_ci.dat drive_ip drive_in if_i_p if_i_n xi.y_p xi.y_n i(e.xi.einj_p) i(e.xi.einj_n)
.endc
.end

* Gurquad enable: supply up, both TIAs parked at vdd, gurquad_ctrl raises en, then the LO and ready
.include circuits/ota.spice
.include circuits/tia.spice
.include circuits/gurquad.spice
.include benches/sources.spice

* the parked operating point floats on leakage and needs many Newton steps
.options itl1=5000

.param flo=2.4g tlo={1/flo} tedge=30p
.param tclk=31.25n trelease=50n trequest=100n

vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vddlo}
xreference ibias vcm vdd 0 bench_reference

* controller clock, reset and request, each changing between clock edges
vclk clk_a 0 pulse(0 1 {tclk/2} 100p 100p {tclk/2-100p} {tclk})
vrst rst_a 0 pwl(0 0 {trelease} 0 {trelease+100p} 1)
vreq req_a 0 pwl(0 0 {trequest} 0 {trequest+100p} 1)
abridge [clk_a rst_a req_a] [clk rst_n enable_req] logic_in
.model logic_in adc_bridge in_low=0.5 in_high=0.5

actrl [clk rst_n enable_req] [bias_en lo_en ready] gurquad_ctrl
.model gurquad_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/gurquad_ctrl_cosim.vvp"]

* bias_en at vdd level drives en behind 1 kohm, lo_en and ready at 1 V
aen [bias_en] [en_src] logic_vdd
.model logic_vdd dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p
ren en_src en 1k
astate [lo_en ready] [lo_run ready_a] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0 t_rise=100p t_fall=100p

* LO sources gated by lo_en: lo_time counts nanoseconds of lo_en, so the waves start on their own
* first edge and stand still before it. No pulse sources, whose edge breakpoints would cost
* LO-rate time steps over the whole count.
blo_time 0 lo_time i=v(lo_run)
clo_time lo_time 0 1n
rlo_time lo_time 0 1g
.func lo_phase(u) {u - floor(u)}
.func lo_wave(u) {min(1, max(0, min(lo_phase(u)*tlo/tedge, (tlo/2 + tedge - lo_phase(u)*tlo)/tedge)))}
blo_i_p lo_i_p_src 0 v={vddlo}*v(lo_run)*lo_wave(v(lo_time)*1n/tlo)
blo_i_n lo_i_n_src 0 v={vddlo}*v(lo_run)*lo_wave(v(lo_time)*1n/tlo + 0.5)
blo_q_p lo_q_p_src 0 v={vddlo}*v(lo_run)*lo_wave(v(lo_time)*1n/tlo - 0.25)
blo_q_n lo_q_n_src 0 v={vddlo}*v(lo_run)*lo_wave(v(lo_time)*1n/tlo + 0.25)
rlo_i_p lo_i_p_src lo_i_p 100
rlo_i_n lo_i_n_src lo_i_n 100
rlo_q_p lo_q_p_src lo_q_p 100
rlo_q_n lo_q_n_src lo_q_n 100

* RF source 50 ohm
rrf rf 0 50

xdut rf lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vcm ibias en vdd vdd_lo 0 gurquad

* channel filter load
xload_i if_i_p if_i_n 0 bench_load
xload_q if_q_p if_q_n 0 bench_load

* TIA inputs and outputs parked at vdd for the operating point
.ic v(if_i_p)={vdd} v(if_i_n)={vdd} v(if_q_p)={vdd} v(if_q_n)={vdd}
.ic v(xdut.x_ip)={vdd} v(xdut.x_in)={vdd} v(xdut.x_qp)={vdd} v(xdut.x_qn)={vdd}

* the run stops about 12 ns after ready, with the LO running
rready_late ready_a ready_late 1k
cready_late ready_late 0 5p

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(en) v(lo_run) v(ready_a) v(lo_i_p) v(lo_q_n) v(ready_late)

.control
set wr_singlescale
set wr_vecnames
stop when v(ready_late) > 0.9
tran 1n 3u 0 5n
wrdata enable.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) v(en) v(lo_run) v(ready_a) v(lo_i_p) v(lo_q_n)
.endc
.end

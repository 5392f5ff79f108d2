* Gurquad two-tone bench: tones at LO + 3 and LO + 5 MHz at -25 and -19 dBm, 150 ns settling, 1 us window
.include circuits/ota.spice
.include circuits/tia.spice
.include circuits/gurquad.spice
.include benches/sources.spice

.param flo=2.4g tlo={1/flo} tedge=30p

* available power of each tone in dBm, and its open-circuit amplitude behind 50 ohm
.param ptone=-25
.param vtone={2*sqrt(2*50*1e-3*pwr(10, ptone/10))}
.csparam tone_dbm={ptone}
.csparam tone_mv={1e3*vtone}

* supplies, bias reference, common mode and enable
vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vddlo}
xreference ibias vcm vdd 0 bench_reference
ren vdd en 1k

* RF source, two tones in series behind 50 ohm
vrf_low rf_src rf_mid sin(0 {vtone} {flo+3meg})
vrf_high rf_mid 0 sin(0 {vtone} {flo+5meg})
rrf rf_src rf 50

* quadrature LO
xlo lo_i_p lo_i_n lo_q_p lo_q_n 0 bench_lo

xdut rf lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vcm ibias en vdd vdd_lo 0 gurquad

* channel filter load
xload_i if_i_p if_i_n 0 bench_load
xload_q if_q_p if_q_n 0 bench_load

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

.control
set wr_singlescale
set wr_vecnames
* Each level is a fresh transient from the operating point. Points before 90 ns are not kept,
* since the post-script's earliest window opens at 100 ns.
foreach level -25 -19
  alterparam ptone = $level
  reset
  print tone_dbm tone_mv
  tran 1p 1150n 90n 2p
  set file = twotone_{$level}.dat
  wrdata $file v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
  destroy all
end
.endc
.end

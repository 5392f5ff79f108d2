* Gurquad compression bench: tone at LO + 20 MHz stepped from -40 to -3 dBm, 105 ns settling, one IF period each
.include circuits/ota.spice
.include circuits/tia.spice
.include circuits/gurquad.spice
.include benches/sources.spice

.param flo=2.4g tlo={1/flo} tedge=30p frf={flo+20meg}

* available power of the tone in dBm, and its open-circuit amplitude behind 50 ohm
.param ptone=-40
.param vtone={2*sqrt(2*50*1e-3*pwr(10, ptone/10))}

* supplies, bias reference, common mode and enable
vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vddlo}
xreference ibias vcm vdd 0 bench_reference
ren vdd en 1k

* RF source, 50 ohm
vrf rf_src 0 sin(0 {vtone} {frf})
rrf rf_src rf 50

* quadrature LO
xlo lo_i_p lo_i_n lo_q_p lo_q_n 0 bench_lo

xdut rf lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vcm ibias en vdd vdd_lo 0 gurquad

* channel filter load
xload_i if_i_p if_i_n 0 bench_load
xload_q if_q_p if_q_n 0 bench_load

.save v(rf_src) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

.control
set wr_singlescale
set wr_vecnames
* Each level is a fresh transient from the operating point. Points before 90 ns are not kept,
* since the post-script's earliest window opens at 95 ns.
foreach level -40 -30 -20 -16 -13 -11 -9 -7 -5 -3
  alterparam ptone = $level
  reset
  tran 1p 155n 90n 2p
  set file = compression_{$level}.dat
  wrdata $file v(rf_src) v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
  echo "tone_dbm = $level"
  destroy all
end
.endc
.end

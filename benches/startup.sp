* Gurquad start-up: supplies, reference and common mode ramp from zero in 10 us, LO stopped
.include circuits/ota.spice
.include circuits/tia.spice
.include circuits/gurquad.spice
.include benches/sources.spice

.param ramp=10u

* supplies, bias reference and common mode, all ramped
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vddlo vdd_lo 0 pwl(0 0 {ramp} {vddlo})
iref vdd ibias pwl(0 0 {ramp} 50u)
rref vdd ibias 1meg
cref vdd ibias 1p
vcm vcm_src 0 pwl(0 0 {ramp} 0.3)
rcm vcm_src vcm 10k
ren vdd en 1k

* LO held low behind 100 ohm, RF source 50 ohm
xlo lo_i_p lo_i_n lo_q_p lo_q_n 0 bench_lo_low
rrf rf 0 50

xdut rf lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vcm ibias en vdd vdd_lo 0 gurquad

* channel filter load
xload_i if_i_p if_i_n 0 bench_load
xload_q if_q_p if_q_n 0 bench_load

.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)

.control
set wr_singlescale
set wr_vecnames
tran 2n 12u 0 10n uic
wrdata startup.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n)
.endc
.end

* Gurquad bias mirror
.subckt bias ibias en ib_i ib_q vdd vss

* reference diode, connected whatever en does
xdiode ibias ibias vss vss sg13_lv_nmos w=80u l=8u ng=8

* gate line: passed with en high, pulled to vss with en low
xpass ibias en gate vss sg13_lv_nmos w=4u l=0.13u ng=1
xpull gate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvn en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvp en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* 50 uA sinks, 1:1; 640 um2 each keeps I against Q within 0.2 % sigma
xsink_i ib_i gate vss vss sg13_lv_nmos w=80u l=8u ng=8
xsink_q ib_q gate vss vss sg13_lv_nmos w=80u l=8u ng=8
.ends bias

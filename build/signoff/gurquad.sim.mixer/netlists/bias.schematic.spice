* bias
.subckt bias ibias en ib_i ib_q vdd vss
xdiode ibias ibias vss vss sg13_lv_nmos w=20u l=2u ng=4
xpass ibias en gate vss sg13_lv_nmos w=4u l=0.13u ng=1
xpull gate en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvn en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvp en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xsink_i ib_i gate vss vss sg13_lv_nmos w=20u l=2u ng=4
xsink_q ib_q gate vss vss sg13_lv_nmos w=20u l=2u ng=4
.ends bias

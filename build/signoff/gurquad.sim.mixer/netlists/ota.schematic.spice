* ota
.subckt ota in_p in_n out_p out_n vcm ib vdd vss
xmb ib ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2
xm5 tail ib vdd vdd sg13_lv_pmos w=400u l=0.5u ng=40
xm1 d1 in_p tail tail sg13_lv_pmos w=3760u l=1u ng=94
xm2 d2 in_n tail tail sg13_lv_pmos w=3760u l=1u ng=94
xm3 d1 lg vss vss sg13_lv_nmos w=100u l=2u ng=10
xm4 d2 lg vss vss sg13_lv_nmos w=100u l=2u ng=10
xra1 d1 lg vss rppd w=2u l=11.5u
xra2 d2 lg vss rppd w=2u l=11.5u
xm6a out_p d1 vss vss sg13_lv_nmos w=80u l=2u ng=8
xm6b out_n d2 vss vss sg13_lv_nmos w=80u l=2u ng=8
xm7a out_p ib vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20
xm7b out_n ib vdd vdd sg13_lv_pmos w=200u l=0.5u ng=20
xrza d1 za vss rppd w=2u l=1.15u
xcca za out_p cap_cmim w=50u l=50u
xrzb d2 zb vss rppd w=2u l=1.15u
xccb zb out_n cap_cmim w=50u l=50u
xm8a out_p c2 vss vss sg13_lv_nmos w=20u l=0.5u ng=2
xm8b out_n c2 vss vss sg13_lv_nmos w=20u l=0.5u ng=2
xrs1 out_p cms vss rppd w=1u l=38u
xrs2 out_n cms vss rppd w=1u l=38u
xm9 ctail ib vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2
xm10 c1 cms ctail ctail sg13_lv_pmos w=40u l=0.5u ng=4
xm11 c2 vcm ctail ctail sg13_lv_pmos w=40u l=0.5u ng=4
xm12 c1 c1 vss vss sg13_lv_nmos w=10u l=0.5u ng=1
xm13 c2 c1 vss vss sg13_lv_nmos w=10u l=0.5u ng=1
.ends ota

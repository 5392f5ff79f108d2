* The cells of bench mixer
* switch_core
.subckt nand2 out top bottom vdd vss
xpt out top vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xpb out bottom vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xnt out top mid vss sg13_lv_nmos w=8u l=0.13u ng=2
xnb mid bottom vss vss sg13_lv_nmos w=8u l=0.13u ng=2
.ends nand2

.subckt inv_driver out in vdd vss
xp out in vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6
xn out in vss vss sg13_lv_nmos w=12u l=0.13u ng=3
.ends inv_driver

.subckt switch_core rf lo_i_p lo_i_n lo_q_p lo_q_n x_ip x_in x_qp x_qn vdd_lo vss
xnand_ip nand_ip lo_i_p lo_q_n vdd_lo vss nand2
xinv_ip g_ip nand_ip vdd_lo vss inv_driver
xnand_qp nand_qp lo_q_p lo_i_p vdd_lo vss nand2
xinv_qp g_qp nand_qp vdd_lo vss inv_driver
xnand_in nand_in lo_i_n lo_q_p vdd_lo vss nand2
xinv_in g_in nand_in vdd_lo vss inv_driver
xnand_qn nand_qn lo_q_n lo_i_n vdd_lo vss nand2
xinv_qn g_qn nand_qn vdd_lo vss inv_driver
xsw_ip rf g_ip x_ip vss sg13_lv_nmos w=64u l=0.13u ng=8
xsw_qp rf g_qp x_qp vss sg13_lv_nmos w=64u l=0.13u ng=8
xsw_in rf g_in x_in vss sg13_lv_nmos w=64u l=0.13u ng=8
xsw_qn rf g_qn x_qn vss sg13_lv_nmos w=64u l=0.13u ng=8
cwire_ip g_ip vss 8f
cwire_qp g_qp vss 8f
cwire_in g_in vss 8f
cwire_qn g_qn vss 8f
.ends switch_core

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

* Gurquad switch core: four 25 % phase drivers and the switch quad
.subckt switch_core rf lo_i_p lo_i_n lo_q_p lo_q_n x_ip x_in x_qp x_qn vdd_lo vss

* phase I+ = I and not Q, starts on I
xnand_ip nand_ip lo_i_p lo_q_n vdd_lo vss nand2
xinv_ip g_ip nand_ip vdd_lo vss inv_driver

* phase Q+ = Q and I, starts on Q
xnand_qp nand_qp lo_q_p lo_i_p vdd_lo vss nand2
xinv_qp g_qp nand_qp vdd_lo vss inv_driver

* phase I- = not I and Q, starts on not I
xnand_in nand_in lo_i_n lo_q_p vdd_lo vss nand2
xinv_in g_in nand_in vdd_lo vss inv_driver

* phase Q- = not Q and not I, starts on not Q
xnand_qn nand_qn lo_q_n lo_i_n vdd_lo vss nand2
xinv_qn g_qn nand_qn vdd_lo vss inv_driver

* switches, 8 cells of 8/0.13 um each
xsw_ip rf g_ip x_ip vss sg13_lv_nmos w=64u l=0.13u ng=8
xsw_qp rf g_qp x_qp vss sg13_lv_nmos w=64u l=0.13u ng=8
xsw_in rf g_in x_in vss sg13_lv_nmos w=64u l=0.13u ng=8
xsw_qn rf g_qn x_qn vss sg13_lv_nmos w=64u l=0.13u ng=8
.ends switch_core

* NAND2, input top starts the pulse and input bottom ends it
* The nMOS are strong against xpb on purpose. The output falls faster than it
* rises, which widens the pulse, and the skew grows at ss_hot, where it makes up
* for the switch's late turn-on (gate windows of 25.4 to 25.6 % at ss_hot and
* 26.8 to 27.0 % at tt, mixer bench, extracted core).
.subckt nand2 out top bottom vdd vss
* drives no edge, only holds the output high while top is low
xpt out top vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpb out bottom vdd vdd sg13_lv_pmos w=22u l=0.13u ng=6
xnt out top mid vss sg13_lv_nmos w=14u l=0.13u ng=4
* wider than xnt, since its drain stays off the output
xnb mid bottom vss vss sg13_lv_nmos w=28u l=0.13u ng=8
.ends nand2

* switch gate driver, 46 ps edges at ss_hot into a switch and its wiring (mixer bench, extracted core)
.subckt inv_driver out in vdd vss
xp out in vdd vdd sg13_lv_pmos w=36u l=0.13u ng=8
xn out in vss vss sg13_lv_nmos w=14u l=0.13u ng=4
.ends inv_driver

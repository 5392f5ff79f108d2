* Gurquad TIA: ota with RF, CF and input capacitors
.subckt tia in_p in_n out_p out_n vcm ib vdd vss
xota in_p in_n out_p out_n vcm ib vdd vss ota
xnet in_p in_n out_p out_n vss tia_network
.ends tia

* feedback and input network, apart so the loop bench can break the OTA outputs
.subckt tia_network in_p in_n out_p out_n vss

* RF 426 ohm, CF 3.8 pF, pole near 100 MHz
xrf_p out_p in_n vss tia_rf
xrf_n out_n in_p vss tia_rf
xcf_p out_p in_n cap_cmim w=50u l=50u
xcf_n out_n in_p cap_cmim w=50u l=50u

* Cin 20 pF a side, two plates of 10 pF
xcin_p1 in_p vss cap_cmim w=81u l=81u
xcin_p2 in_p vss cap_cmim w=81u l=81u
xcin_n1 in_n vss cap_cmim w=81u l=81u
xcin_n2 in_n vss cap_cmim w=81u l=81u
.ends tia_network

* feedback resistor, 426 ohm, apart so the noise bench reads its value at the corner
.subckt tia_rf a b vss
xr a b vss rppd w=4u l=6.3u
.ends tia_rf

* Gurquad OTA amplifier: tail, pMOS pair, loads, second stage, RZ and Cm, pull-downs
.subckt ota_amplifier in_p in_n out_p out_n pull ib vdd vss

* pMOS mirrors, 20 um fingers throughout so the ratios hold
* wide for a low saturation voltage: the tail keeps 0.14 V above its saturation voltage at ss_cold
xmb ib ib vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4
xm5 tail ib vdd vdd sg13_lv_pmos w=3380u l=0.5u ng=169

* input pair, 1.15 mA a device at gm/ID 17, long against flicker noise
xm1 d1 in_p tail tail sg13_lv_pmos w=4800u l=1u ng=120
xm2 d2 in_n tail tail sg13_lv_pmos w=4800u l=1u ng=120

* loads, diode-connected for the common mode through ra
* 2 um long against flicker noise, and wide so that d1 sits at 0.35 V (tt) and 0.36 V (ss_hot),
* which sets m6's overdrive
xm3 d1 lg vss vss sg13_lv_nmos w=580u l=2u ng=58
xm4 d2 lg vss vss sg13_lv_nmos w=580u l=2u ng=58
xra1 d1 lg vss rppd w=2u l=11.5u
xra2 d2 lg vss rppd w=2u l=11.5u

* second stage, 1 mA a side from m7, of which the input sink draws 0.23 mA through RF
* m6 mirrors the loads at 0.57 mA (tt) and m8 takes the rest.
* The two-tone swing takes the outputs down to about 0.19 V, so m6 must stay saturated there at
* its peak current. At 0.75 um it has a higher threshold than the 2 um loads, which holds its
* saturation voltage to 0.18 V at ss_hot. Its share then moves from 0.38 mA (ss_cold) to 0.67 mA
* (ff, 85 C, 1.08 V), and it stays short enough to keep d1 light.
xm6a out_p d1 vss vss sg13_lv_nmos w=170u l=0.75u ng=17
xm6b out_n d2 vss vss sg13_lv_nmos w=170u l=0.75u ng=17
xm7a out_p ib vdd vdd sg13_lv_pmos w=1360u l=0.5u ng=68
xm7b out_n ib vdd vdd sg13_lv_pmos w=1360u l=0.5u ng=68

* Miller compensation, rz 1.19 kohm, cm 9.3 pF, eight plates a side
* The kit allows at most 5625 um2 in one MIM and its generator 30 um a side.
* Cm 10 % up and RZ 5 % down from the schematic's 8.5 pF and 1.26 kohm, because the drawn cell
* lost about 2 deg of loop margin at ss, 85 C with bcs passives and at ff_cold. Each degree more
* costs about 0.1 dB of the 20 MHz gain at ss_hot, so we stopped near 56.5 deg.
xrza d1 za vss rppd w=2u l=9u
xcca1 za out_p cap_cmim w=28.25u l=27.5u
xcca2 za out_p cap_cmim w=28.25u l=27.5u
xcca3 za out_p cap_cmim w=28.25u l=27.5u
xcca4 za out_p cap_cmim w=28.25u l=27.5u
xcca5 za out_p cap_cmim w=28.25u l=27.5u
xcca6 za out_p cap_cmim w=28.25u l=27.5u
xcca7 za out_p cap_cmim w=28.25u l=27.5u
xcca8 za out_p cap_cmim w=28.25u l=27.5u
xrzb d2 zb vss rppd w=2u l=9u
xccb1 zb out_n cap_cmim w=28.25u l=27.5u
xccb2 zb out_n cap_cmim w=28.25u l=27.5u
xccb3 zb out_n cap_cmim w=28.25u l=27.5u
xccb4 zb out_n cap_cmim w=28.25u l=27.5u
xccb5 zb out_n cap_cmim w=28.25u l=27.5u
xccb6 zb out_n cap_cmim w=28.25u l=27.5u
xccb7 zb out_n cap_cmim w=28.25u l=27.5u
xccb8 zb out_n cap_cmim w=28.25u l=27.5u

* output pull-downs, 4 times m12, so the CMFB balances at vcm with m8 near 0.2 mA; m8 carries
* 0.07 mA (ff, 85 C, 1.08 V) to 0.33 mA (ss_cold)
xm8a out_p pull vss vss sg13_lv_nmos w=40u l=0.5u ng=4
xm8b out_n pull vss vss sg13_lv_nmos w=40u l=0.5u ng=4
.ends ota_amplifier

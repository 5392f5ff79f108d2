* Gurquad OTA: two-stage Miller, pMOS pair, CMFB on output pull-downs
.subckt ota in_p in_n out_p out_n vcm ib vdd vss
xamp in_p in_n out_p out_n pull ib vdd vss ota_amplifier
xcmfb out_p out_n vcm pull ib vdd vss ota_cmfb
xsinks in_p in_n ib vdd vss ota_sinks
.ends ota

* amplifier and pull-downs, apart so a bench can break the CMFB at pull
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

* Miller compensation, rz 1.26 kohm, cm 8.5 pF
xrza d1 za vss rppd w=2u l=9.5u
xcca za out_p cap_cmim w=113u l=50u
xrzb d2 zb vss rppd w=2u l=9.5u
xccb zb out_n cap_cmim w=113u l=50u

* output pull-downs, 4 times m12, so the CMFB balances at vcm with m8 near 0.2 mA; m8 carries
* 0.07 mA (ff, 85 C, 1.08 V) to 0.33 mA (ss_cold)
xm8a out_p pull vss vss sg13_lv_nmos w=40u l=0.5u ng=4
xm8b out_n pull vss vss sg13_lv_nmos w=40u l=0.5u ng=4
.ends ota_amplifier

* CMFB: sense resistors and an amplifier driving the pull-down gates
.subckt ota_cmfb out_p out_n vcm pull ib vdd vss

* sense, 10 kohm a side
xrs1 out_p cms vss rppd w=1u l=38u
xrs2 out_n cms vss rppd w=1u l=38u

* amplifier, 0.1 mA
xm9 ctail ib vdd vdd sg13_lv_pmos w=160u l=0.5u ng=8
xm10 c1 cms ctail ctail sg13_lv_pmos w=40u l=0.5u ng=4
xm11 pull vcm ctail ctail sg13_lv_pmos w=40u l=0.5u ng=4
xm12 c1 c1 vss vss sg13_lv_nmos w=10u l=0.5u ng=1
xm13 pull c1 vss vss sg13_lv_nmos w=10u l=0.5u ng=1

* Miller capacitors around the pull-downs: they split the pull and output common-mode poles
* and cancel for the differential signal
xcmp pull out_p cap_cmim w=25u l=25u
xcmn pull out_n cap_cmim w=25u l=25u
.ends ota_cmfb

* input sinks, 0.23 mA each (tt), so the inputs sit near 0.2 V with the outputs at 0.3 V
.subckt ota_sinks in_p in_n ib vdd vss

* reference leg, 50 uA from the pMOS bias into an nMOS diode
xmr sref ib vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4
xmd sref sref vss vss sg13_lv_nmos w=48u l=4u ng=6

* sinks at 4.2 times the leg, 0.23 mA (tt), so that 0.1 V drops across RF; W/L 50 keeps gm/ID near 10
* The drain at 0.2 V is 60 mV out of triode at -40 C and at the triode edge at 85 C, where it still
* sinks the mirrored current because the input is a virtual ground.
xms_p in_p sref vss vss sg13_lv_nmos w=200u l=4u ng=25
xms_n in_n sref vss vss sg13_lv_nmos w=200u l=4u ng=25
.ends ota_sinks

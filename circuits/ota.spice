* Gurquad OTA: two-stage Miller, pMOS pair, CMFB on output pull-downs
.subckt ota in_p in_n out_p out_n vcm ib vdd vss
xamp in_p in_n out_p out_n pull ib vdd vss ota_amplifier
xcmfb out_p out_n vcm pull ib vdd vss ota_cmfb
xsinks in_p in_n ib vdd vss ota_sinks
.ends ota

* amplifier and pull-downs, apart so a bench can break the CMFB at pull
.subckt ota_amplifier in_p in_n out_p out_n pull ib vdd vss

* pMOS mirrors, 20 um fingers throughout so the ratios hold
* wide for a low saturation voltage: the tail keeps about 50 mV above its saturation voltage at ss_cold
xmb ib ib vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4
xm5 tail ib vdd vdd sg13_lv_pmos w=2940u l=0.5u ng=147

* input pair, 1 mA a device at gm/ID 18, long against flicker noise
xm1 d1 in_p tail tail sg13_lv_pmos w=4800u l=1u ng=120
xm2 d2 in_n tail tail sg13_lv_pmos w=4800u l=1u ng=120

* loads, diode-connected for the common mode through ra
* wide so that d1 sits near 0.41 V and m6 keeps its headroom at 0.3 V
xm3 d1 lg vss vss sg13_lv_nmos w=250u l=2u ng=25
xm4 d2 lg vss vss sg13_lv_nmos w=250u l=2u ng=25
xra1 d1 lg vss rppd w=2u l=11.5u
xra2 d2 lg vss rppd w=2u l=11.5u

* second stage, 1 mA a side from m7; m6 mirrors the loads at 0.70 mA (tt) and m8 takes the rest
* m6 is short to keep d1 light, so its share moves with the nMOS corners
xm6a out_p d1 vss vss sg13_lv_nmos w=84u l=0.5u ng=8
xm6b out_n d2 vss vss sg13_lv_nmos w=84u l=0.5u ng=8
xm7a out_p ib vdd vdd sg13_lv_pmos w=1360u l=0.5u ng=68
xm7b out_n ib vdd vdd sg13_lv_pmos w=1360u l=0.5u ng=68

* Miller compensation, rz 1.05 kohm, cm 9.8 pF
xrza d1 za vss rppd w=2u l=8u
xcca za out_p cap_cmim w=130u l=50u
xrzb d2 zb vss rppd w=2u l=8u
xccb zb out_n cap_cmim w=130u l=50u

* output pull-downs, sink all of m7 at every corner with pull high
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

* input sinks, 210 uA each, so the inputs sit near 0.2 V with the outputs at 0.3 V
.subckt ota_sinks in_p in_n ib vdd vss

* reference leg, 50 uA from the pMOS bias into an nMOS diode
xmr sref ib vdd vdd sg13_lv_pmos w=80u l=0.5u ng=4
xmd sref sref vss vss sg13_lv_nmos w=48u l=4u ng=6

* sinks at 3.7 times the leg; W/L 44 keeps gm/ID near 10 and the drain at 0.2 V out of triode
xms_p in_p sref vss vss sg13_lv_nmos w=176u l=4u ng=22
xms_n in_n sref vss vss sg13_lv_nmos w=176u l=4u ng=22
.ends ota_sinks

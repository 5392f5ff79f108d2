* Gurquad OTA input sinks: reference leg and one sink per input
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

* Gurquad OTA common-mode feedback: sense resistors, amplifier, Miller capacitors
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

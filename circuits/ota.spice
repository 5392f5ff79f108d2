* Gurquad OTA: two-stage Miller, pMOS pair, CMFB on output pull-downs
.subckt ota in_p in_n out_p out_n vcm ib vdd vss
xamp in_p in_n out_p out_n pull ib vdd vss ota_amplifier
xcmfb out_p out_n vcm pull ib vdd vss ota_cmfb
xsinks in_p in_n ib vdd vss ota_sinks
xwires in_p in_n out_p out_n pull ib vss ota_wires
.ends ota

* estimated wire loads between the three cells, shared with the benches that open the OTA
.subckt ota_wires in_p in_n out_p out_n pull ib vss
cwire_in_p in_p vss 20f
cwire_in_n in_n vss 20f
cwire_out_p out_p vss 15f
cwire_out_n out_n vss 15f
cwire_pull pull vss 10f
cwire_ib ib vss 10f
.ends ota_wires

* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vddlo=1.2
.include cells.spice
.subckt tia in_p in_n out_p out_n vcm ib vdd vss
xota in_p in_n out_p out_n vcm ib vdd vss ota
xnet in_p in_n out_p out_n vss tia_network
.ends tia
.subckt tia_network in_p in_n out_p out_n vss
xrf_p out_p in_n vss rppd w=4u l=7.1u
xrf_n out_n in_p vss rppd w=4u l=7.1u
xcf_p out_p in_n cap_cmim w=50u l=50u
xcf_n out_n in_p cap_cmim w=50u l=50u
xcin_p1 in_p vss cap_cmim w=81u l=81u
xcin_p2 in_p vss cap_cmim w=81u l=81u
xcin_n1 in_n vss cap_cmim w=81u l=81u
xcin_n2 in_n vss cap_cmim w=81u l=81u
.ends tia_network
.subckt gurquad rf lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vcm ibias en vdd vdd_lo vss
xcc1 rf rfx cap_cmim w=81u l=81u
xcc2 rf rfx cap_cmim w=81u l=81u
xcore rfx lo_i_p lo_i_n lo_q_p lo_q_n x_ip x_in x_qp x_qn vdd_lo vss switch_core
xtia_i x_ip x_in if_i_p if_i_n vcm ib_i vdd vss tia
xtia_q x_qp x_qn if_q_p if_q_n vcm ib_q vdd vss tia
xbias ibias en ib_i ib_q vdd vss bias
cwire_rf rfx vss 30f
cwire_ip x_ip vss 20f
cwire_in x_in vss 20f
cwire_qp x_qp vss 20f
cwire_qn x_qn vss 20f
.ends gurquad
.param flo=2.4g tlo={1/flo} tedge=30p frf={flo+20meg} vrf=10m
vdd vdd 0 {vdd}
vddlo vdd_lo 0 {vddlo}
iref vdd ibias 50u
rref vdd ibias 1meg
cref vdd ibias 1p
rcm vcm_src vcm 10k
vcm vcm_src 0 0.3
ren vdd en 1k
vrf rf_src 0 sin(0 {vrf} {frf})
rrf rf_src rf 50
vlo_i_p lo_i_p_src 0 pulse(0 {vddlo} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_i_n lo_i_n_src 0 pulse({vddlo} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_q_p lo_q_p_src 0 pulse(0 {vddlo} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_q_n lo_q_n_src 0 pulse({vddlo} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rlo_i_p lo_i_p_src lo_i_p 100
rlo_i_n lo_i_n_src lo_i_n 100
rlo_q_p lo_q_p_src lo_q_p 100
rlo_q_n lo_q_n_src lo_q_n 100
xdut rf lo_i_p lo_i_n lo_q_p lo_q_n if_i_p if_i_n if_q_p if_q_n vcm ibias en vdd vdd_lo 0 gurquad
cif_i_p if_i_p 0 1p
cif_i_n if_i_n 0 1p
cif_q_p if_q_p 0 1p
cif_q_n if_q_n 0 1p
rif_i if_i_p if_i_n 20k
rif_q if_q_p if_q_n 20k
vrep_g rep_g 0 0
vrep_s rep_s 0 0.3
vrep_d rep_d 0 0.301
xrep rep_d rep_g rep_s 0 sg13_lv_nmos w=64u l=0.13u ng=8
.save v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vdd) i(vddlo)
.save v(xdut.xcore.g_ip) v(xdut.xcore.g_qp) v(xdut.xcore.g_in) v(xdut.xcore.g_qn) i(vrep_d)
.control
set wr_singlescale
set wr_vecnames
dc vrep_g 0 1.4 5m
wrdata replica.dat i(vrep_d)
tran 1p 65n 0 2p
wrdata mixer.dat v(if_i_p) v(if_i_n) v(if_q_p) v(if_q_n) i(vdd) i(vddlo) v(xdut.xcore.g_ip) v(xdut.xcore.g_qp) v(xdut.xcore.g_in) v(xdut.xcore.g_qn)
echo "vrf_v = 0.01"
.endc
.param vdd=1.2
.param vddlo=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end

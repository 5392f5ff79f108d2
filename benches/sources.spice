* Gurquad bench sources and loads, shared by the decks

* bias reference and common mode
* The reference is a current source in parallel with 1 Mohm and 1 pF, so like a pMOS
* source it cannot lift the pin above vdd.
.subckt bench_reference ibias vcm vdd vss
iref vdd ibias 50u
rref vdd ibias 1meg
cref vdd ibias 1p
vcm vcm_src vss 0.3
rcm vcm_src vcm 10k
.ends bench_reference

* quadrature LO behind 100 ohm, I leads Q by a quarter period
.subckt bench_lo lo_i_p lo_i_n lo_q_p lo_q_n vss
vlo_i_p lo_i_p_src vss pulse(0 {vddlo} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_i_n lo_i_n_src vss pulse({vddlo} 0 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_q_p lo_q_p_src vss pulse(0 {vddlo} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vlo_q_n lo_q_n_src vss pulse({vddlo} 0 {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rlo_i_p lo_i_p_src lo_i_p 100
rlo_i_n lo_i_n_src lo_i_n 100
rlo_q_p lo_q_p_src lo_q_p 100
rlo_q_n lo_q_n_src lo_q_n 100
.ends bench_lo

* LO stopped, every input low behind 100 ohm
.subckt bench_lo_low lo_i_p lo_i_n lo_q_p lo_q_n vss
rlo_i_p lo_i_p vss 100
rlo_i_n lo_i_n vss 100
rlo_q_p lo_q_p vss 100
rlo_q_n lo_q_n vss 100
.ends bench_lo_low

* channel filter at one IF pair
.subckt bench_load out_p out_n vss
cout_p out_p vss 1p
cout_n out_n vss 1p
rout out_p out_n 20k
.ends bench_load

colslice decision from a 50 mV bitline split at mid trim, the slice alone

.param split=50m
.param tpre=1n
.param tiso=1.2n
.param topen=2.5n
.param tsae=2.55n

vdd vdd 0 {vdd}

* CONTROL DRIVERS
vpre pre_in 0 pwl(0 0 {tpre} 0 {tpre+0.1n} {vdd})
viso iso_in 0 pwl(0 {vdd} {tiso} {vdd} {tiso+0.1n} 0 {topen} 0 {topen+0.1n} {vdd})
vsae sae_in 0 pwl(0 0 {tsae} 0 {tsae+0.1n} {vdd})
xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbiso iso_in 0 0 vdd vdd iso_b sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2

* BITLINES
* Each bitline is driven through about 1 kohm of poly and carries sixteen cell drains and its wire.
* Slice a reads a 0 (BL falls) and slice b a 1 (BLB falls), so both latch halves decide.
vbla bla_src 0 pwl(0 {vdd} {tiso} {vdd} {tiso+0.1n} {vdd-split})
vblba blba_src 0 {vdd}
vblb blb_src 0 {vdd}
vblbb blbb_src 0 pwl(0 {vdd} {tiso} {vdd} {tiso+0.1n} {vdd-split})
xrbla bla_src bla sky130_fd_pr__res_generic_po w=1 l=20
xrblba blba_src blba sky130_fd_pr__res_generic_po w=1 l=20
xrblb blb_src blb sky130_fd_pr__res_generic_po w=1 l=20
xrblbb blbb_src blbb sky130_fd_pr__res_generic_po w=1 l=20
cbla bla 0 14f
cblba blba 0 14f
cblb blb 0 14f
cblbb blbb 0 14f

* SLICES AT MID TRIM
xa bla blba pre_b iso_b sae 0 0 0 0 0 vdd 0 qa qba vdd 0 colslice
xb blb blbb pre_b iso_b sae 0 0 0 0 0 vdd 0 qb qbb vdd 0 colslice

* OUTPUT LATCH INPUTS
xloadqa qa 0 0 0 vdd vdd qa_out sky130_fd_sc_hd__lpflow_inputiso0p_1
xloadqba qba 0 0 0 vdd vdd qba_out sky130_fd_sc_hd__lpflow_inputiso0p_1
xloadqb qb 0 0 0 vdd vdd qb_out sky130_fd_sc_hd__lpflow_inputiso0p_1
xloadqbb qbb 0 0 0 vdd vdd qbb_out sky130_fd_sc_hd__lpflow_inputiso0p_1

.control
save v(sae) v(qa) v(qba) v(qb) v(qbb) v(bla) v(blba) v(blb) v(blbb) v(vdd)
tran 5p 5n
let half = v(vdd)[0]/2
meas tran t_sae when v(sae)=$&half rise=1
let difference_a = v(blba) - v(bla)
let difference_b = v(blb) - v(blbb)
meas tran split_a find difference_a at=$&t_sae
meas tran split_b find difference_b at=$&t_sae
meas tran decision_a trig v(sae) val=$&half rise=1 targ v(qba) val=$&half rise=1
meas tran decision_b trig v(sae) val=$&half rise=1 targ v(qb) val=$&half rise=1
meas tran wrong_a max v(qa) from=$&t_sae
meas tran wrong_b max v(qbb) from=$&t_sae
if wrong_a > half | wrong_b > half
  echo "error: a slice decided against its split"
  quit 1
end
let decision_ns = max(decision_a, decision_b) * 1e9
let split_mv = min(split_a, split_b) * 1e3
print decision_ns
print split_mv
.endc

.end

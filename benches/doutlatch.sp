BAZOT output latch: slice output to DOUT into its load

vvdd vdd 0 {vdd}

* SLICE OUTPUTS
* The slice's output inverters (0.84 um each) from kit buffers, with the extracted slice's own wiring on Q
* and QB. QB resets the latch at 1 ns, Q sets it at 4 ns and QB resets it again at 8 ns.
vset set_in 0 pwl(0 {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd})
vreset reset_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd} 8n {vdd} 8.1n 0 10n 0 10.1n {vdd})
xbuffer_set set_in 0 0 vdd vdd set_b sky130_fd_sc_hd__buf_2
xbuffer_reset reset_in 0 0 vdd vdd reset_b sky130_fd_sc_hd__buf_2
xq_p q set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_n q set_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqb_p qb reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqb_n qb reset_b 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwire_q q 0 7.8f
cwire_qb qb 0 7.8f

* ISOLATION AND SEARCH LINES
* The sequencer's inverter holds the isolation open, and CAL_BUSY is low outside a search.
xiso vdd 0 0 vdd vdd iso sky130_fd_sc_hd__inv_2
xbusy vdd 0 0 vdd vdd cal_busy sky130_fd_sc_hd__inv_2

xlatch q qb iso cal_busy dout cal_dout vdd 0 doutlatch

* LOADS
* DOUT drives a flip-flop's D pin and 10 fF of wire. CAL_DOUT carries the estimated branch to the trim
* controller and the controller's input gate.
xflop 0 dout 0 0 vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1
cload dout 0 10f
cwire_cal_dout cal_dout 0 {6.9e-15*cvpp_cor}
xcontroller cal_dout 0 0 vdd vdd controller_b sky130_fd_sc_hd__inv_1

.control
save v(q) v(qb) v(dout) v(cal_dout) v(vdd)
tran 5p 12n
let supply = v(vdd)[0]
let half = supply / 2
meas tran rise trig v(q) val=$&half rise=1 targ v(dout) val=$&half rise=1 td=3n
meas tran fall trig v(qb) val=$&half rise=2 targ v(dout) val=$&half fall=1 td=7n
meas tran cal_peak max v(cal_dout)
if cal_peak gt half
  echo "error: CAL_DOUT moved outside a search"
  quit 1
end
let rise_ns = rise * 1e9
let fall_ns = fall * 1e9
let output_ns = max(rise_ns, fall_ns)
print rise_ns
print fall_ns
print output_ns
.endc

.end

colslice decision from a 50 mV split read out of one cell of the column

.include spice/column.spice

.param tread=3.5n
.param tiso=5.5n
.param tsae={tiso+0.05n}
.param tend={tsae+1.5n}

vdd vdd 0 {vdd}

* STIMULUS
vpre pre_in 0 pwl(0 0 1n 0 1.1n {vdd} 2.2n {vdd} 2.3n 0 {tread} 0 {tread+0.1n} {vdd} {tend} {vdd} {tend+0.1n} 0)
viso iso_in 0 pwl(0 {vdd} {tread} {vdd} {tread+0.1n} 0 {tiso} 0 {tiso+0.1n} {vdd})
vsae sae_in 0 pwl(0 0 {tsae} 0 {tsae+0.1n} {vdd} {tend} {vdd} {tend+0.1n} 0)
vwen wen_in 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0)
vwl wl_in 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 {tread} 0 {tread+0.1n} {vdd} {tiso} {vdd} {tiso+0.1n} 0)
vd d_in 0 0

xbpre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbiso iso_in 0 0 vdd vdd iso_b sky130_fd_sc_hd__buf_2
xbsae sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_2
xbwen wen_in 0 0 vdd vdd wen sky130_fd_sc_hd__buf_2
xbwl wl_in 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_2
xbd d_in 0 0 vdd vdd d sky130_fd_sc_hd__buf_2

* The other 15 cells of the row and the wordline wire.
cwl wl0 0 20f

* COLUMN AT MID TRIM
xcol bl blb wl0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ pre_b iso_b sae wen d 0 0 0 vdd 0 q qb vdd vdd 0 column

* OUTPUT LATCH INPUTS
xisoq q 0 0 0 vdd vdd q_latch sky130_fd_sc_hd__lpflow_inputiso0p_1
xisoqb qb 0 0 0 vdd vdd qb_latch sky130_fd_sc_hd__lpflow_inputiso0p_1

* The cell starts at 1 so that the write of 0 must flip it.
.ic v(xcol.xcell0.t)={vdd} v(xcol.xcell0.tb)=0

.control
save v(xcol.xslice.sl) v(xcol.xslice.slb) v(sae) v(q) v(qb) v(vdd) v(bl) v(blb)

* The enable time is found by secant steps on the split that the latch holds at SAE, six reads at most.
* A read counts once the split lies between 50 and 53 mV.
let target = 0.0515
let tiso_now = 3.75e-9
let tiso_last = 0
let split_last = 0
let reads = 0
let settled = 0
repeat 6
  alterparam tiso = $&tiso_now
  reset
  let stop = tiso_now + 2.05e-9
  tran 5p $&stop
  let reads = reads + 1
  let half = v(vdd)[0]/2
  let latch_split = v(xcol.xslice.slb) - v(xcol.xslice.sl)
  meas tran t_sae when v(sae)=$&half rise=1
  meas tran split find latch_split at=$&t_sae
  echo "read $&reads: isolation at $&tiso_now, split $&split"
  if split >= 0.05 & split < 0.053
    let settled = 1
    break
  end
  if reads = 1
    let tiso_next = tiso_now + 50e-12
  else
    let tiso_next = tiso_now + (target - split)*(tiso_now - tiso_last)/(split - split_last)
  end
  let tiso_last = tiso_now
  let split_last = split
  let tiso_now = tiso_next
end
if settled = 0
  echo "error: the split at SAE did not settle at 50 mV"
  quit 1
end

meas tran t_decision trig v(sae) val=$&half rise=1 targ v(qb) val=$&half rise=1
meas tran q_peak max v(q) from=$&t_sae
if q_peak > half
  echo "error: Q rose, the read returned the wrong value"
  quit 1
end
* The isolation switches open as the latch fires, so the latch never pulls a bitline down.
meas tran bl_least min v(bl) from=$&t_sae
meas tran blb_least min v(blb) from=$&t_sae
compose leasts values bl_least blb_least
let decision_ns = t_decision*1e9
let split_mv = split*1e3
let bitline_least_mv = vecmin(leasts)*1e3
print decision_ns
print split_mv
print bitline_least_mv
.endc

.end

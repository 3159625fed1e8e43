BAZOT sense amplifier: input-referred noise estimate of the latch as it starts integrating, by .noise

* The transient devices are silent and ngspice has no periodic noise analysis, so the latch is held at the
* operating point where it starts to integrate: precharge off, SAE high, the isolation switches still closed
* and both bitlines at the read common mode. The noise is integrated up to 1 GHz, the band of a 0.5 ns
* integration window.
.param drop=50m

vdd vdd 0 {vdd}
vpre pre_b 0 {vdd}
viso iso_b 0 0
vsae sae 0 {vdd}

* BITLINES
vbl bl_src 0 dc {vdd-drop} ac 1
vblb blb_src 0 {vdd-drop}
xrbl bl_src bl sky130_fd_pr__res_generic_po w=1 l=20
xrblb blb_src blb sky130_fd_pr__res_generic_po w=1 l=20
cbl bl 0 14f
cblb blb 0 14f

* SLICE AT MID TRIM
xslice bl blb pre_b iso_b sae 0 0 0 0 0 vdd 0 q qb vdd 0 colslice
xloadq q 0 0 0 vdd vdd q_out sky130_fd_sc_hd__lpflow_inputiso0p_1
xloadqb qb 0 0 0 vdd vdd qb_out sky130_fd_sc_hd__lpflow_inputiso0p_1

* The balanced point is unstable, so Newton is started on it.
.nodeset v(xslice.sl)=1.0 v(xslice.slb)=1.0 v(q)=0 v(qb)=0

* KLU breaks the noise analysis.
.option sparse

.control
op
let common_mv = (v(xslice.sl) + v(xslice.slb)) / 2 * 1e3
let balance_mv = (v(xslice.sl) - v(xslice.slb)) * 1e3
print common_mv balance_mv
noise v(xslice.sl, xslice.slb) vbl dec 20 1meg 1g
setplot noise2
let input_noise_uv = inoise_total * 1e6
let output_noise_uv = onoise_total * 1e6
print input_noise_uv output_noise_uv
.endc

.end

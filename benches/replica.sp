BAZOT replica column: bitline split at the moment the replica bitline trips the control's detector

.include spice/column.spice

vvdd vdd 0 {vdd}

* TIMING
* Precharge ends and the isolation switches close at 2 ns. The wordline and RWL rise from one edge, as
* the control starts them together.
vpre pre_in 0 pwl(0 0 2n 0 2.1n {vdd})
viso iso_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
vrow row_in 0 pwl(0 0 2.2n 0 2.3n {vdd})
xbuffer_pre pre_in 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbuffer_iso iso_in 0 0 vdd vdd iso_b sky130_fd_sc_hd__buf_2
xinvert_row row_in 0 0 vdd vdd row_b sky130_fd_sc_hd__inv_2

* Wordline driver of the decoder (4.8 um PMOS, 3.5 um NMOS) and the control's RWL driver
xword_p wl row_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xword_n wl row_b 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xrwl row_b 0 0 vdd vdd rwl sky130_fd_sc_hd__inv_8

* READ COLUMN
* Cell 0 reads a 0 on BL. The other fifteen hold the opposite data, so their access devices leak from BLB
* and shrink the split. The slice sits at mid trim (1000) and never fires.
xcolumn bl blb wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pre_b iso_b 0 0 0 0 0 0 vdd 0 q qb vdd vdd 0 column
.ic v(xcolumn.xcell0.t)=0 v(xcolumn.xcell0.tb)={vdd}
.ic v(xcolumn.xcell1.t)={vdd} v(xcolumn.xcell1.tb)=0
.ic v(xcolumn.xcell2.t)={vdd} v(xcolumn.xcell2.tb)=0
.ic v(xcolumn.xcell3.t)={vdd} v(xcolumn.xcell3.tb)=0
.ic v(xcolumn.xcell4.t)={vdd} v(xcolumn.xcell4.tb)=0
.ic v(xcolumn.xcell5.t)={vdd} v(xcolumn.xcell5.tb)=0
.ic v(xcolumn.xcell6.t)={vdd} v(xcolumn.xcell6.tb)=0
.ic v(xcolumn.xcell7.t)={vdd} v(xcolumn.xcell7.tb)=0
.ic v(xcolumn.xcell8.t)={vdd} v(xcolumn.xcell8.tb)=0
.ic v(xcolumn.xcell9.t)={vdd} v(xcolumn.xcell9.tb)=0
.ic v(xcolumn.xcell10.t)={vdd} v(xcolumn.xcell10.tb)=0
.ic v(xcolumn.xcell11.t)={vdd} v(xcolumn.xcell11.tb)=0
.ic v(xcolumn.xcell12.t)={vdd} v(xcolumn.xcell12.tb)=0
.ic v(xcolumn.xcell13.t)={vdd} v(xcolumn.xcell13.tb)=0
.ic v(xcolumn.xcell14.t)={vdd} v(xcolumn.xcell14.tb)=0
.ic v(xcolumn.xcell15.t)={vdd} v(xcolumn.xcell15.tb)=0
xload_q q 0 0 0 vdd vdd q_out sky130_fd_sc_hd__lpflow_inputiso0p_1
xload_qb qb 0 0 0 vdd vdd qb_out sky130_fd_sc_hd__lpflow_inputiso0p_1

* The rest of the row on the wordline, bitlines at the precharge level
xrow1 vdd vdd wl vdd 0 bitcell
xrow2 vdd vdd wl vdd 0 bitcell
xrow3 vdd vdd wl vdd 0 bitcell
xrow4 vdd vdd wl vdd 0 bitcell
xrow5 vdd vdd wl vdd 0 bitcell
xrow6 vdd vdd wl vdd 0 bitcell
xrow7 vdd vdd wl vdd 0 bitcell
xrow8 vdd vdd wl vdd 0 bitcell
xrow9 vdd vdd wl vdd 0 bitcell
xrow10 vdd vdd wl vdd 0 bitcell
xrow11 vdd vdd wl vdd 0 bitcell
xrow12 vdd vdd wl vdd 0 bitcell
xrow13 vdd vdd wl vdd 0 bitcell
xrow14 vdd vdd wl vdd 0 bitcell
xrow15 vdd vdd wl vdd 0 bitcell

* REPLICA AND DETECTOR
* The control's detector stage: the kit inverter that fires the trip, the two gates of the WLEN stage that
* RBL also drives, and the next inverter on the trip.
xreplica rbl rwl pre_b vdd 0 replica_column
xdetect rbl 0 0 vdd vdd trip sky130_fd_sc_hd__inv_4
xwlen_n vdd rbl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwlen_p vdd rbl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrip trip 0 0 vdd vdd trip_b sky130_fd_sc_hd__inv_1

.control
save v(wl) v(rwl) v(rbl) v(trip) v(bl) v(blb) v(xcolumn.xslice.sl) v(xcolumn.xslice.slb) v(vdd)
tran 5p 8n
let supply = v(vdd)[0]
let half = supply / 2
meas tran t_trip when v(trip)=$&half rise=1
meas tran delay trig v(rwl) val=$&half rise=1 targ v(trip) val=$&half rise=1
let bitline_split = v(blb) - v(bl)
let latch_split = v(xcolumn.xslice.slb) - v(xcolumn.xslice.sl)
meas tran split find bitline_split at=$&t_trip
meas tran split_latch find latch_split at=$&t_trip
meas tran rbl_trip find v(rbl) at=$&t_trip
let split_mv = split * 1e3
let latch_split_mv = split_latch * 1e3
let rbl_trip_mv = rbl_trip * 1e3
let trip_ns = delay * 1e9
print split_mv
print latch_split_mv
print rbl_trip_mv
print trip_ns
.endc

.end

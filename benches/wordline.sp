BAZOT wordline: WLEN to the far end of a row of sixteen extracted bit cells

vvdd vdd 0 {vdd}

* ADDRESS
* Row 15 is selected, the row farthest from the predecoders. The address settles 2 ns ahead of WLEN,
* as it does while the clock is low.
vaddress address_in 0 pwl(0 0 0.5n 0 0.6n {vdd})
xbuffer_al0 address_in 0 0 vdd vdd al0 sky130_fd_sc_hd__buf_2
xbuffer_al1 address_in 0 0 vdd vdd al1 sky130_fd_sc_hd__buf_2
xbuffer_al2 address_in 0 0 vdd vdd al2 sky130_fd_sc_hd__buf_2
xbuffer_al3 address_in 0 0 vdd vdd al3 sky130_fd_sc_hd__buf_2

* WLEN
* The control's output stage (8 um PMOS in two fingers, 4 um NMOS) from a kit buffer, and the route
* from the control block to the decoder's foot.
vwlen wlen_in 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 6n 0 6.1n {vdd})
xbuffer_wlen wlen_in 0 0 vdd vdd wlen_b sky130_fd_sc_hd__buf_2
xwlen_p wlen wlen_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xwlen_n wlen wlen_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_wlen wlen 0 {5e-15*cvpp_cor}

* CLAMP
* The sequencer's inverter holds the clamps off while the periphery is awake.
xclamp vdd 0 0 vdd vdd clamp sky130_fd_sc_hd__inv_4

xdecoder al0 al1 al2 al3 wlen clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd 0 rowdec

* ROW OF BIT CELLS
* The bitlines sit at the precharge level.
xcell0 vdd vdd wl15 vdd 0 bitcell
xcell1 vdd vdd wl15 vdd 0 bitcell
xcell2 vdd vdd wl15 vdd 0 bitcell
xcell3 vdd vdd wl15 vdd 0 bitcell
xcell4 vdd vdd wl15 vdd 0 bitcell
xcell5 vdd vdd wl15 vdd 0 bitcell
xcell6 vdd vdd wl15 vdd 0 bitcell
xcell7 vdd vdd wl15 vdd 0 bitcell
xcell8 vdd vdd wl15 vdd 0 bitcell
xcell9 vdd vdd wl15 vdd 0 bitcell
xcell10 vdd vdd wl15 vdd 0 bitcell
xcell11 vdd vdd wl15 vdd 0 bitcell
xcell12 vdd vdd wl15 vdd 0 bitcell
xcell13 vdd vdd wl15 vdd 0 bitcell
xcell14 vdd vdd wl15 vdd 0 bitcell
xcell15 vdd vdd wl15 vdd 0 bitcell

.control
save v(wlen) v(wl15) v(wl14) v(wl11) v(wl7) v(wl0) v(vdd)
tran 5p 9n
let supply = v(vdd)[0]
let half = supply / 2
let high = 0.9 * supply
let low = 0.1 * supply
meas tran rise trig v(wlen) val=$&half rise=1 targ v(wl15) val=$&high rise=1
meas tran fall trig v(wlen) val=$&half fall=1 targ v(wl15) val=$&low fall=1
meas tran peak_14 max v(wl14)
meas tran peak_11 max v(wl11)
meas tran peak_7 max v(wl7)
meas tran peak_0 max v(wl0)
let unselected_mv = max(peak_14, max(peak_11, max(peak_7, peak_0))) * 1e3
if unselected_mv gt 1e3 * low
  echo "error: a row that is not addressed rose with the selected one"
  quit 1
end
let rise_ns = rise * 1e9
let fall_ns = fall * 1e9
print rise_ns
print fall_ns
print unselected_mv
.endc

.end

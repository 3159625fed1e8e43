BAZOT bitcell: read margin and write trip of one cell

.param ramp=10u
.csparam stop={40n+2*ramp}
.csparam sweep_blb={40n+ramp}
.csparam step={ramp/2000}

vdd vdd 0 {vdd}
vwl wl 0 {vdd}

* BITLINES
* Both sit at VDD for the read margin. The transient then writes a 0 into T by sweeping BL down, restores BL
* and writes a 0 into TB by sweeping BLB down.
vbl bl 0 pwl(0 {vdd} 10n {vdd} {10n+ramp} 0 {20n+ramp} 0 {30n+ramp} {vdd})
vblb blb 0 pwl(0 {vdd} {40n+ramp} {vdd} {40n+2*ramp} 0)

xcell bl blb wl vdd 0 bitcell

* HALF-CELL DRIVE
* The swept voltage is the skew T - TB, in units of the supply. One cell node is forced through 1 mOhm to
* the other node plus the skew, so both half-cell curves come out on the same grid along the diagonal of
* the butterfly. The resistor of the unused side is opened.
vskew skew_in 0 0
eskew skew 0 skew_in 0 {vdd}
eforce_t force_t skew xcell.tb 0 1
eforce_tb force_tb 0 xcell.t skew 1
rforce_t force_t xcell.t 1e12
rforce_tb force_tb xcell.tb 1e12

* The transient starts from a stored 1 on T.
.ic v(xcell.t)={vdd} v(xcell.tb)=0

.control
* READ MARGIN
* Each sweep gives T + TB along the skew for one half. Their difference is the diagonal of the largest
* square at that skew, so a lobe's margin is half its largest difference.
let points = 2201
alter rforce_t = 1e-3
dc vskew -1.1 1.1 0.001
let diagonal = v(xcell.t) + v(xcell.tb)
set half_b = $curplot
alter rforce_t = 1e12
alter rforce_tb = 1e-3
dc vskew -1.1 1.1 0.001
alter rforce_tb = 1e12
let swept_b = length({$half_b}.diagonal)
let swept_t = length(v(xcell.t))
if swept_b ne points | swept_t ne points
  echo "error: a half-cell sweep stopped early"
  quit 1
end
let gap = {$half_b}.diagonal - v(xcell.t) - v(xcell.tb)

* Along the skew the difference is negative below the state T low and positive above the state T high.
* A bistable butterfly changes sign three times in between, at the two stored states and at the
* metastable point, and the lobes are the two runs inside. At sf_cold the middle point can itself be
* stable, with two more crossings and two small inner lobes, so the lobes of the stored states are taken
* as the second run and the one before the last.
let index = 0
let runs = 0
let side = 0
let peak = 0
let lobe_low = 0
let lobe_high = 0
while index lt points
  let value = gap[index]
  let sign = (value gt 0) - (value lt 0)
  if sign ne 0 & sign ne side
    if runs eq 2
      let lobe_low = peak
    end
    let lobe_high = peak
    let runs = runs + 1
    let side = sign
    let peak = 0
  end
  if abs(value) gt peak
    let peak = abs(value)
  end
  let index = index + 1
end
let first = gap[0]
let last = gap[points-1]
if first ge 0 | last le 0
  echo "error: the skew sweep does not reach past the stored states"
  quit 1
end
if runs lt 4
  echo "error: the read butterfly has no lobe, the cell is not bistable with both bitlines at VDD"
  quit 1
end
if runs gt 4
  let crossings = runs - 1
  echo "note: the read butterfly has a stable middle point and crosses itself $&crossings times"
end
let lobe_low_mv = lobe_low/2*1e3
let lobe_high_mv = lobe_high/2*1e3
echo "read lobes (mV): T low $&lobe_low_mv, T high $&lobe_high_mv"
compose lobes values lobe_low_mv lobe_high_mv
let read_margin_mv = vecmin(lobes)
print read_margin_mv

* WRITE TRIP
* A DC sweep in ngspice does not keep the state of a bistable cell, and once the swept bitline makes a
* second state possible it can settle on the metastable point. The bitlines are therefore ramped in a
* transient, slowly enough that the trip lags the static one by well under 1 mV.
tran $&step $&stop 0 $&step
let supply = v(vdd)[0]
if time[length(time)-1] lt stop*0.999
  echo "error: the write transient stopped early"
  quit 1
end
* Near the trip the two nodes can linger together and cross more than once, so a flip counts only once
* they are half the supply apart the other way. A cell with little read margin can also flip back while BL
* is still low, so the flip of TB is looked for only from the start of the BLB sweep.
let held = v(xcell.t) - v(xcell.tb)
let apart = supply/2
let t_write_t = -1
let t_write_tb = -1
meas tran t_write_t when held=-$&apart fall=1
meas tran t_write_tb when held=$&apart rise=1 from=$&sweep_blb
if t_write_t lt 0 | t_write_tb lt 0
  echo "error: a write did not flip the cell"
  quit 1
end
meas tran trip_t find v(bl) at=$&t_write_t
meas tran other_t find v(blb) at=$&t_write_t
meas tran trip_tb find v(blb) at=$&t_write_tb
meas tran other_tb find v(bl) at=$&t_write_tb
if trip_t gt 0.999*supply | other_t lt 0.999*supply
  echo "error: T flipped before BL was swept, the cell did not hold its 1"
  quit 1
end
if trip_tb gt 0.999*supply | other_tb lt 0.999*supply
  echo "error: TB flipped before BLB was swept, the cell did not hold its 0 after BL was restored"
  quit 1
end
let trip_t_mv = trip_t*1e3
let trip_tb_mv = trip_tb*1e3
echo "write trips (mV): BL $&trip_t_mv, BLB $&trip_tb_mv"
compose trips values trip_t_mv trip_tb_mv
let write_trip_mv = vecmin(trips)
print write_trip_mv
.endc

.end

HALIC supply steps with the sense current held just inside each trip
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

* SUPPLY EXCURSIONS
* Each group holds the sense current and takes vdd to far_a and back, then to far_b and back, with
* equal edges and 2 us at each level. At a corner at one end of the range far_b is the corner's own
* supply, so the second excursion stays flat.
.param far_a = {vdd < 1.315 ? 1.32 : 1.08}
.param far_b = {vdd > 1.085 && vdd < 1.315 ? 1.08 : vdd}
.param slow = 100n fast = 10n dwell = 2u
.param t_a = 3u
.param t_b = {t_a + 4*slow + 4*dwell + 2u}
.param t_c = {t_b + 4*fast + 4*dwell + 3.5u}
.param t_d = {t_c + 4*slow + 4*dwell + 2u}
.param t_end = {t_d + 4*fast + 4*dwell}

vsupply supply 0 pwl(0 {vdd}
+ {t_a} {vdd} {t_a+slow} {far_a} {t_a+slow+dwell} {far_a} {t_a+2*slow+dwell} {vdd}
+ {t_a+2*slow+2*dwell} {vdd} {t_a+3*slow+2*dwell} {far_b} {t_a+3*slow+3*dwell} {far_b} {t_a+4*slow+3*dwell} {vdd}
+ {t_b} {vdd} {t_b+fast} {far_a} {t_b+fast+dwell} {far_a} {t_b+2*fast+dwell} {vdd}
+ {t_b+2*fast+2*dwell} {vdd} {t_b+3*fast+2*dwell} {far_b} {t_b+3*fast+3*dwell} {far_b} {t_b+4*fast+3*dwell} {vdd}
+ {t_c} {vdd} {t_c+slow} {far_a} {t_c+slow+dwell} {far_a} {t_c+2*slow+dwell} {vdd}
+ {t_c+2*slow+2*dwell} {vdd} {t_c+3*slow+2*dwell} {far_b} {t_c+3*slow+3*dwell} {far_b} {t_c+4*slow+3*dwell} {vdd}
+ {t_d} {vdd} {t_d+fast} {far_a} {t_d+fast+dwell} {far_a} {t_d+2*fast+dwell} {vdd}
+ {t_d+2*fast+2*dwell} {vdd} {t_d+3*fast+2*dwell} {far_b} {t_d+3*fast+3*dwell} {far_b} {t_d+4*fast+3*dwell} {vdd})

* SENSE CURRENT
* The holds are set from the sweeps' trips by the control block. Each hold is reached from the
* side it must keep (below the rising trip from 8 uA, above the falling trip from 12 uA), and is
* left and reached again between the slow and the fast group, so that a flip in the slow group
* does not leave the fast group in the wrong state. iwave is a copy at 1 V per uA for the post
* step. The sweeps drive isweep itself, as in dc_trip, whose folds the transient fallback passes.
.param hold_up = 10.3 hold_down = 9.7
.param hold_up_a = {hold_up*1e-6} hold_down_a = {hold_down*1e-6}
isweep 0 isns dc 6u pwl(0 8u {t_a-2.5u} 8u {t_a-0.5u} {hold_up_a}
+ {t_b-2u} {hold_up_a} {t_b-1.5u} 8u {t_b-0.5u} {hold_up_a}
+ {t_c-3.5u} {hold_up_a} {t_c-3u} 12u {t_c-2.5u} 12u {t_c-0.5u} {hold_down_a}
+ {t_d-2u} {hold_down_a} {t_d-1.5u} 12u {t_d-0.5u} {hold_down_a} {t_end} {hold_down_a})
viwave iwave 0 pwl(0 8 {t_a-2.5u} 8 {t_a-0.5u} {hold_up}
+ {t_b-2u} {hold_up} {t_b-1.5u} 8 {t_b-0.5u} {hold_up}
+ {t_c-3.5u} {hold_up} {t_c-3u} 12 {t_c-2.5u} 12 {t_c-0.5u} {hold_down}
+ {t_d-2u} {hold_down} {t_d-1.5u} 12 {t_d-0.5u} {hold_down} {t_end} {hold_down})

iiref iref_sink 0 2.5u
vtm tm_drive 0 0

* Newton gets 1000 iterations a sweep step, as in dc_trip, so that it reaches the one state past
* each fold itself. With 200 or 500, the rising fold at ss_cold or ff_hot_low went to the transient
* fallback, which stopped on a step too small.
.options itl1=500 itl2=1000

.control
save v(out) v(vdd)

* TRIPS
* The point just past each fold has no DC path from the state before it, so ngspice may reach
* it through its transient fallback. Only one latch state is left there, so the fallback settles.
dc isweep 6u 14u 2n
write up.raw v(out)
let mid = v(out) - v(vdd)/2
let trip = -1
meas dc trip when mid=0 rise=1
set trip_up = "$&trip"
dc isweep 14u 6u -2n
write down.raw v(out)
let mid = v(out) - v(vdd)/2
let trip = -1
meas dc trip when mid=0 fall=1
set trip_down = "$&trip"

* STEPS
* Without both trips no step run is made, and the post step fails on the missing file.
if $trip_up > 6u & $trip_down > 6u
  let hold = $trip_up * 1e6 - 0.2
  set hold_up = "$&hold"
  let hold = $trip_down * 1e6 + 0.2
  set hold_down = "$&hold"
  alterparam hold_up = $hold_up
  alterparam hold_down = $hold_down
  reset
  save v(out) v(vdd) v(supply) v(iwave)
  tran 1n 43.38u 0 5n
  write step.raw v(out) v(vdd) v(supply) v(iwave)
end
.endc
.end

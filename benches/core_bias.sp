halic_hold and halic_core bias-good hold, release and overload recovery
vsup vsup 0 {vdd}
rsup vsup vdd 1

* SENSE SOURCE
isns 0 a pwl(0 8u 20u 8u 20.001u 12u)
rsns a 0 10meg
csns a 0 0.2p

* THRESHOLD SOURCE
* Late threshold with the 1 us settling of the threshold filter, then lost at 30 us
ith 0 b exp(0 10u 1u 1u 30u 10n)
rth b 0 50meg
cth b 0 0.2p

xhold vdd 0 b hold halic_hold
xcore vdd 0 a b hold cmp halic_core

* OUTPUT LOAD
xload load cmp vdd 0 sg13g2_inv_1
cload cmp 0 10f

.control
save v(cmp) v(vsup) v(a) v(b) v(xhold.r) v(hold)

* LATE THRESHOLD
tran 5n 36u
write bias.raw v(cmp) v(a) v(b) v(xhold.r) v(hold)
let mid = v(cmp) - v(vsup)/2
let held = v(hold) - v(vsup)/2
let early_v = -1
let t_release = -1
let t_rise = -1
let t_fall = -1
meas tran early_v max v(cmp) from=0 to=20u
meas tran t_release when held=0 fall=1
meas tran t_rise when mid=0 rise=1 from=20u
meas tran t_fall when mid=0 fall=1 from=30u
if early_v > -1
  let hold_peak_v = early_v
  echo "hold_peak_v = $&hold_peak_v"
end
if t_release > 0
  let release_us = (t_release - 3.303u) * 1e6
  echo "release_us = $&release_us"
end
if t_rise > 20u
  let decide_ns = (t_rise - 20.0005u) * 1e9
  echo "decide_ns = $&decide_ns"
end
if t_fall > 30u
  let loss_us = (t_fall - 30u) * 1e6
  echo "loss_us = $&loss_us"
end

* OVERLOAD
* Crossings of 10 uA at 1.03, 1.75 and 2.03 us
alter @ith[exp] = [ 10u 10u 1u 1u 30u 10n ]
alter @isns[pwl] = [ 0 0 1u 0 1.3u 100u 1.8u 0 2u 0 2.3u 100u ]
tran 1n 2.2u
let mid = v(cmp) - v(vsup)/2
let t_over_fall = -1
let t_over_rise = -1
meas tran t_over_fall when mid=0 fall=1 from=1.5u
meas tran t_over_rise when mid=0 rise=1 from=1.9u
if t_over_fall > 1.5u
  let overload_down_ns = (t_over_fall - 1.75u) * 1e9
  echo "overload_down_ns = $&overload_down_ns"
end
if t_over_rise > 1.9u
  let overload_up_ns = (t_over_rise - 2.03u) * 1e9
  echo "overload_up_ns = $&overload_up_ns"
end

* NO THRESHOLD
alter @ith[exp] = [ 0 0 1u 1u 30u 10n ]
dc isns 0 100u 0.5u
let idle_v = -1
meas dc idle_v max v(cmp)
if idle_v > -1
  let absent_peak_v = idle_v
  echo "absent_peak_v = $&absent_peak_v"
end
.endc
.end

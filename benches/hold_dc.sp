halic_hold supply-level release, supply current and assert time after a supply drop
* The supply falls to 0.6 V in 100 ns once the timer has filled.
vsup vsup 0 dc {vdd} pwl(0 {vdd} 40u {vdd} 40.1u 0.6 41.1u 0.6)
vidd vsup vdd 0

* THRESHOLD SOURCE
* Mn2 stand-in, as in the core
ith 0 b dc 10u
rth b 0 50meg
xmn2 b b 0 0 sg13_lv_nmos w=4.4u l=2.5u

xhold vdd 0 b hold halic_hold

.control
save v(vdd) v(hold) v(xhold.good) i(vidd)

* SUPPLY SWEEP
dc vsup 0 1.4 2m
let good_mid = v(xhold.good) - v(vdd)/2
let hold_mid = v(hold) - v(vdd)/2
let good_at = -1
let release_at = -1
meas dc good_at when good_mid=0 rise=1 from=0.3
meas dc release_at when hold_mid=0 fall=1 from=0.3
if good_at > 0
  echo "good_vdd_v = $&good_at"
end
set loss_level = "$&release_at"
if release_at > 0
  echo "release_vdd_v = $&release_at"
end

* SUPPLY CURRENT
* Taken from a transient after the release timer has filled, since a failed operating point
* would pass unseen. The run goes on into the supply drop.
tran 1n 40.4u 0 50n
let idd = 1
let hold_end = -1
meas tran idd avg i(vidd) from=30u to=40u
meas tran hold_end find v(hold) at=40u
if idd < 1
  let idd_ua = idd * 1e6
  echo "idd_ua = $&idd_ua"
end
if hold_end > -1
  echo "hold_end_v = $&hold_end"
end

* ASSERT TIME
* From vdd falling through the release level of the sweep to hold above v(vdd)/2
if $loss_level > 0
  let hold_up = v(hold) - v(vdd)/2
  let t_loss = -1
  let t_hold = -1
  meas tran t_loss when v(vdd)=$loss_level fall=1 from=40u
  meas tran t_hold when hold_up=0 rise=1 from=40u
  if t_loss > 0
    if t_hold > 0
      let hold_assert_ns = (t_hold - t_loss) * 1e9
      echo "hold_assert_ns = $&hold_assert_ns"
    end
  end
end
.endc
.end

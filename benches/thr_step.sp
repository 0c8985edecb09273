halic_thr step response of the threshold current

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0

* REFERENCE SINK
iref_src iref vss pwl(0 2.5u 10u 2.5u 10.001u 2.75u 20u 2.75u 20.001u 2.5u)
rref iref vss 50meg
cref iref vss 0.2p

* THRESHOLD MIRROR INTO THE CORE
* The top is split here only to put an ammeter on the threshold line.
* trim at code 32
xthr vdd vss iref vdd vss vss vss vss vss ith halic_thr
vith ith b 0
xhold vdd vss b hold halic_hold
xcore vdd vss a b hold cmp halic_core
isns vss a 8u
rsns a vss 10meg
csns a vss 0.2p

.control
save i(vith) v(b)
tran 5n 30u 0 10n

let time_end = time[length(time) - 1]
if time_end < 29.9u
  echo "thr_step: transient stopped at $&time_end s"
  quit 1
end

* SETTLED VALUES
meas tran ith_low avg i(vith) from=9u to=10u
meas tran ith_high avg i(vith) from=19u to=20u
meas tran ith_back avg i(vith) from=29u to=30u
meas tran ith_peak max i(vith) from=10u to=20u
meas tran ith_dip min i(vith) from=20u to=30u

* OVERSHOOT OF BOTH STEPS
let overshoot_up = 100 * (ith_peak - ith_high) / (ith_high - ith_low)
let overshoot_down = 100 * (ith_back - ith_dip) / (ith_high - ith_back)
let overshoot_pct = max(overshoot_up, overshoot_down)
let ith_low_ua = ith_low * 1e6
let ith_high_ua = ith_high * 1e6
let ith_back_ua = ith_back * 1e6
echo "ith_low_ua = $&ith_low_ua"
echo "ith_high_ua = $&ith_high_ua"
echo "ith_back_ua = $&ith_back_ua"
echo "overshoot_up_pct = $&overshoot_up"
echo "overshoot_down_pct = $&overshoot_down"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end

halic_core dc trips, stage levels and supply
vsup vsup 0 {vdd}
rsup vsup vdd 1

* SENSE SOURCE
isweep 0 a dc 6u
rsns a 0 10meg
csns a 0 0.2p

* THRESHOLD SOURCE
ith 0 b dc 10u
rth b 0 50meg
cth b 0 0.2p

* hold released
xcore vdd 0 a b 0 cmp halic_core

* OUTPUT LOAD
xload load cmp vdd 0 sg13g2_inv_1
cload cmp 0 10f

.control
save v(cmp) v(xcore.s) i(vsup) v(vsup)

* UP SWEEP
dc isweep 6u 14u 2n
write up.raw v(cmp)
let stage_high = -1
let supply = -1
let idd = 1
meas dc stage_high find v(xcore.s) at=6u
meas dc supply find v(vsup) at=6u
meas dc idd find i(vsup) at=12u

* DOWN SWEEP
dc isweep 14u 6u -2n
write down.raw v(cmp)
let stage_low = -1
meas dc stage_low find v(xcore.s) at=14u

* STAGE LEVELS AND SUPPLY
* The stage output is high below the trips (read at 6 uA) and low above them (at 14 uA).
if dc2.stage_low > -1
  let stage_low_v = dc2.stage_low
  echo "stage_low_v = $&stage_low_v"
end
if dc1.stage_high > -1 & dc1.supply > 0
  let stage_high_v = dc1.stage_high
  let stage_high_drop_v = dc1.supply - dc1.stage_high
  echo "stage_high_v = $&stage_high_v"
  echo "stage_high_drop_v = $&stage_high_drop_v"
end
if dc1.idd < 0
  let idd_ua = -dc1.idd * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end

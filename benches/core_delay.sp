halic_core delay for an 8 to 12 to 8 uA sense step
vsup vsup 0 {vdd}
rsup vsup vdd 1

* SENSE SOURCE
isns 0 a pwl(0 8u 100n 8u 101n 12u 400n 12u 401n 8u)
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
save v(cmp) v(vsup) v(a) v(xcore.a1) v(xcore.c) v(xcore.d) v(xcore.s)

* TRIP LEVELS OF A1
* a1 where the slow sweeps flip cmp, kept in variables across the analyses
option itl1=500 itl2=200
let a1_up = -1
let a1_down = -1
dc isns 8u 12u 5n
let cmp_mid = v(cmp) - v(vsup)/2
meas dc a1_up find v(xcore.a1) when cmp_mid=0 rise=1
set a1_up = "$&a1_up"
dc isns 12u 8u -5n
let cmp_mid = v(cmp) - v(vsup)/2
meas dc a1_down find v(xcore.a1) when cmp_mid=0 fall=1
set a1_down = "$&a1_down"

tran 10p 700n
write delay.raw v(cmp) v(a) v(xcore.a1) v(xcore.c) v(xcore.d) v(xcore.s)

* EDGES
let mid = v(cmp) - v(vsup)/2
let t_rise = -1
let t_fall = -1
meas tran t_rise when mid=0 rise=1 from=100.5n
meas tran t_fall when mid=0 fall=1 from=400.5n

* INPUT LOOP
* Step response of the regulated input on the mirror node a1, read before the latch flips, whose
* edge couples into a1 through the wiring
let a1_start = -1
let a1_end = -1
let a1_peak = -1
meas tran a1_start find v(xcore.a1) at=100n
meas tran a1_end find v(xcore.a1) at=390n
meas tran a1_peak max v(xcore.a1) from=100n to=112n
if a1_start > 0 & a1_end > a1_start
  let input_overshoot_pct = (a1_peak - a1_end) / (a1_end - a1_start) * 100
  echo "input_overshoot_pct = $&input_overshoot_pct"
end

* PARTS OF EACH EDGE
* input: source step to a1 at its trip level; latch: to the c = d crossing; stage: to cmp at half
* the supply
let cd = v(xcore.c) - v(xcore.d)
let t_a1_up = -1
let t_a1_down = -1
let t_cd_up = -1
let t_cd_down = -1
meas tran t_a1_up when v(xcore.a1)=$a1_up rise=1 from=100n
meas tran t_a1_down when v(xcore.a1)=$a1_down fall=1 from=400n
meas tran t_cd_up when cd=0 fall=1 from=100.5n
meas tran t_cd_down when cd=0 rise=1 from=400.5n
if $a1_up > 0 & t_a1_up > 100.5n & t_cd_up > t_a1_up & t_rise > t_cd_up
  let input_up_ns = (t_a1_up - 100.5n) * 1e9
  let latch_up_ns = (t_cd_up - t_a1_up) * 1e9
  let stage_up_ns = (t_rise - t_cd_up) * 1e9
  echo "input_up_ns = $&input_up_ns"
  echo "latch_up_ns = $&latch_up_ns"
  echo "stage_up_ns = $&stage_up_ns"
end
if $a1_down > 0 & t_a1_down > 400.5n & t_cd_down > t_a1_down & t_fall > t_cd_down
  let input_down_ns = (t_a1_down - 400.5n) * 1e9
  let latch_down_ns = (t_cd_down - t_a1_down) * 1e9
  let stage_down_ns = (t_fall - t_cd_down) * 1e9
  echo "input_down_ns = $&input_down_ns"
  echo "latch_down_ns = $&latch_down_ns"
  echo "stage_down_ns = $&stage_down_ns"
end

* FIGURES
let ok_up = t_rise > 100.5n
let ok_down = t_fall > 400.5n
if ok_up
  let up_ns = (t_rise - 100.5n) * 1e9
  echo "up_ns = $&up_ns"
end
if ok_down
  let down_ns = (t_fall - 400.5n) * 1e9
  echo "down_ns = $&down_ns"
end
if ok_up & ok_down
  let worst_ns = up_ns
  if down_ns > up_ns
    let worst_ns = down_ns
  end
  echo "worst_ns = $&worst_ns"
end
.endc
.end

HALIC threshold trim: untrimmed trips, the centring code and its drift over temperature
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

vsupply supply 0 {vdd}
isweep 0 isns 6u
iiref iref_sink 0 2.5u
vtm tm_drive 0 0

* As in dc_trip, the point past each fold is reached through the transient fallback. KLU was
* tried for speed, and its fallback stopped on a step too small in three of 60 samples.
.options itl1=500 itl2=200

.control
save v(out) v(trim_code)

* SETTINGS
* Figures live in the const plot, which later analyses leave in place. A set variable would keep
* six digits, fewer than meas gives.
setplot const
let level = @vsupply[dc] / 2
let lsb = 40n
let coarse = 20n
let fine = 5n
let margin = 0.15u
let drift_margin = 1u
let untrimmed = 32
let corner_temp = $temp

* UNTRIMMED TRIPS
* dc_trip's sweeps at a coarser step, enough to pick the code, whose neighbours are measured too.
dc isweep 6u 14u $&coarse
write untrimmed_up.raw v(out) v(trim_code)
let trip = 0
meas dc trip when v(out)=$&level rise=1
set sweep = $curplot
setplot const
let untrimmed_up = {$sweep}.trip

dc isweep 14u 6u -$&coarse
write untrimmed_down.raw v(out) v(trim_code)
let trip = 0
meas dc trip when v(out)=$&level fall=1
set sweep = $curplot
setplot const
let untrimmed_down = {$sweep}.trip

if untrimmed_up le 6u | untrimmed_down le 6u
  echo Error: the sweeps at code 32 found no trip
  quit 1
end
let centring = untrimmed + floor((10u - (untrimmed_up + untrimmed_down) / 2) / lsb + 0.5)
if centring lt 0
  let centring = 0
end
if centring gt 63
  let centring = 63
end

* CANDIDATE CODES
* The centring code and its neighbours run as an outer sweep of the code, so that they share one
* operating point. Each inner sweep ends past its trip, and the next one starts beyond the other
* trip, where the latch has one state. A code's trips are predicted from the untrimmed ones scaled
* by its threshold, since the hysteresis scales too.
let first = centring - 1
if first lt 0
  let first = 0
end
let last = centring + 1
if last gt 63
  let last = 63
end
let count = last - first + 1
let start = untrimmed_down * (1 + (first - untrimmed) * lsb / 10u) - margin
let stop = untrimmed_up * (1 + (last - untrimmed) * lsb / 10u) + margin
let ups = vector(3)
let downs = vector(3)

dc isweep $&start $&stop $&fine vtrim_code $&first $&last 1
write candidates_up.raw v(out) v(trim_code)
let trip1 = 0
let trip2 = 0
let trip3 = 0
meas dc trip1 when v(out)=$&level rise=1
meas dc trip2 when v(out)=$&level rise=2
if count eq 3
  meas dc trip3 when v(out)=$&level rise=3
end
set sweep = $curplot
setplot const
let ups[0] = {$sweep}.trip1
let ups[1] = {$sweep}.trip2
let ups[2] = {$sweep}.trip3

dc isweep $&stop $&start -$&fine vtrim_code $&first $&last 1
write candidates_down.raw v(out) v(trim_code)
let trip1 = 0
let trip2 = 0
let trip3 = 0
meas dc trip1 when v(out)=$&level fall=1
meas dc trip2 when v(out)=$&level fall=2
if count eq 3
  meas dc trip3 when v(out)=$&level fall=3
end
set sweep = $curplot
setplot const
let downs[0] = {$sweep}.trip1
let downs[1] = {$sweep}.trip2
let downs[2] = {$sweep}.trip3

* the code nearest 10 uA, the centring code on a tie
let index = centring - first
let best = centring
let best_error = abs((ups[index] + downs[index]) / 2 - 10u)
let best_up = ups[index]
let best_down = downs[index]
let index = 0
while index lt count
  if ups[index] le start | downs[index] le start
    echo Error: a candidate sweep found no trip
    quit 1
  end
  let miss = abs((ups[index] + downs[index]) / 2 - 10u)
  if miss lt best_error
    let best = first + index
    let best_error = miss
    let best_up = ups[index]
    let best_down = downs[index]
  end
  let index = index + 1
end
echo trim_code_applied = $&best

* DRIFT OF THE TRIMMED CENTRE
* The trimmed code is swept at -40 and at 125 C with the corner's process and supply. A corner
* already at one of them skips it, and the post step takes the trimmed pair.
alter vtrim_code dc = $&best
let start = best_down - drift_margin
let stop = best_up + drift_margin
foreach degrees -40 125
  setplot const
  if $degrees eq corner_temp
    continue
  end
  if $degrees lt 0
    set name = cold
  else
    set name = hot
  end
  option temp = $degrees

  dc isweep $&start $&stop $&fine
  write {$name}_up.raw v(out) v(trim_code)
  let trip = 0
  meas dc trip when v(out)=$&level rise=1
  set sweep = $curplot
  setplot const
  let up = {$sweep}.trip

  dc isweep $&stop $&start -$&fine
  write {$name}_down.raw v(out) v(trim_code)
  let trip = 0
  meas dc trip when v(out)=$&level fall=1
  set sweep = $curplot
  setplot const
  let down = {$sweep}.trip

  if up le start | down le start
    echo Error: no trip inside the $name sweeps
    quit 1
  end
end
.endc
.end

HALIC threshold trim: untrimmed trips, the centring code and its drift over temperature
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

vsupply supply 0 {vdd}
isweep 0 isns 6u
iiref iref_sink 0 2.5u
vtm tm_drive 0 0

* As in dc_trip, the point past each fold is reached through the transient fallback. KLU takes a
* fifth less time than the default solver here, with the same trips to the last digit printed.
.options itl1=500 itl2=200 klu

.control
save v(out) v(trim_code)

* SETTINGS
* Figures live in the const plot, which later analyses leave in place. A set variable would keep
* six digits, fewer than meas gives.
setplot const
let level = @vsupply[dc] / 2
let lsb = 40n
let coarse = 40n
let fine = 5n
let margin = 0.12u
let drift_margin = 0.3u
let untrimmed = 32
let corner_temp = $temp

* COARSE SWEEPS AT CODE 32
dc isweep 6u 14u $&coarse
write coarse_up.raw v(out) v(trim_code)
let trip = 0
meas dc trip when v(out)=$&level rise=1
set sweep = $curplot
setplot const
let coarse_up = {$sweep}.trip

dc isweep 14u 6u -$&coarse
write coarse_down.raw v(out) v(trim_code)
let trip = 0
meas dc trip when v(out)=$&level fall=1
set sweep = $curplot
setplot const
let coarse_down = {$sweep}.trip

if coarse_up le 6u | coarse_down le 6u
  echo Error: the coarse sweeps at code 32 found no trip
  quit 1
end

* FINE SWEEPS
* Each pair runs at one code and temperature. Its up sweep starts below the falling trip and its
* down sweep above the rising trip, so the latch has one state at the first point. A code's trips
* are predicted from the untrimmed ones scaled by its threshold, since the hysteresis scales too.
* A corner already at -40 or 125 C skips that pass, and the post step takes the trimmed pair.
let pass = -1
foreach name untrimmed low mid high cold hot
  setplot const
  let pass = pass + 1
  let skip = 0
  if pass eq 0
    let code = untrimmed
    let start = coarse_down - 2 * coarse - margin
    let stop = coarse_up + 2 * coarse + margin
  end
  if pass ge 1 & pass le 3
    let code = centring + pass - 2
    if code lt 0
      let code = 0
    end
    if code gt 63
      let code = 63
    end
    let scale = 1 + (code - untrimmed) * lsb / 10u
    let start = untrimmed_down * scale - margin
    let stop = untrimmed_up * scale + margin
  end
  if pass eq 4
    let code = best
    let start = best_down - drift_margin
    let stop = best_up + drift_margin
    let skip = corner_temp eq -40
    option temp = -40
  end
  if pass eq 5
    let skip = corner_temp eq 125
    option temp = 125
  end
  if skip
    continue
  end
  alter vtrim_code dc = $&code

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

  if up le start | up ge stop | down le start | down ge stop
    echo Error: no trip inside the $name sweeps at code $&code
    quit 1
  end
  let centre = (up + down) / 2

  * centring code from the untrimmed centre
  if pass eq 0
    let untrimmed_up = up
    let untrimmed_down = down
    let centring = untrimmed + floor((10u - centre) / lsb + 0.5)
    if centring lt 0
      let centring = 0
    end
    if centring gt 63
      let centring = 63
    end
  end

  * the code nearest 10 uA, the middle one on a tie
  if pass eq 1
    let low_code = code
    let low_error = abs(centre - 10u)
    let low_up = up
    let low_down = down
  end
  if pass eq 2
    let best = code
    let best_error = abs(centre - 10u)
    let best_up = up
    let best_down = down
  end
  if pass eq 3
    if low_error lt best_error
      let best = low_code
      let best_error = low_error
      let best_up = low_up
      let best_down = low_down
    end
    if abs(centre - 10u) lt best_error
      let best = code
      let best_up = up
      let best_down = down
    end
    echo trim_code_applied = $&best
  end
end
.endc
.end

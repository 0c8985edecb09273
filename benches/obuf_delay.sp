halic_obuf delay, test pin drive and input capacitance

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 1
vidd vdd vdd_obuf 0
vlogic_supply logic_supply 0 {vdd}
rlogic_supply logic_supply vdd_logic 1

* STIMULUS
* cmp pulses once with tm low and once with tm high, each long enough for tout to settle on 5 pF.
vcmp_in cmp_in 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0 300n 0 301n {vdd} 900n {vdd} 901n 0)
vtm_in tm_in 0 pwl(0 0 200n 0 201n {vdd})
xcmp_drive cmp_drive cmp_in vdd_logic 0 sg13g2_buf_1
vcin cmp_drive cmp 0
xtm_drive tm tm_in vdd_logic 0 sg13g2_buf_1

* DEVICE AND LOADS
xobuf vdd_obuf 0 cmp tm out tout halic_obuf
xload load out vdd_logic 0 sg13g2_inv_1
cout out 0 5f
ctout tout 0 5p

.control
save v(supply) v(cmp) v(out) v(tout) i(vcin) i(vidd)
tran 0.02n 1100n
let supply_v = v(supply)[0]
let half = supply_v / 2
let out_rise = -1
let out_fall = -1
let tout_rise = -1
let tout_fall = -1
let tout_low = -1
let charge = -1
let idd_low = -1
let idd_high = -1
meas tran out_rise trig v(cmp) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran out_fall trig v(cmp) val=$&half fall=1 targ v(out) val=$&half fall=1
meas tran tout_rise trig v(cmp) val=$&half rise=2 targ v(tout) val=$&half rise=1
meas tran tout_fall trig v(cmp) val=$&half fall=2 targ v(tout) val=$&half fall=1
meas tran tout_low max v(tout) from=40n to=120n
meas tran charge integ i(vcin) from=15n to=60n
meas tran idd_low avg i(vidd) from=250n to=295n
meas tran idd_high avg i(vidd) from=800n to=895n

if out_rise > 0
  let value = out_rise * 1e9
  echo "out_rise_ns = $&value"
end
if out_fall > 0
  let value = out_fall * 1e9
  echo "out_fall_ns = $&value"
end
if tout_rise > 0
  let value = tout_rise * 1e9
  echo "tout_rise_ns = $&value"
end
if tout_fall > 0
  let value = tout_fall * 1e9
  echo "tout_fall_ns = $&value"
end

* WORST EDGES
* Printed only when both edges were measured, so a lost edge leaves the row without a figure.
if out_rise > 0
  if out_fall > 0
    let value = max(out_rise, out_fall) * 1e9
    echo "out_delay_ns = $&value"
  end
end
if tout_rise > 0
  if tout_fall > 0
    let value = max(tout_rise, tout_fall) * 1e9
    echo "tout_delay_ns = $&value"
  end
end
if tout_low > -1
  echo "tout_low_v = $&tout_low"
end
if charge > 0
  let value = charge / supply_v * 1e15
  echo "cin_ff = $&value"
end
if idd_low > -1
  if idd_high > -1
    let value = max(abs(idd_low), abs(idd_high)) * 1e9
    echo "idd_na = $&value"
  end
end
.endc
.end

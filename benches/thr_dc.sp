halic_thr ratio, compliance, bias current and late-bias settling

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 1
vsupply_late supply_late 0 {vdd}
rsupply_late supply_late vdd_late 1
vground vss 0 0

* STATIC COPY
* The output is swept by vout, and the core stand-in on the same node gives its own current,
* so the operating point is where the two currents cross.
iref_src ref_src vss 2.5u
rref ref_src vss 50meg
cref ref_src vss 0.2p
vpin iref ref_src 0
* trim at code 32
xthr vdd vss iref vdd vss vss vss vss vss ith halic_thr
vith ith out 0
vout out vss 0
vdiode out b 0
xmn2 b b vss vss sg13_lv_nmos w=4.4u l=2.5u

* LATE-BIAS COPY
iref_late ref_late vss pwl(0 0 1u 0 1.001u 2.5u)
rref_late ref_late vss 50meg
cref_late ref_late vss 0.2p
xthr_late vdd_late vss ref_late vdd_late vss vss vss vss vss ith_late halic_thr
vith_late ith_late b_late 0
xmn2_late b_late b_late vss vss sg13_lv_nmos w=4.4u l=2.5u

.control
save i(vith) i(vdiode) i(vpin) i(vsupply) v(supply) i(vith_late)

* BIAS CURRENT
op
let idd_ua = (-i(vsupply) - i(vpin) - i(vith)) * 1e6
let vout_max = v(supply) - 0.35
echo "idd_ua = $&idd_ua"

* OUTPUT SWEEP
dc vout 0 $&vout_max 2m
let crossing = i(vith) - i(vdiode)
let vb = -1
meas dc vb when crossing=0
meas dc ith_b find i(vith) at=vb
meas dc ipin_b find i(vpin) at=vb
meas dc ith_max max i(vith)
meas dc ith_min min i(vith)
* The ratio error is ith against four times the pin current, so the bench reference's own
* loading is left out. Compliance is the whole spread of ith over the output sweep.
let ratio_err_pct = 100 * (ith_b / (4 * ipin_b) - 1)
let ith_err_pct = 100 * (ith_b / 10u - 1)
let compliance_err_pct = 100 * (ith_max - ith_min) / ith_b
let vb_mv = vb * 1e3
let ith_ua = ith_b * 1e6
let ipin_ua = ipin_b * 1e6
if vb > 0
  echo "vb_mv = $&vb_mv"
  echo "ith_ua = $&ith_ua"
  echo "ipin_ua = $&ipin_ua"
  echo "ratio_err_pct = $&ratio_err_pct"
  echo "ith_err_pct = $&ith_err_pct"
  echo "compliance_err_pct = $&compliance_err_pct"
end

* LATE BIAS
tran 5n 16u 0 10n
let time_end = time[length(time) - 1]
if time_end < 15.9u
  echo "thr_dc: transient stopped at $&time_end s"
  quit 1
end
meas tran ith_absent avg i(vith_late) from=0.5u to=0.95u
meas tran ith_final avg i(vith_late) from=15u to=16u
let deviation = abs(i(vith_late) - ith_final) / ith_final
let settled = -1
meas tran settled when deviation=0.01 cross=last
let settle_us = (settled - 1u) * 1e6
let ith_absent_na = ith_absent * 1e9
echo "ith_absent_na = $&ith_absent_na"
if settled > 0
  echo "settle_us = $&settle_us"
end
.endc
.end

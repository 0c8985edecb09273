halic_tsw on-resistance, leakage and pin clamp

* SUPPLIES
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic_supply logic_supply 0 {vdd}
rlogic_supply logic_supply vdd_logic 1

* TEST MODE
vtm_low tm_low_in 0 0
vtm_high tm_high_in 0 pwl(0 0 10n 0 11n {vdd})
xbuf_low tm_low tm_low_in vdd_logic 0 sg13g2_buf_1
xbuf_high tm_high tm_high_in vdd_logic 0 sg13g2_buf_1

* SENSE PATH AT 10 UA
isns10 0 src10 10u
rsns10 src10 0 10meg
csns10 src10 0 0.2p
vpin10 src10 isns10 0
itest10 0 tsrc10 0
rtest10 tsrc10 0 100meg
ctest10 tsrc10 0 5p
vdd10 vdd vdd10 0
xsw10 vdd10 0 isns10 tsrc10 tm_low a10 halic_tsw
vmn10 a10 d10 0
xmn10 d10 d10 0 0 sg13_lv_nmos w=3.4u l=1.7u

* SENSE PATH AT 100 UA
isns100 0 src100 100u
rsns100 src100 0 10meg
csns100 src100 0 0.2p
vpin100 src100 isns100 0
itest100 0 tsrc100 0
rtest100 tsrc100 0 100meg
ctest100 tsrc100 0 5p
xsw100 vdd 0 isns100 tsrc100 tm_low a100 halic_tsw
vmn100 a100 d100 0
xmn100 d100 d100 0 0 sg13_lv_nmos w=3.4u l=1.7u

* TEST PATH AT 10 UA
isnst 0 srct 0
rsnst srct 0 10meg
csnst srct 0 0.2p
itestt 0 itestt_pin 10u
rtestt itestt_pin 0 100meg
ctestt itestt_pin 0 5p
vddt vdd vddt 0
xswt vddt 0 srct itestt_pin tm_high at halic_tsw
vmnt at dt 0
xmnt dt dt 0 0 sg13_lv_nmos w=3.4u l=1.7u

* FIGURES
* leak_na is read from the test gate's channel currents, because the diode park keeps that leakage
* off the pins. clamp_leak_na is the rest of the loss between the isns pin and Mn1 (clamp, parking,
* junctions), and goes negative where the n-well junctions inject more than the clamp draws.
.control
save v(isns10) v(a10) i(vmn10) v(isns100) v(a100) i(vmn100) v(itestt_pin) v(at) i(vmnt)
+ i(vpin10) i(vdd10) i(vddt) v(vdd) @n.xsw10.xtest_n.nsg13_lv_nmos[ids] @n.xsw10.xtest_p.nsg13_lv_pmos[ids]
tran 10n 5u
let last = length(time) - 1
if time[last] > 4.99e-6
  let ron10 = (v(isns10)[last] - v(a10)[last]) / i(vmn10)[last] / 1e3
  let ron100 = (v(isns100)[last] - v(a100)[last]) / i(vmn100)[last] / 1e3
  let ron_test = (v(itestt_pin)[last] - v(at)[last]) / i(vmnt)[last] / 1e3
  let leak = (abs(@n.xsw10.xtest_n.nsg13_lv_nmos[ids][last]) + abs(@n.xsw10.xtest_p.nsg13_lv_pmos[ids][last])) * 1e9
  let loss = (i(vpin10)[last] - i(vmn10)[last]) * 1e9
  let clamp_leak = loss - leak
  let pin100 = v(isns100)[last]
  let headroom = v(vdd)[last] - pin100
  let a10 = v(a10)[last]
  let idd = max(abs(i(vdd10)[last]), abs(i(vddt)[last])) * 1e9
  echo "ron_10u_kohm = $&ron10"
  echo "ron_100u_kohm = $&ron100"
  echo "ron_test_10u_kohm = $&ron_test"
  echo "leak_na = $&leak"
  echo "clamp_leak_na = $&clamp_leak"
  echo "loss_na = $&loss"
  echo "isns_pin_100u_v = $&pin100"
  echo "isns_headroom_100u_v = $&headroom"
  echo "idd_na = $&idd"
  echo "a_10u_v = $&a10"
end
.endc
.end

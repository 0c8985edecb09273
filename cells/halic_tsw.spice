.subckt halic_tsw vdd vss isns itest tm a

* TM INVERTER
* minimum drive, tm moves only on test entry and exit
xinv_n tm_b tm vss vss sg13_lv_nmos w=0.5u l=0.13u
xinv_p tm_b tm vdd vdd sg13_lv_pmos w=1u l=0.13u

* SENSE GATE
* ss_cold, a at 0.44 V leaves Vgs 0.64 V: gm/ID 14 at L 0.13u, 10 uA/um, about 1 kOhm at 10 uA
xsense_n isns tm_b a vss sg13_lv_nmos w=8u l=0.13u
* ss_hot, 100 uA with a near 0.9 V: gm/ID 4 at L 0.13u, 50 uA/um, drop under 40 mV
xsense_p isns tm a vdd sg13_lv_pmos w=12u l=0.13u

* TEST GATE
* same sizes as the sense gate, so both modes see the same Ron
xtest_n itest tm a vss sg13_lv_nmos w=8u l=0.13u
xtest_p itest tm_b a vdd sg13_lv_pmos w=12u l=0.13u

* SENSE PARKING
* parked current only, the pin clamp limits the drop at 100 uA
xpark_n isns tm dummy vss sg13_lv_nmos w=2u l=0.13u
xpark_p isns tm_b dummy vdd sg13_lv_pmos w=4u l=0.13u
* copy of Mn1, two 1.7u/1.7u units at 10 uA
xdummy dummy dummy vss vss sg13_lv_nmos w=3.4u l=1.7u

* TEST PARKING
* itest returns to vss through a minimum diode. The off test gate's own leakage then lifts itest
* by about 0.1 V and holds that gate's NMOS below its source, which cuts its leakage at ff_hot
* about ten times.
xground itest tm_b ground vss sg13_lv_nmos w=0.5u l=0.13u
xground_diode ground ground vss vss sg13_lv_nmos w=0.15u l=0.13u

* PIN CLAMP
* The detector compares isns with vdd rather than with vss. A clamp to vss alone cannot leak only
* nA at 0.33 V at ff_hot and still conduct at 0.9 V at ss_hot. guard falls near vdd - 0.3 V
* (0.8 V at ss_hot, 0.95 V at ff_hot), and the cell draws about 50 nA from vdd at 10 uA (tsw_ron
* at ff_hot, schematic). The detector is 1.5 um wide so that guard reaches the clamp's threshold
* while a 1 ns step to 100 uA is still lifting the pin. At 0.15 um the pin came within 87 mV of
* vdd (pin_step at ss_hot, schematic).
xdetect_p guard isns vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xdetect_n guard isns foot vss sg13_lv_nmos w=1.5u l=0.13u
* PMOS diode in the foot sets the high trip point and the low idle current
xfoot foot vss vss vdd sg13_lv_pmos w=1.5u l=0.13u
* about 17 uA at a pin of 0.9 V (ss_hot), gate at vdd and under 1 nA while idle
xclamp isns guard vss vdd sg13_lv_pmos w=2u l=0.13u

* ROUTING ESTIMATES
xwire_tm_b tm_b vss cparasitic c=3f
xwire_guard guard vss cparasitic c=1f
.ends

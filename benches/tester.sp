HALIC production test procedure on halic_top, against dc_trip's sweeps on halic
.include $ROOT/cells/halic.spice
.include $ROOT/cells/halic_top.spice
.include $ROOT/benches/environment_top.inc
.include $ROOT/benches/tester_stimulus.inc

vsupply supply 0 {vdd}
iiref iref_sink 0 2.5u

* DC SWEEPS ON HALIC
* dc_trip's circuit sits in a subcircuit of its own, so its pins stay apart from halic_top's.
.subckt dc_fixture supply isns itest iref_sink tm_drive out tout
.include $ROOT/benches/environment.inc
.ends

xdc dc_supply dc_isns dc_itest dc_iref dc_tm dc_out dc_tout dc_fixture
vdc_supply dc_supply 0 {vdd}
isweep 0 dc_isns 6u
itest_sweep 0 dc_itest 0
idc_iref dc_iref 0 2.5u
vdc_mode dc_mode 0 0
edc_tm dc_tm 0 dc_mode 0 {vdd}

* Gear lost the step at tclk edges (timestep too small at supply_fed) with the default charge
* tolerance. A tighter one shortens the steps into each edge and carries the run through.
.option chgtol=1e-16

* The point just past each fold has no DC path from the state before it, so ngspice may reach
* it through its transient fallback. Only one latch state is left there, so the fallback settles.
.control
save v(out) v(tout) v(itest) v(dc_out) v(dc_tout)
run
write tester.raw v(out) v(tout) v(itest)

dc isweep 6u 14u 2n
write normal_up.raw v(dc_out)
dc isweep 14u 6u -2n
write normal_down.raw v(dc_out)

alter isweep dc = 0
alter vdc_mode dc = 1
dc itest_sweep 6u 14u 2n
write test_up.raw v(dc_tout)
dc itest_sweep 14u 6u -2n
write test_down.raw v(dc_tout)
.endc
.end

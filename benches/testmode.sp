HALIC trip shift between the sense input and the test input
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

vsupply supply 0 {vdd}
isweep 0 isns 6u
itest_sweep 0 itest 0
iiref iref_sink 0 2.5u
vmode mode 0 0
etm tm_drive 0 mode 0 {vdd}

* The point just past each fold has no DC path from the state before it, so ngspice may reach
* it through its transient fallback. Only one latch state is left there, so the fallback settles.
.control
save v(out) v(tout)
dc isweep 6u 14u 2n
write normal_up.raw v(out)
dc isweep 14u 6u -2n
write normal_down.raw v(out)

alter isweep dc = 0
alter vmode dc = 1
dc itest_sweep 6u 14u 2n
write test_up.raw v(tout)
dc itest_sweep 14u 6u -2n
write test_down.raw v(tout)
.endc
.end

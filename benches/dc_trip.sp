HALIC trip points from up and down sweeps of the sense current
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

vsupply supply 0 {vdd}
isweep 0 isns 6u
iiref iref_sink 0 2.5u
vtm tm_drive 0 0

.control
save v(out)
dc isweep 6u 14u 2n
write up.raw v(out)
dc isweep 14u 6u -2n
write down.raw v(out)
.endc
.end

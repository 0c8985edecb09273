HALIC isns pin after a 0 to 100 uA step with 1 ns edges
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

vsupply supply 0 {vdd}
iiref iref_sink 0 2.5u
vtm tm_drive 0 0

* SENSE CURRENT
* The source has no compliance of its own here, so the pin clamp alone keeps the pin below vdd.
viwave iwave 0 pwl(0 0 1u 0 1.001u 100 2u 100 2.001u 0)
bisns 0 isns i=v(iwave)*1u

.control
save v(isns) v(vdd) v(iwave)
tran 0.1n 3u 0 0.5n
write pin_step.raw v(isns) v(vdd) v(iwave)
.endc
.end

HALIC trip shift under supply ripple
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

.param ripple=0
vsupply supply 0 dc {vdd} sin({vdd} {ripple} 1meg)
* slow (0.01 uA/us) across the trips, fast between
viwave iwave 0 pwl(0 8.5 1u 8.5 2.2u 9.7 162.2u 11.3 163.2u 12.3 165.2u 10.3 325.2u 8.7 326.2u 8.5 330u 8.5)
bisns 0 isns i=v(iwave)*1u
iiref iref_sink 0 2.5u
vtm tm_drive 0 0

* Gear lost the step where the latch flips under the ripple at ff_hot_low (timestep too small at
* supply_fed) with the default charge tolerance. A tighter one shortens the steps into the flip.
.option chgtol=1e-16

.control
save v(out) v(iwave)
tran 10n 330u 0 50n
write quiet.raw v(out) v(iwave)
alterparam ripple=50m
reset
tran 10n 330u 0 20n
write rippled.raw v(out) v(iwave)
.endc
.end

HALIC trip points from up and down sweeps of the sense current
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

vsupply supply 0 {vdd}
isweep 0 isns 6u
iiref iref_sink 0 2.5u
vtm tm_drive 0 0

* The point just past each fold has no DC path from the state before it, so ngspice may reach
* it through its transient fallback. Only one latch state is left there, so the fallback settles.
* Newton gets 1000 iterations a sweep step, so that it reaches that state itself. With 200 or 500,
* the rising fold of some runs went to the fallback, which stopped on a step too small.
.options itl1=500 itl2=1000
.control
save v(out)
dc isweep 6u 14u 2n
write up.raw v(out)
dc isweep 14u 6u -2n
write down.raw v(out)
.endc
.end

HALIC whole circuit from power-up through buck sense cycles and test mode
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc
.include $ROOT/benches/zcd_stimulus.inc

* The sense mirror runs from vdd, so its current fades over the last 0.1 V below vdd.
bisns 0 isns i=v(iwave)*1u*min(1, max(0, (v(vdd) - v(isns))/0.1))

.control
save v(out) v(tout) v(isns) v(vdd)
run
write zcd.raw v(out) v(tout) v(isns) v(vdd)
.endc
.end

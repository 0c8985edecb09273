HALIC whole circuit with blown trim fuses through a buck cycle and steps across the moved threshold
.include $ROOT/cells/halic.spice
.include $ROOT/cells/halic_top.spice
.include $ROOT/benches/environment_top.inc
.include $ROOT/benches/zcd_fused_stimulus.inc

* The sense mirror runs from vdd, so its current fades over the last 0.1 V below vdd.
bisns 0 isns i=v(iwave)*1u*min(1, max(0, (v(vdd) - v(isns))/0.1))

* Gear lost the step when tm parks the sense input (timestep too small at isns) at ff_hot, and
* the charge tolerance that carried it made each tclk bit cost three times as long. The
* trapezoidal rule runs through.
.option method=trap

.control
* Fuse code 31 (trim code 63) is the code that halic/zcd.py plans for, and its check reads the
* applied code back.
alterparam fuse_code = 31
reset
save v(out) v(tout) v(isns) v(vdd) v(xdut.tm) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
run
write zcd_fused.raw v(out) v(tout) v(isns) v(vdd) v(xdut.tm) v(xdut.trim5) v(xdut.trim4) v(xdut.trim3) v(xdut.trim2) v(xdut.trim1) v(xdut.trim0)
.endc
.end

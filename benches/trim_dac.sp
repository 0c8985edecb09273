HALIC trim DAC transfer: ith into the core at every code
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

vsupply supply 0 {vdd}
isweep 0 isns 0
iiref iref_sink 0 2.5u
vtm tm_drive 0 0

* Each code is one point of a DC sweep. A step of the code flips bits at once, and ngspice
* reaches most points through gmin stepping.
.control
save i(v.xdut.vith)
dc vtrim_code 0 63 1
write trim_dac.raw i(v.xdut.vith)
.endc
.end

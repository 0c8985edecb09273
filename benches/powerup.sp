HALIC slow power-up with the sense current below and above the threshold
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

.param ramp = 500u

* SUPPLY RAMP
vsupply supply 0 pwl(0 0 {ramp} {vdd})
vtm tm_drive 0 0

* REFERENCE
* The bias output rises with vdd and gives its full 2.5 uA from vdd = 0.5 V on.
biref iref_sink 0 i=2.5u*min(1, max(0, v(vdd)/0.5))

* SENSE CURRENT
* The sense mirror runs from vdd, so its current fades over the last 0.1 V below vdd.
viwave iwave 0 9.0
bisns 0 isns i=v(iwave)*1u*min(1, max(0, (v(vdd) - v(isns))/0.1))

* The maximum step keeps a false high of a few microseconds sampled many times. ngspice stopped on
* a step too small as the supply-level hold began to release, at 0.2 us at tt and ff_hot and at
* 0.1 us at ss_cold.
.control
save v(out) v(vdd)
tran 10n 520u 0 0.05u
write below.raw v(out) v(vdd)
alter viwave dc = 11.0
tran 10n 520u 0 0.05u
write above.raw v(out) v(vdd)
.endc
.end

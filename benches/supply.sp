HALIC supply current in both output states
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

vsupply supply 0 {vdd}
viwave iwave 0 pwl(0 8 3u 8 3.001u 12)
bisns 0 isns i=v(iwave)*1u
iiref iref_sink 0 2.5u
vtm tm_drive 0 0

.control
save i(vmeter_vdd) i(vmeter_iref)
tran 1n 5u 0 5n
write supply.raw i(vmeter_vdd) i(vmeter_iref)
.endc
.end

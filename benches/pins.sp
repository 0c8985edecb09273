HALIC isns and iref pin voltages with the sense current held at 10 and 100 uA
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

vsupply supply 0 {vdd}
iiref iref_sink 0 2.5u
vtm tm_drive 0 0

* SENSE CURRENT
viwave iwave 0 pwl(0 10 14u 10 14.001u 100 17u 100)
bisns 0 isns i=v(iwave)*1u

.control
save v(isns) v(iref)
tran 1n 17u 0 10n
meas tran isns_10u_v avg v(isns) from=13u to=14u
meas tran iref_v avg v(iref) from=13u to=14u
meas tran isns_100u_v avg v(isns) from=16u to=17u
.endc
.end

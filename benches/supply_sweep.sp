HALIC supply current against the held sense current
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

vsupply supply 0 {vdd}
iiref iref_sink 0 2.5u
vtm tm_drive 0 0

* SENSE CURRENT
* Each level is held for 2 us and averaged over its second microsecond, then two buck cycles.
viwave iwave 0 pwl(0u 0 2u 0 2.001u 4 4u 4 4.001u 8 6u 8 6.001u 10 8u 10 8.001u 12 10u 12 10.001u 16 12u 16
+ 12.001u 20 14u 20 14.001u 30 16u 30 16.001u 50 18u 50 18.001u 100 20u 100 20.001u 0 20.5u 0 20.8u 100
+ 21.3u 0 21.5u 0 21.8u 100 22.3u 0 22.5u 0)
bisns 0 isns i=v(iwave)*1u

.control
save i(vmeter_vdd) i(vmeter_iref) v(iwave)
tran 1n 22.6u 0 5n
write supply.raw i(vmeter_vdd) i(vmeter_iref) v(iwave)
.endc
.end

HALIC supply current at held sense currents and over one buck cycle, at trim codes 32 and 63
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

vsupply supply 0 {vdd}
iiref iref_sink 0 2.5u
vtm tm_drive 0 0

* SENSE CURRENT
* Held at 0, 8, 12 and 100 uA for 2 us each (settling, then the averaging window), back to 0,
* then two zcd buck cycles. The second cycle is averaged, because it starts from the state that
* the previous cycle left, as in a running converter.
viwave iwave 0 pwl(0 0 2.5u 0 2.501u 8 4.5u 8 4.501u 12 6.5u 12 6.501u 100 8.5u 100 8.501u 0
+ 9.5u 0 9.8u 100 10.3u 0 10.5u 0 10.8u 100 11.3u 0 11.5u 0)
bisns 0 isns i=v(iwave)*1u

.control
save i(vmeter_vdd) i(vmeter_iref) v(iwave)
tran 1n 11.6u 0 5n
write supply.raw i(vmeter_vdd) i(vmeter_iref) v(iwave)

* The core copies ith, so the top code draws most.
alter vtrim_code dc = 63
tran 1n 11.6u 0 5n
write supply_top.raw i(vmeter_vdd) i(vmeter_iref) v(iwave)
.endc
.end

HALIC rising delay from 8 uA to a final level past the rising trip
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

.param final_ua = 12

vsupply supply 0 {vdd}
viwave iwave 0 pwl(0 8 100n 8 101n {final_ua} 600n {final_ua} 601n 8)
bisns 0 isns i=v(iwave)*1u
iiref iref_sink 0 2.5u
vtm tm_drive 0 0

.control
save v(out) v(iwave)
tran 0.1n 900n 0 0.2n
write delay.raw v(out) v(iwave)
.endc
.end

HALIC supply dips and a fast power-down with the sense current below and above the trips
.include $ROOT/cells/halic.spice
.include $ROOT/benches/environment.inc

* SUPPLY
* A 10 us power-up and 20 us of settling, a dip to 0.6 V, a power-down to 0 V in 1 us with a power-up
* in 10 us, and the dip again once the sense current is above the trips.
.param edge = 100n dwell = 1u dip = 0.6
.param t_dip = 30u
.param t_down = 40u
.param t_up = {t_down + 2u}
.param t_step = 75u
.param t_last = 80u

vsupply supply 0 pwl(0 0 10u {vdd}
+ {t_dip} {vdd} {t_dip+edge} {dip} {t_dip+edge+dwell} {dip} {t_dip+2*edge+dwell} {vdd}
+ {t_down} {vdd} {t_down+1u} 0 {t_up} 0 {t_up+10u} {vdd}
+ {t_last} {vdd} {t_last+edge} {dip} {t_last+edge+dwell} {dip} {t_last+2*edge+dwell} {vdd})
vtm tm_drive 0 0

* REFERENCE
* The bias output rises with vdd and gives its full 2.5 uA from vdd = 0.5 V on.
biref iref_sink 0 i=2.5u*min(1, max(0, v(vdd)/0.5))

* SENSE CURRENT
* 9 uA is below every falling trip and 11 uA above every rising trip. The sense mirror runs from
* vdd, so its current fades over the last 0.1 V below vdd.
viwave iwave 0 pwl(0 9 {t_step} 9 {t_step+edge} 11)
bisns 0 isns i=v(iwave)*1u*min(1, max(0, (v(vdd) - v(isns))/0.1))

* The maximum step resolves a false high of a few nanoseconds in the dips.
.control
save v(out) v(vdd) v(supply) v(iwave) v(xdut.hold)
tran 1n 111.2u 0 5n
write brownout.raw v(out) v(vdd) v(supply) v(iwave) v(xdut.hold)
.endc
.end

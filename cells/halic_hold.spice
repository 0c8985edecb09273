.subckt halic_hold vdd vss b hold

* THRESHOLD REPLICA
* 1 uA at the Mn2 density into a PMOS diode, the reference of the release timer
xmgb p b vss vss sg13_lv_nmos w=0.44u l=2.5u
xmgp p p vdd vdd sg13_lv_pmos w=1u l=1u

* BIAS-GOOD
* 1 uA replica of the threshold against a pull-up of about 0.3 uA
xmab n b vss vss sg13_lv_nmos w=0.44u l=2.5u
xmau n vss vdd vdd sg13_lv_pmos w=0.15u l=20u

* RELEASE TIMER
* The hold is released by 40 nA from the replica into 1 pF, several microseconds after the
* threshold appears, so a threshold still settling behind its filter is never compared.
* The detector empties r within tens of nanoseconds when the threshold is lost.
xmrc r p vdd vdd sg13_lv_pmos w=0.15u l=4u
xmrd r n vss vss sg13_lv_nmos w=0.5u l=0.13u
xmcr vss r vss vss sg13_lv_nmos w=10u l=10u

* SUPPLY-LOSS RESET
* m keeps the last supply level when vdd collapses, so x rises and r is emptied to vss. Without
* it r keeps about 0.35 V through a short power-down, which reads as released below 0.6 V.
* The n-well of both PMOS sits on m to keep it from draining into a falling vdd.
xmpm m m vdd m sg13_lv_pmos w=0.15u l=1u
xmcm vss m vss vss sg13_lv_nmos w=2u l=2u
xmpx x vdd m m sg13_lv_pmos w=0.3u l=0.13u
xmnx x vdd vss vss sg13_lv_nmos w=0.15u l=1u
xmrz r x vss vss sg13_lv_nmos w=0.3u l=0.13u

* HOLD INVERTER
xmhp hold r vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmhn hold r vss vss sg13_lv_nmos w=0.3u l=0.5u

* ROUTING ESTIMATES
xwhold hold vss cparasitic c=2f
.ends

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

* SUPPLY LEVEL
* good rises once vdd exceeds a PMOS diode drop plus an NMOS threshold, 0.65 V at tt, 0.80 V
* at ss_cold and 0.45 V at ff_hot (DC sweep of this cell, schematic). The diode is fed by a
* resistor rather than a MOS load, because a load gated by vdd is as weak as the diode below
* one threshold and the hot corners then never hold.
* rhigh 1000 um, 3.2 MOhm at tt (4.7 MOhm ss_cold, 1.9 MOhm ff_hot), 0.24 uA at 1.2 V
* diode 0.6 uA/um at L 1u, gm/ID 14 at tt, Vsg 0.44 V
xmlp v v vdd vdd sg13_lv_pmos w=0.4u l=1u
xrl v vss vss rhigh w=0.5u l=100u b=9
* copy of the diode current against the detector; the long detector leaks little at 125 C,
* which keeps the ff_hot release above 0.4 V
xmlu low v vdd vdd sg13_lv_pmos w=0.4u l=1u
xmln low v vss vss sg13_lv_nmos w=0.6u l=10u
xmkp good low vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmkn good low vss vss sg13_lv_nmos w=0.3u l=0.5u
xmtp reset good vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmtn reset good vss vss sg13_lv_nmos w=0.3u l=0.5u

* Empty the timer while the supply is low, so every power-up starts it from zero whatever r
* kept through the power-down.
xmrz r reset vss vss sg13_lv_nmos w=0.3u l=0.13u

* HOLD GATE
* hold = not (r and good)
xmhp hold r vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmhg hold good vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmhn hold r h vss sg13_lv_nmos w=0.3u l=0.5u
xmhm h good vss vss sg13_lv_nmos w=0.3u l=0.5u

* ROUTING ESTIMATES
xwv v vss cparasitic c=2f
xwlow low vss cparasitic c=1f
xwr r vss cparasitic c=1f
xwhold hold vss cparasitic c=2f
.ends

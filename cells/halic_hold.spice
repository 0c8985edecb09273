.subckt halic_hold vdd vss b hold

* THRESHOLD REPLICA
* 0.38 uA, about ith / 26, at 1.15 uA/um into the PMOS diode (gm/ID 12 at tt)
xmgb p b vss vss sg13_lv_nmos w=0.44u l=7.5u
xmgp p p vdd vdd sg13_lv_pmos w=0.33u l=1u

* BIAS-GOOD
* replica of about 0.55 uA against a 0.14 uA pull-up, so n falls once ith passes about 2.5 uA
xmab n b vss vss sg13_lv_nmos w=0.44u l=5u
xmau n vss vdd vdd sg13_lv_pmos w=0.15u l=40u

* RELEASE TIMER
* The hold is released by 25 nA from the replica into 0.44 pF, several microseconds after the
* threshold appears, so a threshold still settling behind its filter is never compared.
* The detector empties r within tens of nanoseconds when the threshold is lost.
* A MIM capacitor is used because a 10 by 10 um NMOS gate leaked enough at ff_hot to stop r
* near 0.84 V, which left the hold gate drawing a through current.
xmrc r p vdd vdd sg13_lv_pmos w=0.15u l=8u
xmrd r n vss vss sg13_lv_nmos w=0.5u l=0.13u
xcr r vss cap_cmim w=17u l=17u

* SUPPLY LEVEL
* good rises once vdd exceeds a PMOS diode drop plus an NMOS threshold. The diode is fed by a
* resistor rather than a MOS load, because a load gated by vdd is as weak as the diode below
* one threshold and the hot corners then never hold.
* rhigh 1000 um, 3.2 MOhm at tt (4.7 MOhm ss_cold, 1.9 MOhm ff_hot), 0.23 uA at 1.2 V
* diode 0.6 uA/um at L 1u, gm/ID 14 at tt, Vsg 0.44 V
xmlp v v vdd vdd sg13_lv_pmos w=0.4u l=1u
xrl v vss vss rhigh w=0.5u l=100u b=9

* half copy of the diode current against a weak detector
* The detector's strength sets the release level most at ff_hot (0.46 V at L 20u, 0.54 V at L 30u).
xmlu low v vdd vdd sg13_lv_pmos w=0.4u l=2u
xmln low v vss vss sg13_lv_nmos w=0.6u l=30u

* good and reset
xmkp good low vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmkn good low vss vss sg13_lv_nmos w=0.3u l=0.5u
xmtp reset good vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmtn reset good vss vss sg13_lv_nmos w=0.3u l=0.5u

* TIMER RESET
* r is emptied while the supply is low, so every power-up starts the timer from zero whatever r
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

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
* A replica of one core stack (ceiling, latch load, cascode and mirror unit) takes about ith / 100
* once vdd leaves it room. room rises once a copy of its load current exceeds 60 % of the current
* of the same stack kept in saturation, so the release follows the core's own headroom over the
* corners instead of two thresholds.
* ceiling from p, about twice the load and copy current, as the core's ceiling is to its half
xmyc ty p vdd vdd sg13_lv_pmos w=0.17u l=0.5u
* load 0.1 uA at 0.3/20 um, about four times the core's load density (1.7 uA/um at L 4 um in the
* gm/ID table's terms, gm/ID about 5 at tt), so that its Vsg asks for the headroom that the
* detector's lower ratio gives back (DETECTOR)
xmyl y y ty vdd sg13_lv_pmos w=0.3u l=20u
* The cascode gate is on vdd, because the core's vcas sits within about 0.1 V of vdd below 0.9 V.
xmyk my vdd y vss sg13_lv_nmos w=0.15u l=7.5u
* mirror unit 0.1 uA at the core's mirror density, gm/ID 10 at tt, in two strings of two
xmyma my b ya vss sg13_lv_nmos w=0.15u l=8.6u
xmymb ya b vss vss sg13_lv_nmos w=0.15u l=8.6u
xmymc my b yb vss sg13_lv_nmos w=0.15u l=8.6u
xmymd yb b vss vss sg13_lv_nmos w=0.15u l=8.6u

* DETECTOR
* The reference is 8.6/14.3 (0.60) of the replica unit behind its own cascode, so both units see a
* similar drain voltage at the release. At 60 % the replica's unit is about one thermal voltage
* into saturation, where its current still climbs steeply with the headroom, so a few percent of
* ratio error moves the release by millivolts. The first cell compared at 89 %, on the flat knee:
* 30 mismatch samples at ss_cold spread its release from 0.73 to 1.06 V and one never released.
* The ratio is set by length at the least width, since single 0.3 um wide units took the ss_cold
* release to 0.94 V. The copy matches the load (0.3/20 um, 6 um2 each).
xmru room y ty vdd sg13_lv_pmos w=0.3u l=20u
xmrk room vdd mr vss sg13_lv_nmos w=0.15u l=7.5u
xmrna mr b ra vss sg13_lv_nmos w=0.15u l=14.3u
xmrnb ra b vss vss sg13_lv_nmos w=0.15u l=14.3u
xmrnc mr b rb vss sg13_lv_nmos w=0.15u l=14.3u
xmrnd rb b vss vss sg13_lv_nmos w=0.15u l=14.3u

* low until the stack has room
xmip low room vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmin low room vss vss sg13_lv_nmos w=0.3u l=0.5u

* SNAP
* Once low falls, a quarter copy of the load current (0.15/40 against 0.3/20 um) joins the copy
* into room, so room snaps high and stays there through millivolts of supply noise. It vanishes
* with the replica's own current as the supply falls. Without it room crossed the inverter's
* threshold only as fast as a slow supply ramp moved it, and both inverters sat near mid-rail.
xmsn sn y ty vdd sg13_lv_pmos w=0.15u l=40u
xmss room low sn vdd sg13_lv_pmos w=0.3u l=0.5u

* good and reset
xmkp good low vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmkn good low vss vss sg13_lv_nmos w=0.3u l=0.5u
xmtp reset good vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmtn reset good vss vss sg13_lv_nmos w=0.3u l=0.5u

* TIMER RESET
* r is emptied while the supply is low, so every power-up starts the timer from zero whatever r
* kept through the power-down.
xmrz r reset vss vss sg13_lv_nmos w=0.3u l=0.13u

* SUPPLY DROP
* The replica cannot follow a fast supply loss. A 100 ns edge couples its gate line y to about
* 0.1 V below vss, and room stays high for about 0.5 us while the load's 0.1 uA brings y back. Here a
* PMOS with its gate at vss pulls k up against a copy of ith, so k falls as soon as vdd no longer
* gives that PMOS the copy's current. In a DC sweep this happens at 0.75 V (tt, ss_cold, ff) to
* 0.85 V (ss_hot), below the replica's release, and every node is small and driven. drop also
* empties r, so the timer starts again after any supply drop.
* The least width, because the channel charge that the falling vdd pushes into k sets the delay.
xmdp k vss vdd vdd sg13_lv_pmos w=0.15u l=7u
* about 0.17 uA at tt. A 0.15 um wide copy takes twice the share of ith at ff_hot as at ss_cold, and
* its level rises above the replica's release at ff.
xmdn k b vss vss sg13_lv_nmos w=0.3u l=10.5u
* small inverter, since its gates load k
xmep drop k vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmen drop k vss vss sg13_lv_nmos w=0.15u l=0.13u
xmop ok drop vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xmon ok drop vss vss sg13_lv_nmos w=0.6u l=0.13u
xmrx r drop vss vss sg13_lv_nmos w=0.15u l=0.13u

* HOLD GATE
* hold = not (r and good and ok)
xmhp hold r vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmhg hold good vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmho hold ok vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xmhn hold r h vss sg13_lv_nmos w=0.3u l=0.5u
xmhm h good hk vss sg13_lv_nmos w=0.3u l=0.5u
xmhk hk ok vss vss sg13_lv_nmos w=0.3u l=0.5u

* ROUTING ESTIMATES
xwy y vss cparasitic c=2f
xwroom room vss cparasitic c=1f
xwlow low vss cparasitic c=1f
xwr r vss cparasitic c=1f
xwhold hold vss cparasitic c=2f
xwk k vss cparasitic c=1f
xwdrop drop vss cparasitic c=1f
xwok ok vss cparasitic c=1f
.ends

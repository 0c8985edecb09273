.subckt halic_core vdd vss a b cmp

* INPUT MIRRORS
* gm/ID 10 at L 2u: 2.73 uA/um, so about 2.2 uA/um at L 2.5u, 10 uA in two 2.2 um units
* Unit sigma: 10 x 3.9 mV um / sqrt(5.5 um2) = 1.66 %, with mobility 0.5 % um / 2.35 um = 0.21 %, 1.67 %
* Two units into four: 1.67 % x sqrt(1/2 + 1/4) = 1.45 %, so 0.145 uA on the centre for each mirror
xmn1a a a vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn1b a a vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn3a sa a vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn3b sa a vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn3c sa a vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn3d sa a vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn2a b b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn2b b b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn4a sb b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn4b sb b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn4c sb b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn4d sb b vss vss sg13_lv_nmos w=2.2u l=2.5u

* OUTPUT CASCODES
xmc3 c vcas sa vss sg13_lv_nmos w=2u l=0.5u      ; gm/ID 12 at L 0.5u: 6.0 uA/um, 20 uA
xmc4 d vcas sb vss sg13_lv_nmos w=2u l=0.5u

* LATCH
* gm/ID 7 at L 1u: 3.16 uA/um, 20 uA in 6 um, Vsg 0.62 V leaves the cascodes headroom at ss_cold
* Pair sigma, cross against the opposite load: sqrt((7 x 2.2 mV)^2 + 0.33 %^2) um = 1.58 % um,
* times sqrt(1/6 + 1/6.54) um-1 = 0.89 %, so 0.09 uA on one trip and 0.13 uA on the hysteresis
* (1.0 +- 0.38 uA at 3 sigma). At L 0.5u in 3.3 um the pair would be 1.7 % and +- 0.72 uA.
* Cost: tables/latch_delay.csv gives 14.8 ns at k 2, 1 uA overdrive, against 4.8 ns at L 0.5u.
* alpha = 1.09 rather than 1.051 because gds narrows the window (1.004 uA at tt)
xmpc c c vdd vdd sg13_lv_pmos w=6u l=1u
xmpd d d vdd vdd sg13_lv_pmos w=6u l=1u
xmxc c d vdd vdd sg13_lv_pmos w=6.54u l=1u
xmxd d c vdd vdd sg13_lv_pmos w=6.54u l=1u

* CURRENT-STEERING STAGE
* Copies at W/L 1.5 against 6 for the loads, about 5 uA, with small gates on c and d
xmsc f c vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xmsd s d vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xmfa f f vss vss sg13_lv_nmos w=1u l=0.5u
xmfb s f vss vss sg13_lv_nmos w=1u l=0.5u

* CASCODE BIAS
xmgb p b vss vss sg13_lv_nmos w=0.44u l=2.5u     ; Mn2 density, 1 uA
xmgp p p vdd vdd sg13_lv_pmos w=1u l=1u
xmkp vcas p vdd vdd sg13_lv_pmos w=1u l=1u
xmkn vcas vcas vss vss sg13_lv_nmos w=0.3u l=12u  ; gm/ID 5, Mn3 at Vds 0.2 V

* BIAS-GOOD
* A replica of the threshold at 1 uA overpowers a pull-up of about 0.3 uA
xmab n b vss vss sg13_lv_nmos w=0.44u l=2.5u
xmau n vss vdd vdd sg13_lv_pmos w=0.15u l=20u

* The hold is released by 40 nA from the replica into 1 pF, several microseconds after the
* threshold appears, so a threshold still settling behind its filter is never compared.
* The detector discharges r within tens of nanoseconds when the threshold is lost.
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

xmhp h r vdd vdd sg13_lv_pmos w=0.3u l=0.5u
xmhn h r vss vss sg13_lv_nmos w=0.3u l=0.5u

* OUTPUT NOR
xmop1 o h vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmop2 cmp s o vdd sg13_lv_pmos w=1.5u l=0.13u
xmon1 cmp s vss vss sg13_lv_nmos w=0.5u l=0.13u
xmon2 cmp h vss vss sg13_lv_nmos w=0.5u l=0.13u

* ROUTING ESTIMATES
xwc c vss cparasitic c=3f
xwd d vss cparasitic c=3f
xws s vss cparasitic c=2f
.ends

.subckt halic_core vdd vss a b hold cmp

* INPUT MIRRORS
* 10 uA in two 2.2u/2.5u units, 2.27 uA/um: gm/ID 10 at tt, 12 at ss_cold, 7.5 at ss_hot
* (75 uS at 10 uA), between the L 2u and 4u rows
* unit sigma 10 x 3.9 mV um / sqrt(5.5 um2) = 1.66 %, with mobility 0.21 %, 1.67 %
* two units into five (k = 2.5): 1.67 % x sqrt(1/2 + 1/5) = 1.40 %, 0.14 uA on the centre
xmn1a a a vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn1b a a vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn3a sa a vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn3b sa a vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn3c sa a vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn3d sa a vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn3e sa a vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn2a b b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn2b b b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn4a sb b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn4b sb b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn4c sb b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn4d sb b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn4e sb b vss vss sg13_lv_nmos w=2.2u l=2.5u

* OUTPUT CASCODES
* Wide to lift sa and sb. At 2u they sat at 0.12 V at ss_cold, where the mirrors lose output
* resistance and the hysteresis sigma rose by a fifth.
* gm/ID 13 at L 0.5u: 5.0 uA/um at 25 uA
xmc3 c vcas sa vss sg13_lv_nmos w=5u l=0.5u
xmc4 d vcas sb vss sg13_lv_nmos w=5u l=0.5u

* LATCH
* gm/ID 7 at L 1u: 3.16 uA/um, so 25 uA at W/L 7.5, Vsg 0.62 V (0.67 V at ss_cold)
* Vsg can't rise further because at ss_hot the on node must leave the cascode and mirror about
* 0.4 V. At gm/ID 5.4 (5u/1.2u) the ss_hot hysteresis fell to 0.4 uA. Matching is bought with L.
* Pair sigma, cross against the opposite load, 9.1 and 9.8 um2:
*   tt: sqrt((7 x 2.2 mV)^2 + 0.33 %^2) um = 1.58 % um, times sqrt(1/9.1 + 1/9.8) um-1 = 0.73 %,
*   so 0.073 uA on one trip and 0.10 uA on the hysteresis
*   ss_cold (gm/ID 7.8): 1.75 % um x 0.46 um-1 = 0.80 %, 0.11 uA on the hysteresis,
*   which leaves 1.0 +- 0.34 uA at 3 sigma
* Cost: tables/latch_delay.csv gives 12.7 ns at k 2.5 for 6u/1u at 1 uA overdrive, and these
* pairs carry 1.5 times that gate area, so the latch is the slow part of the delay.
* alpha = 1.083 sets the hysteresis between 0.62 uA (ff_hot) and 1.02 uA (ss_cold)
xmpc c c vdd vdd sg13_lv_pmos w=8.25u l=1.1u
xmpd d d vdd vdd sg13_lv_pmos w=8.25u l=1.1u
xmxc c d vdd vdd sg13_lv_pmos w=8.935u l=1.1u
xmxd d c vdd vdd sg13_lv_pmos w=8.935u l=1.1u

* CURRENT-STEERING STAGE
* Copies at W/L 1.5 against 7.5 for the loads, about 5 uA, with small gates on c and d
xmsc f c vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xmsd s d vdd vdd sg13_lv_pmos w=0.75u l=0.5u
xmfa f f vss vss sg13_lv_nmos w=1u l=0.5u
xmfb s f vss vss sg13_lv_nmos w=1u l=0.5u

* CASCODE BIAS
* 1 uA replica at the Mn2 density, folded into a long diode (gm/ID 5) that puts Mn3 at Vds 0.2 V
xmgb p b vss vss sg13_lv_nmos w=0.44u l=2.5u
xmgp p p vdd vdd sg13_lv_pmos w=1u l=1u
xmkp vcas p vdd vdd sg13_lv_pmos w=1u l=1u
xmkn vcas vcas vss vss sg13_lv_nmos w=0.3u l=12u

* OUTPUT NOR
xmop1 o hold vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmop2 cmp s o vdd sg13_lv_pmos w=1.5u l=0.13u
xmon1 cmp s vss vss sg13_lv_nmos w=0.5u l=0.13u
xmon2 cmp hold vss vss sg13_lv_nmos w=0.5u l=0.13u

* ROUTING ESTIMATES
xwc c vss cparasitic c=3f
xwd d vss cparasitic c=3f
xws s vss cparasitic c=2f
.ends

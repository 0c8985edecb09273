.subckt halic_core vdd vss a b hold cmp

* REGULATED INPUT
* The common-gate PMOS keeps the source's 0.2 pF off the mirror node a1, and isns and itest see
* the same low impedance. In steady state the amplifier holds g within 0.1 V of vss and a sits
* 0.12 to 0.17 V above a1. After a step from zero it pulls g down from vdd.
* common gate: gm/ID 20 at 10 uA
xmcg a1 g a vdd sg13_lv_pmos w=12u l=0.13u
* amplifier 2.5 uA. At 1 uA it pulled g down too slowly after a 0 to 100 uA step, and the
* isns pin rose 0.2 V above its final level.
xmra g a vss vss sg13_lv_nmos w=1u l=2u
* Bypass for fast sense steps. It conducts only while the loop slews, and its current still
* reaches Mn1, so it moves no trip.
xmby a a a1 vss sg13_lv_nmos w=6u l=0.13u
xmrl g p vdd vdd sg13_lv_pmos w=1u l=2u

* INPUT MIRRORS
* The a1 side is the lighter one. Its unit errors only move the centre, while those of the b side
* reach the hysteresis about four times magnified through the latch current.
* a1 side: 1.7u/1.7u units at 5 uA, 2.94 uA/um, gm/ID 10.4 at tt
* unit sigma 10.4 x 3.9 mV um / sqrt(2.89 um2) = 2.39 %, two units into four: 2.07 %, 0.21 uA
* W/L stays near 1, since a1 at 100 uA rises with the units' inversion and the isns pin must stay
* 0.1 V below vdd.
xmn1a a1 a1 vss vss sg13_lv_nmos w=1.7u l=1.7u
xmn1b a1 a1 vss vss sg13_lv_nmos w=1.7u l=1.7u
xmn3a sa a1 vss vss sg13_lv_nmos w=1.7u l=1.7u
xmn3b sa a1 vss vss sg13_lv_nmos w=1.7u l=1.7u
xmn3c sa a1 vss vss sg13_lv_nmos w=1.7u l=1.7u
xmn3d sa a1 vss vss sg13_lv_nmos w=1.7u l=1.7u
* b side: 2.2u/2.5u units at 5 uA, 2.27 uA/um, gm/ID 10 at tt
* unit sigma 10 x 3.9 mV um / sqrt(5.5 um2) = 1.66 %, two units into four: 1.44 %, 0.14 uA
xmn2a b b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn2b b b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn4a sb b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn4b sb b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn4c sb b vss vss sg13_lv_nmos w=2.2u l=2.5u
xmn4d sb b vss vss sg13_lv_nmos w=2.2u l=2.5u

* SHARE
* Three quarters of k Ith enter below the cascodes, where the sources keep 0.5 V or more of Vsd.
* At the latch nodes they fell out of saturation at 125 C and the ff_hot hysteresis dropped
* to 0.02 uA.
* reference one mirror unit from b, left without a cascode: with one on vcas the hysteresis
* spread from 0.78 uA (ff_hot_low) to 1.06 uA (ss_cold)
xmn5 p b vss vss sg13_lv_nmos w=2.2u l=2.5u
* 2u/2u units at 5 uA, gm/ID 7 at tt, sigma 0.8 % a unit
xmsp p p vdd vdd sg13_lv_pmos w=2u l=2u
xmsca sa p vdd vdd sg13_lv_pmos w=2u l=2u
xmscb sa p vdd vdd sg13_lv_pmos w=2u l=2u
xmscc sa p vdd vdd sg13_lv_pmos w=2u l=2u
xmsda sb p vdd vdd sg13_lv_pmos w=2u l=2u
xmsdb sb p vdd vdd sg13_lv_pmos w=2u l=2u
xmsdc sb p vdd vdd sg13_lv_pmos w=2u l=2u

* OUTPUT CASCODES
xmc3 c vcas sa vss sg13_lv_nmos w=0.5u l=0.5u
xmc4 d vcas sb vss sg13_lv_nmos w=0.5u l=0.5u

* LATCH CEILINGS
* Each half of the latch and its steering copy draw through a weak-inversion source of 20 uA,
* which caps the sense-side copy at 100 uA isns: the core draws about 60 uA there (core alone,
* tt) against 98 uA without. Weak inversion keeps their drop, and so the degeneration of the
* latch, to about one Ut at the trip.
xmce pc b vss vss sg13_lv_nmos w=0.44u l=2.5u
xmcp pc pc vdd vdd sg13_lv_pmos w=1u l=1u
xmtc tc pc vdd vdd sg13_lv_pmos w=10u l=0.5u
xmtd td pc vdd vdd sg13_lv_pmos w=10u l=0.5u

* LATCH
* 5 uA a side at the trip over nine 0.5u/0.7u units, 1.1 uA/um, gm/ID 13 at tt
* pair sigma 13 x 2.2 mV um / sqrt(0.35 um2) x sqrt(1/4 + 1/5) = 3.2 %, 0.08 uA on a trip
* alpha = 5 x 0.52 / (4 x 0.5) = 1.3
xmpca c c tc vdd sg13_lv_pmos w=0.5u l=0.7u
xmpcb c c tc vdd sg13_lv_pmos w=0.5u l=0.7u
xmpcc c c tc vdd sg13_lv_pmos w=0.5u l=0.7u
xmpcd c c tc vdd sg13_lv_pmos w=0.5u l=0.7u
xmpda d d td vdd sg13_lv_pmos w=0.5u l=0.7u
xmpdb d d td vdd sg13_lv_pmos w=0.5u l=0.7u
xmpdc d d td vdd sg13_lv_pmos w=0.5u l=0.7u
xmpdd d d td vdd sg13_lv_pmos w=0.5u l=0.7u
xmxca c d tc vdd sg13_lv_pmos w=0.52u l=0.7u
xmxcb c d tc vdd sg13_lv_pmos w=0.52u l=0.7u
xmxcc c d tc vdd sg13_lv_pmos w=0.52u l=0.7u
xmxcd c d tc vdd sg13_lv_pmos w=0.52u l=0.7u
xmxce c d tc vdd sg13_lv_pmos w=0.52u l=0.7u
xmxda d c td vdd sg13_lv_pmos w=0.52u l=0.7u
xmxdb d c td vdd sg13_lv_pmos w=0.52u l=0.7u
xmxdc d c td vdd sg13_lv_pmos w=0.52u l=0.7u
xmxdd d c td vdd sg13_lv_pmos w=0.52u l=0.7u
xmxde d c td vdd sg13_lv_pmos w=0.52u l=0.7u

* CURRENT-STEERING STAGE
* The c-side copy carries half a load's current at the loads' length, because its pull on the
* ceiling is part of the hysteresis. At L 0.13u its threshold sat above the loads' at ss_cold
* and the falling edge took 2.5 ns longer.
xmsc f c tc vdd sg13_lv_pmos w=1u l=0.7u
* Twice the c-side copy, at its gate area, so that s goes high and cmp low when both latch nodes
* starve at a low supply.
xmsd s d td vdd sg13_lv_pmos w=1.4u l=0.5u
* unity mirror at the least length that leaves room for the stubs beside its gates
xmfa f f vss vss sg13_lv_nmos w=0.7u l=0.5u
xmfb s f vss vss sg13_lv_nmos w=0.7u l=0.5u

* CASCODE BIAS
* 1 uA from the ceilings' replica, folded into a long diode that holds sa near 0.42 V at tt.
* With vcas 0.3 V lower, Mn3 sat at the edge of saturation and the delay grew by 4 ns.
xmkp vcas pc vdd vdd sg13_lv_pmos w=1u l=1u
xmkn vcas vcas vss vss sg13_lv_nmos w=0.3u l=30u

* OUTPUT NOR
xmop1 o hold vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xmop2 cmp s o vdd sg13_lv_pmos w=1.5u l=0.13u
xmon1 cmp s vss vss sg13_lv_nmos w=0.5u l=0.13u
xmon2 cmp hold vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends

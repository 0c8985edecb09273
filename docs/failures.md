# Design failures

Each entry gives what failed, the cause and the fix. Figures are from the schematic, in the block
benches named (`signoff sim signoff/halic.toml BENCH --corner CORNER`) unless stated.

## Core (halic_core)

**Bias-good never released.** The pull-up of the absence detector (0.15/4 um, gate at vss) sourced
more than the 1 uA replica of the threshold, so the detector node stayed high and cmp was held low
for good (core_bias, tt). Fix: the pull-up was lengthened to L = 20 um, about 0.3 uA.

**Hysteresis too narrow at alpha = 1.08.** core_dc gave 0.836 uA at tt where the ideal latch gives
1.54 uA. The output conductance of the mirrors and cross devices at the fold moved both trips inward
by about 0.7 uA. Fix: alpha = 1.09 (cross devices 6.54 um against 6 um loads), 1.004 uA at tt.

**Delay of the first cut above 15 ns.** The first cut gave 26.2 ns at tt
and 29.5 ns at ss_hot in core_delay, and 27.8 ns (tt) to 34.8 ns (ss_cold) in the delay bench. Node
a reaches the trip about 3 to 5 ns after the step, so the latch is the slow part. The off latch
node sits 0.12 to 0.15 V below vdd, is ramped down by k (Isns - Isns_up) to the stage's switching
point, and then drifts to the c = d crossing, slowly because alpha squared minus one is only about
0.19. The latch pairs are sized for the hysteresis mismatch, so each node carries about 100 fF.
Attempts recorded:
1. Latch pairs of 3.3/0.5 um: 15 ns at tt, but the hysteresis sigma grows to 0.24 uA, so mean
   plus and minus three sigma (plus or minus 0.72 uA) leaves the 0.6 to 1.4 uA window. The latch
   delay table shows the same trade (14.8 ns against 4.8 ns at k = 2 and 1 uA overdrive).
2. An NMOS diode between c and d to clamp the off node: no effect, because its threshold with body
   effect exceeds the c to d difference at the fold. PMOS diode clamps (0.3/2, 1/1 and 0.15/4 um)
   on the present core moved the delay by less than 0.3 ns.
3. A PMOS clamp on the off node gated from b: 23.7 ns at tt, but it conducts in the held state
   and the hysteresis at ff_hot fell to zero. It was removed.
4. Capacitive feedback, 20 fF from s to c and from cmp to d, or 30 fF from f to d: the feedback
   arrives after the latch has done most of its travel, so the delay moved by about 2 ns either
   way. Smaller stage copies (0.4 um) were 1 ns slower.
The trade is set by the pairs. Each pair's sigma varies as gm/ID over the square root of its area
and the delay as its area over gm/ID times the current, so sigma squared times delay varies as
gm/ID over the current. gm/ID cannot fall much below 7, because at ss_hot the on node must leave
about 0.4 V for the cascode and mirror (at gm/ID 5.4 the ss_hot hysteresis fell to 0.39 uA), and
k = 2.5 is the most the supply row allows. A clamp that tracks the switching point through a
replica was analysed and not simulated: in subthreshold it needs about four thermal voltages
between carrying the held excess (about 3 uA) and carrying under 0.05 uA at the fold, which is
0.10 V at ss_cold and 0.18 V at ss_hot, while the held level is only 0.17 to 0.3 V above the
switching point. Reaching 15 ns needs about 2.3 times less node charge per unit of charging
current, which this latch-ratio topology does not give. Its best delay was 30.4 ns at tt and
34.6 ns at ss_hot (delay bench, schematic), which led to the share latch below.

**Hysteresis mismatch at ss_cold.** With k = 2, 6/1 um loads and alpha = 1.09, 30 samples of
dc_trip gave a hysteresis sigma of 0.155 uA at ss_cold, so mean plus three sigma reached 1.53 uA.
The pairs had 6 to 6.5 um2 at gm/ID 7.8 (ss_cold), and the 2 um cascodes left sa and sb at 0.12 V
at ss_cold, where the mirrors lose output resistance and the sigma rose by a fifth. Fix: k = 2.5,
loads 8.25/1.1 um, cross devices 8.935/1.1 um (alpha = 1.083) and 5 um cascodes. The sigma is now
0.093 uA at tt and 0.114 uA at ss_cold (30 samples each). Tried and dropped on the way: latch
pairs at gm/ID 5.4 (the ss_hot hysteresis fell to 0.39 uA), a low-voltage cascode bias (it
narrowed the hysteresis at every corner), and larger pairs at k = 2.5 (9/1.2 um, 36.8 ns at
ss_cold). The cost is about 2.5 ns of delay at tt, ss_hot and ff_hot and a hysteresis of
0.622 uA at ff_hot, close to the 0.6 uA limit.

**Power-up glitch after a short power-down.** In zcd at tt, out followed vdd high for vdd between
0.36 and 0.59 V during the second power-up (isns programmed at 100 uA, iref absent). The release
node r of bias-good is held on a 1 pF MOS capacitor. During the 2 us power-down it drained only
to about 0.35 V through the PMOS that charges it, and at low vdd 0.35 V reads as released, so the
output NOR followed the stage. Fix: a supply-loss reset in the core. Node m keeps the last supply
level through a PMOS diode when vdd collapses, so a PMOS (gate at vdd) lifts x and an NMOS empties
r to vss. zcd then gives 0 errors at all four corners, and out stays below 0.11 V during both
power-ups at tt.

**Extracted core twice as slow as the schematic.** With the first drawing, core_delay gave 25.8 ns
at ss_hot and 23.5 ns at tt on the extracted core, against 13.3 ns at ss_hot on the schematic.
Every net ran on a Metal2 track across the whole row, above and below it, and on a Metal1 spine
left of all rows, so the extracted wiring was about 33 fF on c and on d, 42 fF on a1 and 20 fF on
s. Fix: the core was redrawn (layout/halic_core.py).
- Each track segment spans only its own net's terminals, and a net on several channels is joined
  by a Metal3 column inside its span.
- The latch units share their diffusions in two abutted islands, with c routed below the row and
  d above it. The steering drains and the cascode drains meet in the channels between their rows.
- Diode drains and dummy gates are strapped to their gates in Metal1, the two mirror rows share
  one gate channel, and the common-gate and bypass devices are drawn as fingers.

The extracted wiring is now 9.0 fF on c, 7.9 on d, 2.5 on s, 2.8 on f, 2.6 on g, 14.5 on a1,
8.7 on sa and 10.8 on sb, and core_delay gives 15.7 ns at ss_hot and 13.8 ns at tt (extracted
core). The area fell from 6550 to 2249 um2. Most of the remaining gap is the latch row, whose c
and d tracks must span all 18 units.

**Redraw for the lighter input units.** With the a1-side units at 1.7/1.7 um in the mixed mirror
rows, two stubs collided in the mirror row that starts with the bypass fingers and a 2.17 um spacer,
and the steering mirror at 0.7/0.35 um broke the kit's M1.b spacing beside its gates (DRC of signoff
run signoff/halic_core.toml for the second). Fix: the spacer is 2.0 um and the steering mirror
0.7/0.5 um. The centroids of the rows are unchanged, and the redrawn core gives DRC 0, an LVS match
and an area of 2932.5 um2 (same run); its extracted wiring is 10.6 fF on c and 9.0 fF on d.

**Share at the latch nodes starved at 125 C.** The first share latch took its share current into
c and d. The held-high node sits within about 0.3 V of vdd at ff_hot, where the share sources leave
saturation, so the share fell exactly where the latch decides. With 4 um share sources the ff_hot
hysteresis dropped to 0.02 uA (core_dc on a probe copy, schematic). Fix: the share enters sa and sb
below the cascodes, where the sources keep 0.5 V or more. The hysteresis then stayed within 1.01 to
1.19 uA at tt, ss_cold, ff_hot and ff_hot_low (same probe).

**Stuck state with vcas taken from the share diode.** To save a bias branch, vcas was copied from
the share diode p while the share reference was cascoded on vcas. That closes a loop with a
zero-current state. At ss_cold the transient operating point settled with vcas at 0.05 V, p at
0.97 V, both latch nodes high, and cmp stayed high through a 12 uA step (core_delay deck on a probe
copy). Fix: vcas keeps its own replica of b, so no bias depends on itself.

**Half-width mirror units lifted the isns pin.** Mirror units of 1.1/2.5 um (gm/ID 7) halve the gate
area on a1 for the same matching, but took a1 to 1.05 V at 100 uA (core alone, tt), and zcd at
ss_hot counted 7 samples of isns within 0.1 V of vdd. Fix: 2.2/2.5 um units again.

**isns pin lifted by the common-gate input.** While isns is 0 the amplifier is off, g sits at vdd
and the common gate is cut off. A 0 to 100 uA step then charged node a until the bypass and the
amplifier caught up, and the pin peaked at 1.13 V (tt) and 1.14 V (ss_hot) against a final level
near 0.9 V (pin_step, extracted core). Tried, with the ss_hot peak:
1. Bypass gated by g instead of a: 1.22 V. A PMOS diode as the bypass: 1.21 V.
2. Equal keep-alive currents of about 0.75 uA into a and b: 0.88 V at tt but 1.12 V at ss_hot,
   with 15 % more hysteresis and 7 uA more supply.
3. Amplifier at 2.5 uA (1/2 um) instead of 1 uA (0.4/4 um): 0.97 V at ss_hot, 0.11 V of headroom
   and 5 % overshoot. This is the fix.
Without any common gate these rows were met too, but the delay at ss_hot was 24.5 ns instead of
20.1 ns (delay, extracted core), so the common gate stays.

**Hysteresis band over mismatch missed at two corners.** With the share reference cascoded on vcas,
30 samples of dc_trip gave mean plus three sigma of 1.418 uA at ss_cold and mean minus three sigma
of 0.573 uA at ff_hot_low (extracted core). The means spread from 0.77 uA (ff_hot_low) to 1.06 uA
(ss_cold). Fix: the reference left without a cascode, which narrowed the spread to 0.75 to 0.93 uA
(core_dc probe, schematic), and alpha raised from 1.25 to 1.3. The band is now 0.68 to 1.33 uA over
tt, ss_cold, ff_hot and ff_hot_low (dc_trip, 30 samples each, extracted core).

**Hysteresis band at 1.402 uA on the fixed draw.** The CI run after the threshold pin's common gate
gave mean plus three sigma of 1.402 uA at ss_cold (dc_trip, 30 samples, extracted core) with the
nominal hysteresis unchanged at 1.000 uA. The common gate and the replica hold add devices ahead of
the core in the netlist, so every later mismatch draw moved. Other draws of the same circuit
(signoff sim --seed 2 and --seed 3 at ss_cold) gave 1.279 and 1.296 uA. Attempt: alpha 1.29 (cross
units 0.515 um) instead of 1.3. The extractor numbers the redrawn devices anew, so the draw moved
again: 0.695 to 1.257 uA at ss_cold and 0.624 to 1.018 uA at ff_hot_low (signoff sim dc_trip, 30
samples), and once the hold gained its snap, the CI run gave 0.588 to 1.340 uA at ss_cold, under
0.6 uA. Over the six draws the hysteresis sigma at ss_cold ran from 0.081 to 0.126 uA, 0.104 uA on
average, so the edge of a 30-sample band scatters by about 0.05 uA between draws. With that sigma a
part at ss_cold sits about 3.8 sigma inside either limit at alpha 1.3 (mean near 1.0 uA), and at
alpha 1.29 (mean 0.97 uA) 3.6 sigma over 0.6 uA, so 1.29 was no better and alpha is back at 1.3.
The row passes on the present draw (README), but its margin is about one draw's scatter. More room
needs a latch with less mismatch, which costs latch capacitance and delay.

**A mismatch sample lost the rising fold.** With the alpha 1.29 core and the new hold, sample 28 at
ss_cold stopped dc_trip's up sweep at 10.566 uA, where ngspice's transient fallback for the point
past the fold ended on a step too small, and supply_step at ff_hot_low stopped the same way at
10.374 uA (CI run). A narrower sweep of the same sample passed the fold, and so did the full sweep
with 200 iterations a DC step instead of 50, without the fallback. Fix: dc_trip and supply_step set
itl1 = 500 and itl2 = 200 (the testmode entry in Benches tried itl6, not itl2).

**Supply above 80 uA with isns at 100 uA.** Once the supply bench held isns at 100 uA, the core at
k = 2 without a cap drew 134 uA in all (supply, tt). Attempts:
1. Narrow output cascodes as the cap. At 0.3/1 um the core fell to 69 uA at 100 uA, but the
   rising edge at ss_hot took 5 ns longer (core_delay probe, schematic).
2. k = 1.5 with 0.3/0.85 um cascodes and a smaller share reference: 73.6 uA in all, but the
   hysteresis sigma rose to 0.17 uA at tt, the band missed at tt, ff_hot and ff_hot_low, and one
   ss_cold sample lost its operating point (dc_trip, 30 samples).
3. Ceilings: each latch half and its steering copy draw through a weak-inversion PMOS source of
   20 uA. The core alone drew about 60 uA at 100 uA instead of 98 uA (tt), and the whole circuit now
   draws 74.0 uA at its worst level (supply, tt, extracted core). The cost is about 1.6 ns on the
   falling edge at ss_hot (core_delay probe, schematic, 15.0 to 16.6 ns). This is the fix.

**Supply above 80 uA at the trim's top code (open).** The trim's top code raises ith by 12.4 %.
Two scratch copies of the supply bench at tt with iref at 2.81 uA instead of 2.5 uA stood in for it
before the DAC existed: 83.0 uA with the budgeted-delay core (extracted core), and 82.4 uA with the
ceilings and the cascode bias taken from an untrimmed 1 uA copy (schematic core, the copy modelled
by an ideal source into a 0.44/2.5 um diode), against 80 uA. Once the DAC was drawn into halic_thr,
the supply bench at codes 32 and 63 gave 75.5 and 83.0 uA (schematic core, scratch copy with
branch meters). At 100 uA of sense current the core's branches that copy ith drew 61.9 uA: the
share sources 31.1 uA, the sense-side ceiling 15.0 uA, the other ceiling 4.8 uA, the share
reference 5.2 uA, the input amplifier's load 2.8 uA and three 1 uA replicas. The DAC itself adds
1.24 uA at every code, since an unselected unit is steered to vss. Attempts, each at codes 32 and
63 (supply, tt, schematic core), with dc_trip and core_delay at ss_hot beside it:
1. One replica for the ceilings and the cascode bias, which were two equal 1 uA branches from b:
   74.5 and 81.8 uA, and no trip moved. This is kept.
2. With 1, both ceiling sources 8u instead of 10u: 71.7 and 78.6 uA, but the falling edge at
   ss_hot 0.56 ns slower (core_delay, 13.54 against 12.98 ns) and the hysteresis at ff_hot_low
   down from 0.822 to 0.792 uA, which the band over mismatch cannot spare. At 8.5u: 72.4 and
   79.4 uA, 0.38 ns slower and 0.800 uA. The sense-side ceiling alone at 8u or 7u gave 78.6 and
   77.0 uA, but moved the centre by -0.22 to -0.46 uA and slowed the falling edge by 1.1 to 2.0 ns.
3. With 1, the share reference at half its current: two b-side units in series into a stacked
   PMOS diode of two share units, which keeps both at the units' density, with the diode 2.3 %
   narrow to give the single unit's share current at tt. It gave 71.7 and 78.8 uA, no change of
   the delay (12.94 against 12.98 ns) and nominal hysteresis within 3 % of the single unit's, but
   the hysteresis spread over 30 samples grew (sigma 0.110 against 0.103 uA at ss_cold and 0.074
   against 0.066 uA at ff_hot_low, dc_trip, schematic core), and the CI run of that core on the
   extracted netlist put its 3-sigma band at 0.582 uA at ff_hot_low and 1.418 uA at tt, outside
   0.6 to 1.4 uA. Not kept.

So the supply row stays pending at the top code with attempt 1, 81.8 uA on the schematic core,
while every row that depends on the hysteresis band holds. A core that draws about 2 uA less at
its worst level without touching the share or the ceilings is the open work.

**Delay above 15 ns with the first share latch.** The delay bench gave 18.1 ns at tt, 18.8 ns at
ss_cold, 19.2 ns at ff_hot, 19.3 ns at ff_hot_low and 21.2 ns at ss_hot (extracted core, CI run of
that core); the falling edge was the slower at every corner. Attempts with the share latch:
1. Share into c and d, 0.7/0.5 um latch units, short steering copies: 12.9 ns at ss_hot in
   core_delay (schematic), but the hysteresis collapsed at the fast corners (entry above).
2. Share below the cascodes and the common-gate input: 13.3 ns at ss_hot in core_delay
   (schematic), 25.8 ns once drawn with the first layout.
3. The compact drawing: 15.7 ns at ss_hot in core_delay on the extracted core of that version.
4. The final core, which adds the ceilings for the supply and wider mirror units for the isns pin:
   14.3 ns rising and 16.9 ns falling at ss_hot in core_delay (schematic).
A probe of the extracted ss_hot deck shows where the falling edge goes. a1 settles within about
5 ns. The latch node c, held near 0.35 V while isns is 12 uA, then takes about 10 ns to climb the
0.27 V back to the fold, because the load diodes that recharge it lose their current as it rises.
The steering stage adds about 4 ns, and faster steering mirrors (0.5/0.26 um) gave back only
0.4 ns. Closing the last 6 ns needs a latch node that is held nearer the fold in both states.

**Delay above 15 ns on the budgeted design (open, delay row pending).** The plan's budget at ss_hot
on the schematic core is input 3 ns, latch 5.5 ns and stage 2 ns. core_delay now prints each part
(input_ns: source step to a1 at its trip level, from dc_trip-like .dc sweeps of a1 in the same deck;
latch_ns: to the c = d crossing; stage_ns: crossing to cmp at half the supply). On the core before
this work it gave at ss_hot, extracted core, 16.8 ns rising and 19.9 ns falling: input 4.3 and
4.7 ns, latch 9.4 and 10.6 ns, stage 3.1 and 4.6 ns. Attempts, in core_delay at ss_hot unless named:
1. Input. The a1-side units (Mn1 and Mn3) were scaled at a constant current with the b side kept,
   since a1-side errors only move the centre while b-side errors reach the hysteresis about four
   times magnified. Rising and falling input parts, schematic: 1.55/1.75 um 3.11/3.22 ns;
   1.4/1.6 um 2.92/2.99 ns; 1.3/1.5 um 2.82/2.84 ns, but a trip sigma of 0.369 uA at ss_cold and an
   isns pin headroom of 0.086 V after the 0 to 100 uA step (pin_step, ss_hot); 1.1/1.25 um 2.58/2.54
   ns; 2.2/1.25 um 2.45/3.01 ns; 1.6/1.6 um, sigma 0.349 uA. Kept: 1.7/1.7 um, 3.03/3.22 ns, a trip
   sigma of 0.335 uA at ss_cold (30 samples, schematic) and a headroom of 0.119 V. The common-gate
   loop is nearly open at ss_hot (its amplifier xmra in triode, loop gain about 0.3), but a longer
   amplifier (1/4 um), a wider common gate (24, 8 and 9 um) and a smaller or absent bypass moved the
   input by 0.05 ns at most. b-side units of 3.1/3.5 um were dropped: b moved by 15 to 16 mV, which
   shifts the ceilings, the cascode replica and the hold's replicas with it.
2. Stage. A steering mirror output (Mfb) at half of Mfa gave no gain, and smaller steering
   copies of 0.5/0.7 um were slower. A c-side copy of 0.35/0.5 um gave a hysteresis of 0.758 uA at
   ss_hot and 0.71 uA at ff_hot_low (schematic), because its pull on the ceiling is part of the
   hysteresis; 0.7/0.5 um took the hysteresis band to 0.623 uA. Kept: the c-side copy at
   1/0.7 um, the d-side copy at 1.4/0.5 um, twice its current at the same gate area (which also
   resolves the starved state low, entry in Holds), and the steering mirror at 0.7/0.5 um. At
   0.7/0.35 um its gate stubs broke the kit's M1.b spacing.
3. Latch. Units of 0.35/0.5 um instead of 0.5/0.7 um: 9.90 and 10.70 ns in core_delay
   (schematic), but the hysteresis band over mismatch reached 0.585 to 1.424 uA and left the window
   at ff_hot_low and ss_cold. Units of 0.42/0.6 um (cross 0.437 um): 10.89 and 11.71 ns, band 0.620
   to 1.371 uA, with less margin than the kept units. 0.35/0.5 um with the share reference drawn as
   2 by 2 series-parallel units: nominal ss_cold hysteresis 1.124 uA and band 0.548 to 1.553 uA,
   worse. Also tried: 0.3/0.4, 0.4/0.6, 0.3/0.8, 0.25/0.7 and 0.2/0.9 um (the last with a
   hysteresis of 0.646 uA and a centre of -0.18 uA), and PMOS diode clamps of 2/0.3 um between c and d
   (ff_hot_low hysteresis 0.734 uA). The band is set by the b-side terms (Mn5 and Mn4 against Mn2,
   about 0.07 uA each, magnified about four times) as much as by the latch pairs (about 0.064 uA),
   so lighter latch units spend the band before they buy the time. The latch units stay 0.5/0.7 um.
4. Wiring. The redrawn core keeps the common centroid; the extracted wiring on c (10.6 fF) and d
   (9.0 fF) adds about 2 ns to the latch part.
The result, core_delay at ss_hot: schematic 12.10 ns rising and 12.94 ns falling (input 3.03 and
3.22, latch 6.46 and 7.36, stage 2.61 and 2.36 ns); extracted 14.61 and 15.47 ns (input 2.99 and
3.17, latch 8.22 and 9.32, stage 3.40 and 2.97 ns). The delay bench gives 14.70 ns at tt, 15.38 ns
at ff_hot_low, 15.48 ns at ff_hot, 15.53 ns at ss_cold and 16.71 ns at ss_hot (signoff run, extracted
core), against 15 ns: met at tt only. The latch part is over its budget by about 2 ns on the
schematic and 4 ns extracted, and every lighter latch spent the hysteresis band first. The row stays
pending with its best figure, 16.71 ns at ss_hot. In the same run the hysteresis band over mismatch
is 0.643 uA (ff_hot_low) to 1.303 uA (ss_cold), against 0.674 to 1.235 uA before: the hysteresis
sigma at ss_cold is 0.093 uA (0.081 to 0.126 uA over the earlier draws), and the nominal ff_hot_low
hysteresis fell from 0.840 to 0.824 uA. The trip sigma at ss_cold rose from 0.220 to 0.305 uA
(dc_trip, 30 samples, extracted core), inside the 0.35 uA that the delay work may spend.

## Holds (halic_hold)

**Supply-loss reset failed after a slow power-down.** The reset of the entry above kept node m at
the last supply level and lifted x to empty r. With the 20 us power-down in zcd and out judged
against v(vdd)/2, the old cell gave 97 errors at tt (out above v(vdd)/2 from 136.05 to 137.69 us,
vdd 0.37 to 0.56 V) and 212 at ff_hot (64.28 to 66.34 us, vdd 0.30 to 0.57 V, after the fast
power-down, and 135.29 to 137.06 us, vdd 0.30 to 0.54 V, after the slow one). m drains through the
reset's own inverter as vdd falls, so in the slow power-down at tt x reached only 0.33 V and r kept
0.26 V into the next power-up (zcd deck probed). The n-well on m could also forward-bias a PMOS
source junction as vdd rises. Fix: a static supply-level detector, a PMOS diode on rhigh against a
half copy into a long NMOS, which holds cmp low and empties r below 0.54 V (ff_hot) to 0.81 V
(ss_cold) in a DC sweep of the cell (hold_dc). Every PMOS bulk is on vdd. zcd now gives 0 errors at
all five corners.

**Timer capacitor leaked at ff_hot.** The release timer charged a 10 by 10 um NMOS gate. At ff_hot
its gate current stopped r at 0.84 V with vdd at 1.32 V, so the hold gate sat at 0.025 V with a
through current and the cell drew 2.57 uA (hold_dc, ff_hot). Fix: a 17 by 17 um MIM capacitor
(0.44 pF), charged at 25 nA by a PMOS lengthened to 8 um (tt). r now reaches vdd, the cell draws
1.46 uA at ff_hot, and the release takes 4.8 to 9.9 us after the threshold reaches 90 % (core_bias,
all five corners).

**Hold cell above its share of the supply.** The first supply-level detector drew 1.72 uA at tt
(hold_dc), mostly the 1 uA threshold replica and the 0.3 uA bias-good pull-up. Fix: replicas at a
third and half of their size, a 0.14 uA pull-up and a half copy in the detector, 0.89 uA at tt. A
detector L of 30 um instead of 20 um raised the ff_hot release from 0.46 to 0.54 V.

**Slow power-up bench quiet with the hold at two thresholds.** With vdd ramped over 500 us,
iref at full current from 0.5 V and isns at 9.0 uA, the hold that released at 0.54 to 0.81 V gave
no false high at any of the five corners (powerup, extracted core), unlike the false highs that
the review of the drawn circuit reported for R21. At its release the latch nodes already sat 20
to 50 mV apart in the right sense (c above d), so the margin was small but positive. The bench
still fails where it must. With the supply-level hold removed in a copy of the cell (bias-good and
its timer only), it counted 469 samples at ff_hot and 566 at ff_hot_low, with out high from 0.30
to 0.54 V while iref was still rising. With the old hold and isns at 9.3 uA it counted 93 samples
at ff_hot_low (0.546 to 0.576 V). The same copy without the supply-level hold shows where the core
starts to decide. Out rises with isns at 11 uA from 0.59 V (tt, ss_hot) and 0.71 V (ss_cold), and
the latch first regenerates (c more than 0.2 V above d with isns at 9 uA) at 0.70 to 0.71 V (ff_hot,
ff_hot_low), 0.75 V (tt), 0.77 V (ss_cold) and 0.80 V (ss_hot). Fix: the supply-level hold follows
the core's headroom (next entry), and hold_supply's lower bound is 0.76 V.

**Supply-level hold by core replica, attempts.** The hold now releases once a replica of one core
stack (ceiling, latch load, cascode with its gate on vdd, mirror unit) carries a set share of the
current of the same stack kept in saturation. Each variant below was judged with hold_dc at the five
corners (schematic).
1. room fed the good inverter directly. The polarity was inverted and the hold never released. Fix:
   an inverter gives low from room.
2. Reference unit at a different length from the replica unit, without a cascode: 0.72 V (ss_cold)
   to 0.80 V (ss_hot) at 80 %, and 0.76 to 0.86 V at 86 %, with ff_hot above tt. The reference's
   drain sat 0.2 V or more above the replica unit's, and at 125 C the units' current still grows
   with drain voltage. The cascode alone took ff_hot from 0.84 to 0.78 V. Fix: the reference behind
   its own cascode, the ratio set by length.
3. Units of 0.3/17.2 and 0.3/19.4 um instead of 0.15/8.6 and 0.15/9.7 um: 0.94 V at ss_cold and
   0.70 V at ff_hot. At ss_cold the replica current rose against the ceiling's, and the ceiling
   dropped 0.18 V.
4. A ceiling of 0.15/0.6 um, weaker than the load and copy together: room stopped near mid-rail, the
   release reached 1.25 V at tt, and the cell drew 3.3 uA through the inverter.
5. A replica at the core's own lengths (mirror unit 0.15/2.5 um, cascode 0.15/0.5 um, load
   0.15/0.7 um, 0.34 uA): 0.72 V (ss_cold) to 0.78 V (ss_hot, ff_hot), below 0.76 V at tt and
   ss_cold, and the cell drew 1.25 uA at tt.
The chosen cell (ratio 8.6/9.7, two strings of two 0.15/8.6 um units, 0.3/5.2 um load, 0.17/0.5 um
ceiling) releases at 0.789 V (ss_cold), 0.811 V (ff_hot, ff_hot_low), 0.835 V (tt) and 0.875 V
(ss_hot), and draws 0.784 uA at tt (hold_dc, schematic). The ratio's mismatch was not simulated.
From the unit areas we estimate 3 % of sigma on the current ratio, 20 to 35 mV on the release.

**Supply-level hold that never released in a mismatch sample.** The CI run with the cell above
and the threshold pin's common gate gave a hysteresis band of 1.402 uA at ss_cold (entry in Core),
and dc_trip at ss_cold on the commit before that common gate, with the same hold, lost two of its
30 samples: out never rose between 6 and 14 uA (signoff sim dc_trip, ss_cold, 30 samples,
extracted core). A probe of sample 14 showed the latch flipping at 10.7 uA while hold stayed at
vdd. The cell alone with the kit's mismatch models (hold_dc deck, 30 seeds at ss_cold) spread the
release from 0.731 to 1.061 V, and one seed did not release below 1.4 V. The copy of the load
current reached the 89 % reference at 0.79 V but exceeded it by only 7.9 % at 1.08 V (probe of the
nominal cell with room held at vdd/2): the replica's unit there is about 2.6 thermal voltages into
saturation, where its current barely moves with headroom, so a few percent of ratio error moved the
release by tenths of a volt. The 3 % estimate above left out the kit's 4 nm width sigma, which is
2.7 % of current for a 0.15 um unit. Tried, nominal release from hold_dc's deck (ss_cold to ss_hot)
and the sigma of 30 seeds:
1. Reference at 0.65 (8.6/13.2 um), load and copy at 0.3/17 um: 0.795 to 0.889 V, 16 mV (ss_cold)
   and 12 mV (ss_hot).
2. Reference at 0.60 (8.6/14.3 um), load and copy at 0.3/20 um: 0.795 to 0.887 V, 12 mV (ss_cold)
   and 11 mV (ss_hot, tt, ff_hot_low). Kept.
3. Reference at 0.50 with the same load: 0.757 to 0.823 V, under the row's 0.76 V at ss_cold. A
   cascode of 0.15/15 um on top raised ss_hot by 26 mV and ss_cold by 12 mV, and a 0.3/26 um load
   raised ss_hot more than ss_cold too: the spread over temperature grows with either.
At 60 % the unit is about one thermal voltage into saturation, where its current still climbs
steeply. A quarter copy of the load current now joins room once the hold releases (snap), so room
no longer crosses the inverter's threshold at the pace of the supply ramp; it moved the ff_hot
release from 0.855 to 0.825 V. The new row hold_supply_mismatch takes mean plus three sigma of 30
samples at every corner, at most 0.95 V. On the old cell it is not measured, because two of 30
samples at ss_cold give no release (signoff sim hold_dc, ss_cold, 30 samples, schematic).

**Power-up bench stopped on a step too small.** With the new hold, the 11 uA power-up run at tt
stopped at 359 us (vdd 0.862 V) with "timestep too small" at supply_fed, as room began to cross the
first inverter's threshold; with the snap added, ff_hot stopped the same way at 318.8 us. The same
deck with a 0.1 or 0.05 us maximum step instead of 0.2 us ran through, and so did a 1 ns step at tt.
Fix: the powerup deck's maximum step is 0.1 us.

**Late hold after a fast supply loss.** vdd falling from the corner's supply to 0.6 V in 100 ns,
1 us there and back in 100 ns, with isns at 9 uA and iref fading below 0.5 V, gave out above v(vdd)/2
for 450 ns at ss_hot, 75 ns at ff_hot and 34 ns at ff_hot_low, and a power-down to 0 V in 1 us gave
117 to 250 ns. Near 0.6 V both latch nodes starve, s sits below half the supply and the output NOR
drives cmp high. The replica hold asserted about 0.5 us late: the supply edge coupled its gate
line y to about -0.11 V, and only the replica's 0.1 uA brought it back (hold_dc deck with a 100 ns
edge, old cell: 533 to 623 ns). Fix, in two parts:
- A supply-drop detector in halic_hold: a 0.15/7 um PMOS with its gate at vss pulls k up against a
  0.3/10.5 um copy of ith (about 0.17 uA at tt), so k falls as soon as vdd no longer gives that PMOS
  the copy's current. Its inverters give drop and ok, drop empties the timer r, and hold is now
  NAND(r, good, ok). hold_dc prints the time from vdd falling through the hold's release level to
  hold above v(vdd)/2: 39.6 ns at tt, 48.1 ns at ss_cold, 37.8 ns at ss_hot, 31.9 ns at ff_hot and
  37.7 ns at ff_hot_low (row hold_assert, at most 50 ns, schematic cell).
- The d-side steering copy at twice the c-side copy's current, so that with both latch nodes starved
  s goes high and cmp low. A core-alone deck through the same power-down held cmp below v(vdd)/2 at
  all five corners, where the old core went 0.22 V above it at ff_hot (schematic).
Attempts on the detector, hold_dc deck with the 100 ns edge: PMOS gate-at-vss detectors with other
copies of ith; an inverter-less hold gate driven from k (51 to 62 ns); feedback and a cascode on k,
which gained nothing. The delay is set by the channel charge that the falling vdd pushes into k, so
the PMOS is at the least width. 1 fF wiring estimates on k, drop and ok took ss_cold from 41.6 to
48.1 ns. Not met with margin over mismatch: 30 samples at ss_cold gave 42.1 to 56.2 ns (hold_dc deck,
30 seeds, schematic), so some samples exceed 50 ns; the row is judged on the nominal cell and the
mismatch spread was not taken further. The cell's current rose from 0.746 to 0.955 uA at tt (row
hold_idd, at most 1 uA).
Result: the brownout bench (dip, 1 us power-down and 10 us power-up with isns 9 uA, then the dip
with isns 11 uA) gives no time of out above v(vdd)/2 at any corner and a recovery of 7.1 us
(ff_hot_low) to 12.1 us (ss_hot) against 20 us (signoff run, extracted core). hold_supply,
hold_supply_mismatch and powerup are unchanged (0.795 to 0.885 V, 0.923 V, no false high).

## Threshold mirror (halic_thr)

**Slow settling at ss_cold with rhigh.** The first gate filter (rhigh, 0.5/150 um, with an 8 by 8 um
MOS capacitor) settled in 5.79 us at ss_cold. rhigh moves from 290 kOhm (ff_hot) to 707 kOhm
(ss_cold), so sizing for one corner starves the other. Fix: rppd, which moves about 9 %.

**Filter time constant underestimated.** With rppd at 207 kOhm and a 36 by 9 um capacitor the ith
settling took 5.7 us at tt. The capacitor had been sized from the saturation Cgg of the gm/ID table
(7.7 fF/um2), but at Vds = 0 it gives about 11 fF/um2, and the input device's 1/gm (about 45 kOhm)
adds to R while the filter charges. Fix: capacitor 30 by 6 um, tau 0.72 us, settling 3.7 to 4.0 us.

**thr_dc printed nothing.** Vectors made with `let` after one analysis were lost in the next plot.
Fix: each group of figures is printed right after its own analysis.

**Compliance above 0.3 % at hot corners.** With the output swept from 0 V to vdd - 0.35 V,
ith spreads by 0.53 % at ff_hot, 0.47 % at ff_hot_low and 0.37 % at ss_hot, against 0.18 % at tt
and 0.08 % at ss_cold (thr_dc, schematic). Most of the spread is a steady slope, not the knee at
the top of the range. At ff_hot the four output units alone fall by 45 nA over the sweep while
their drain moves only 4 mV, so the resistor-biased cascode leaves them at the edge of saturation
with little output resistance. A larger cascode bias would cost the output its 0.35 V of headroom,
so the fix belongs with the mirror's bias (next entry). The ratio at the core's input
level is within 0.17 % at every corner.

**Compliance at hot corners, fixed.** The mirror Vsd is Vsg of the input unit plus the drop on the
cascode bias resistor minus Vsg of the cascode, and at ff_hot it was 0.197 V. The 6/4 um units sat
at gm/ID 8.5 there, so 0.2 V did not saturate them. rhigh also falls to 0.6x at ff_hot, which took
the drop down to 64 mV where the units needed the most. Attempts (thr_dc on probe copies of the
cell, schematic, ff_hot unless stated):
1. Wider or shorter units with the rhigh bias kept (12/4, 24/4, 12/2 and 6/2 um): 0.73 to 1.13 %.
   The input unit's lower Vsg took Vsd away from all five units.
2. Longer units (6/6 um): 0.60 % and 0.61 % at ss_hot, because Vdsat rose with Vsg.
3. Cascodes at L = 2 or 3 um, same current density: 0.40 to 0.41 %. The top of the sweep is the
   cascode's own knee, and its drain leakage (about 9 nA over the sweep for 80 um) adds a slope.
4. Cascodes twice as wide with a longer rhigh (19 um), or an rppd bias of any length with the 6 um
   units: no better than 0.275 % at ff_hot and 0.29 % at ss_hot. The ratio fell to -0.28 % at
   ff_hot_low, which exposed the next fault.
The MOS filter capacitor (180 um2 of thin oxide) leaked about 1.5 nA at 125 C through the 207 kOhm
filter resistor. The output gates sat 0.3 mV above the input gate, which lowered ith by about
0.25 %. Until the cascodes were improved, the units' own Vds difference had hidden it.
Fix: 12/4 um units (gm/ID 12.5 at tt), an rppd cascode bias of 75 kOhm that holds the mirror Vsd
at 0.22 to 0.25 V over the corners, and a 28 by 28 um MIM filter capacitor. thr_dc gives a
compliance error of 0.072 % (tt), 0.062 % (ss_cold), 0.158 % (ss_hot), 0.190 % (ff_hot) and
0.167 % (ff_hot_low), a ratio error within 0.021 % and settling of 3.2 to 4.1 us (schematic).
The iref pin sits at 0.769 V at ff_hot (0.797 V before). thr_step still shows no overshoot at any
corner, and dc_trip gives a centre error of 0.090 uA at tt and 0.106 uA at ff_hot (0.084 and
0.098 uA before, schematic).

**A supply step moved the threshold.** With vdd stepped
from the corner's supply to the other end of the range and back in 100 ns, and the sense current
0.2 uA inside a trip, out rose falsely on the down-step and fell falsely on the up-step (supply_step,
extracted core, other blocks schematic). False edges with 100 ns and 10 ns edges: tt 0 and 1,
ss_cold 2 and 2, ss_hot 1 and 1, ff_hot 2 and 2, ff_hot_low 2 and 3. The ss_hot figures are from a
first version of the deck that swept a behavioural copy of the source, because with the final deck
the up sweep of that tree lost the transient fallback at the fold and the bench failed without a
figure. The latch nodes were suspected
first, because the held-high node fell about 0.1 V further below vdd during the down-step, but
that is the latch answering a threshold that moved. Probes of the ss_cold deck showed it:
- The iref pin sat one diode drop and the cascode bias below vdd, so it followed every supply
  step, and the reference source's own 0.2 pF to vss charged or discharged through the input
  diode. A 0.24 V step moves 48 fC, which lowered the diode current by about a fifth for 100 ns.
  The gate filter holds the output gates 1.8 mV off vdd afterwards (2.1 mV measured), about 3 % of
  ith, and relaxes with its 0.72 us time constant.
- b fell 3.4 mV during the down-step while a1 moved by under 1 mV. The falling trip and the rising
  trip move by about 1.075 times the threshold error, so a 0.3 uA error flips a latch held 0.2 uA
  inside a trip. The bias lines p and pc moved by only 1 to 2 mV beyond their DC change.
- Returning the reference source's 0.2 pF to vdd instead of vss in a probe copy of the deck
  removed every false edge at ss_cold, ss_hot and ff_hot_low, with 10 ns edges as well.
- halic_thr alone with vdd stepped between 1.08 and 1.32 V in 100 ns moved ith by 0.37 (ss_cold)
  to 0.52 uA (ff_hot) on the first cut.

Attempts, each run with supply_step at ss_cold (extracted core, other blocks schematic):
1. The iref pin held from vss by an NMOS common gate, biased by a long NMOS diode that a copy of
   the mirror and a start-up source feed (kept). The pin then moved by about 20 mV over the supply
   range instead of 0.24 V, and halic_thr alone moved ith by 0.15 to 0.18 uA for the same step
   instead of 0.37 to 0.52 uA. supply_step gave no false edge at tt, ss_hot, ff_hot_low and ff_hot,
   and one at ss_cold, a false fall 78 ns after the 100 ns up-step inside the falling trip.
2. A 40 by 40 um filter capacitor with half the resistor, to dilute the 5 fF wiring estimate to
   vss on the filtered gate (about 0.06 uA, tried away in a probe copy). It took 0.02 uA off and
   did not clear ss_cold, so it was not kept.
3. A cascode bias branch of its own (a PMOS diode at the units' density over 160 kOhm, sunk by a
   copy of the replica's current) with 1 pF from the cascode gates to vdd, so that the cascode
   gates' charge on a step would come from vdd and not through the input diode. The down-step then
   drew 85 nA out of the input diode through the common gate's drain, and the cascode gates, fed
   by 1 uA, relaxed over microseconds after each excursion, so the bias settled 60 mV off between
   the holds. ss_cold gave one false edge with 100 ns and one with 10 ns edges, as before, and a
   down-step false rise in the first version without the 1 pF, so it was not kept. The same 1 pF
   on the first attempt's cascode line stopped the bench's up sweep at the fold: ngspice's
   transient fallback failed there.

What stays: at ss_cold the falling trip itself moves from 9.473 uA at 1.08 V to 9.597 uA at
1.32 V (supply_step at ss_cold with `--at vdd=1.32`), so a hold 0.2 uA inside it at 1.08 V is
0.076 uA inside it at 1.32 V, while ith runs 0.13 uA high for the filter's 0.64 us after the
up-step (10.015 to 10.143 uA, probe of the same deck): the input diode carries the charge of the
cascode line's capacitance to vss during the ramp, and the filtered gate keeps 1 mV of it. The
rising trip moves by 0.03 uA over the same range. The falling trip's move is the core's, whose
hysteresis shrinks from 1.000 to 0.846 uA at the top of the range at that corner; the core is
the next place to work. supply_step stays on signoff/pending with its best figure, one false edge
at ss_cold with 100 ns edges.

The pin's level was then set for the reference source: the common gate's gate is now a replica
at the common gate's own density over 200 kOhm, so the pin sits at 0.19 (ff_hot_low) to 0.21 V
(ff_hot) at every corner (pins, schematic), where a cascoded NMOS sink stays saturated, instead
of 0.12 V at ss_cold; the common gate keeps 0.13 V of Vds at ss_cold and 1.08 V. With it,
supply_step at ss_cold still gives one false edge with 100 ns and one with 10 ns edges.
The core of the budgeted delay (entry in Core) does not close it either: supply_step at ss_cold
gives one false edge with 100 ns and one with 10 ns edges, and ff_hot one with 10 ns edges
(signoff run, extracted core). The falling trip at ss_cold moves from 9.581 uA at 1.08 V to
9.681 uA at 1.32 V (dc_trip at ss_cold, with `--at vdd=1.32` for the second), and the hysteresis
from 1.022 to 0.864 uA. The trim's CI run gave no false edge at ss_cold and no figure at ff_hot.
Once supply_step gave a figure at every corner (entry on the analog top's meter), it showed no
false edge with 100 ns edges at any corner, and one with 10 ns edges at ff_hot and at ff_hot_low
(signoff sim supply_step, extracted core), so the row is met with the margin at ss_cold described
above, and it left the pending list.

**Trim bench's drift sweep missed a trip.** In the first CI run of the trim bench, sample 17 at
ss_cold stopped with no falling trip inside its 125 C sweep. Its untrimmed centre lay 1.16 uA
above 10 uA, so it took code 3, and at 125 C its trips fell by more than the 0.5 uA that the drift
sweeps allowed beyond the trimmed trips. Fix: the drift sweeps reach 1 uA beyond them.

**Trim steps of 0.59 to 1.58 LSB over the corners.** The first DAC had every unit as two devices
of 4u in series, at binary widths trimmed at tt for the narrow-channel gain (12u down to 0.27u for
the LSB), with NMOS steering switches. trim_dac gave steps of 0.98 to 1.05 LSB at tt, but 1.58 LSB
at code 32 at ss_hot and 0.59 LSB at ff_hot: below 1.5u a unit carries 15 to 46 % more current per
um than a 12u one, and that excess spreads from 1.20 (ss_hot) to 1.46 (ff_hot) at 0.375u (op runs
of single units at L = 8u on the mirror's gate line). ith at code 32 was also 0.45 % low at ff_hot
and moved by 5.5 to 12.6 % over thr_dc's output sweep, because the NMOS switches, with their gates
at vdd, ran out of Vgs near the top of ith's range and leaked at 125 C. Fix: PMOS switches with
L = 0.5u, and bits 0 to 2 as stacks of four devices at twice the width, which halves the narrow
excess and its spread. A stack of four carries about 5 % less than its width says, so those
widths were raised to match at tt. Steps are now 0.82 to 1.39 LSB at the five corners.

**Trim range 1.195 uA at the slow corners.** With an LSB of 10 uA / 256, 31 LSB above code 32 gave
1.195 uA at ss_cold and ss_hot against 1.2 uA. Fix: every DAC unit 2 % wider and xm_half narrowed
by the same current (5.73u), so code 32 still gives 10 uA (thr_dc ratio error 0.02 to 0.08 %). The
range is now -1.282 to -1.289 uA and +1.233 to +1.255 uA.

**Rising trip's sigma at ss_cold above 0.4 uA (open).** The CI run with the trim gives 0.411 uA
for the rising trip, 0.389 uA for the falling one and 0.397 uA for the centre at ss_cold (dc_trip,
30 fixed-seed samples, extracted core), against 0.322, 0.294 and 0.305 uA in the last run before
the trim. The core is the same. The DAC's devices come ahead of the core in the netlist, so every
core device now takes another mismatch draw, and one sample of the new set has its centre 1.21 uA
above 10 uA. The estimate of a sigma from 30 samples scatters by about 13 %, so the margin of the
rising trip's sigma at ss_cold is about one sample set's scatter. The specification's own row, the
centre's sigma, stays within 0.4 uA. No design attempt has been made yet. The a-side mirror
units, which the delay work made lighter, carry the largest share.

## Test switches and output buffer (halic_tsw, halic_obuf)

**Sense gate too weak.** N 4 um and P 8 um gave 3.2 kOhm at ss_cold, close to the 5 kOhm budget:
at a = 0.44 V the NMOS suffers body effect and the PMOS has only 0.44 V of Vsg. Fix: 8 and 12 um,
1.04 kOhm.

**Test gate too weak, then too leaky.** N 2 um and P 2 um gave 18.3 kOhm at ss_cold. A gate large
enough for Ron (2.5 and 16 um) leaked 11.5 nA into a at ff_hot with itest parked straight to vss.
Fix: the test gate matches the sense gate and itest is parked through a minimum NMOS diode, which
lifts itest about 0.1 V above vss and keeps the off gate's NMOS below its source. Leakage 4.2 nA
at ff_hot.

**No clamp to vss alone.** A PMOS diode and a stack of two NMOS diodes from isns to vss were tried.
Their current ratio between 0.35 V (trip, ff_hot) and 0.95 V (100 uA, ss_hot) was 36 to 200 where
about 10^4 is needed. Fix: a detector that compares isns with vdd drives a PMOS clamp, and its foot
is a PMOS diode (3.5 nA idle at ff_hot).

**Pin clamp late on a fast step.** With a 1 ns step of the sense current from 0 to 100 uA, the pin
peaked at 0.993 V at ss_hot, 87 mV below vdd, and took 106 ns to settle to 2 % of its step
(pin_step, schematic). The clamp was not unstable but late. The 0.15 um detector pulled guard down
with only about 0.2 uA, and guard had to fall about 0.6 V before the clamp conducted, which took
about 20 ns while the pin kept rising on Mn1 alone. Attempts at ss_hot, same bench:
1. Detector NMOS and foot at 0.6 um: 0.105 V of headroom, but settling took 84 ns because the
   detector's trip moved down and the clamp drew more at the end.
2. Clamp at 4 um: 0.086 V and 134 ns, since its gate loads guard further.
3. The whole detector at 0.6 um: 0.103 V and 28 ns. At 1 um: 0.116 V and 22 ns.
Fix: the whole detector at 1.5 um, which keeps its trip. The pin now stays 0.125 V below vdd,
settles in 19 ns and overshoots by 5.1 % at ss_hot. The cell's draw from vdd at 10 uA rose from 23
to 49 nA at ff_hot (tsw_ron, schematic), the supply at 100 uA by 0.25 uA at tt (supply,
schematic), and zcd still gives 0 errors at ss_hot and ff_hot.

**obuf_delay measures failed.** `{vdd}` is not expanded inside `.control`, so every crossing level
was wrong. The failed-measure guard printed nothing stale. Fix: the level is read from v(supply).

## Test-mode controller (halic_tmc)

**Supply straps did not fit the first floorplan.** With a 40 by 40 um core, the flow stopped in
pdngen with PDN-0185, because the platform's TopMetal1 straps (2.2 um at a 75.6 um pitch, offset
13.6 um) need about 40 um of core width. Fix: a 60 by 60 um core in a 100 by 100 um die.

**Corner report stopped the final step.** flow/corners.tcl first called `report_worst_slack
-corner`, which this OpenROAD no longer has (STA-0562), since its corners are now scenes. Fix:
`report_checks -path_delay max` and `min` with `-scenes` for each corner, whose paths also name
their corner and path type for the reader to check.

**Bench model took 8'hB5 after the keys had parted.** The first reference model for the trial trim
code checked each bit in test mode against the next bit of 8'hB5 alone, whatever the earlier bits
were. Seven bits of 8'hB2 followed by a 1 therefore passed as 8'hB5 in the model, and the random
run gave 713 failures from the first such sequence (tmc_sim at tt). The RTL was right. Fix: the
model keeps, for each key, whether every bit so far has fitted it.

**No reset at power-up with rst_n high.** The datasheet called rst_n a test-mode reset and asked
only that it be pulsed low before every key, so an integrator could tie it high. The controller's
18 flip-flops have no power-on reset. Powered up with rst_n following the supply (halic_tmc as its
sg13g2 cells, supply ramps of 10 ns and 1 us, tclk and tdi low, blank fuses, 20 fixed-seed
mismatch samples at tt), 4 samples came up in test mode and 5 outside it at trim codes 0, 2, 8, 16
and 20 with the 10 ns ramp, and 1 and 1 with the 1 us ramp. Code 0 moves the blank part's trip
centre by about -1.28 uA (trim_dac). With rst_n held low until vdd was up, the five corners, six
others and 40 samples at tt all came up with tm low and code 32. These power-up runs are not a
bench of the project. Every whole-circuit bench holds rst_n low from the start, so none saw the
fault. Fix: the datasheet (pin table and section Test mode) and the test-mode note (section
Controller) require rst_n low through every power-up. The circuit is unchanged.

## Benches

**zcd expected edges too early for a slow ramp.** The last isns ramp (8 to 12 uA in 500 ns) crossed
10 uA 74 ns before it reached the rising trip of 10.59 uA, so a correct decision counted as late.
Fix: that segment steps the source with 1 ns edges, as the delay bench does.

**Chatter in a mismatch sample.** In two latch variants (k = 2.5, 8.25/1.1 um at alpha 1.09, and
9/1.2 um at alpha 1.082), sample 9 of dc_trip at ss_cold returned to the old state one point after
the fold, and trip.py refused the sweep as chatter, so every mismatch row read not measured. The
chosen core gave clean sweeps in all 60 samples, but the hazard remains for any new netlist.

**Post scripts did not start.** signoff runs each post through bash, which refused the parentheses
of `--vector v(out)`. Fix: the vector names are quoted in signoff/halic.toml.

**Supply read only where it passes.** The supply bench held the sense current at 8 and 12 uA only
and gave 71.1 uA at tt. The core draws its k = 2.5 copy of isns from vdd, so it draws far more
at the top of a buck cycle. The bench now holds isns at 0, 8, 12 and 100 uA and averages one zcd
buck cycle, and the row takes the worst. On the present core this gives 37.5, 56.9, 72.1 and
158.8 uA at 0, 8, 12 and 100 uA and 106.3 uA over the cycle (supply at tt, schematic), so the row
is missed until the sense-side copy in the core is capped.

**Transient fallback lost at ss_cold.** With the drawn share-latch core, testmode at ss_cold
stopped at itest = 10.43 uA with "timestep too small" while the .dc sweep crossed the fold through
ngspice's transient fallback. More iterations (itl1 = 500, itl6 = 200) cured that run but lost
sample 15 of the ss_cold mismatch run in the same way, and itl4 = 50 cured one case and not the
other. Fix: rshunt = 1e12 in the [spice] options, a 1 TOhm leak from every node, which draws at most
about 1 pA and cured both. The ss_cold mismatch figures moved by under 2 nA.

**zcd and tester stopped on tclk edges.** With the controller in `halic_top`, gear stopped with
"timestep too small" at supply_fed 0.3 to 0.5 ns into a tclk edge, as the buffer's first stage
began to switch. It hit zcd at tt, ss_hot and ff_hot and the tester bench at ss_hot, at
different edges whenever the step history changed. An ideal source on tclk, or the controller's
clock pin left open, ran through. Attempts that cured one corner and lost another: 5 ns steps, a
1 aF shunt on every node, itl4 = 50, the trapezoidal rule, and 10 fF wire estimates on the pad
routes (kept, as every route carries one). Fix: chgtol = 1e-16 in both decks (the default is
1e-14), which shortens the steps into each edge. zcd takes 77 s and the tester bench 165 s at tt.

**Whole-circuit runs three to four times longer with the trim controller.** The controller went
from 202 to 896 transistors, and ngspice evaluates them at every time step of the benches on
`halic_top`. At tt zcd took 433 s, zcd_fused 264 s, the tester bench 727 s and the tester's trim
step 20.7 CPU minutes, against 110 s for zcd and 292 s for the tester bench before (one machine,
runs of the same decks). Three causes were found. The charge tolerance of 1e-16, which had carried
the tclk edges, made each key bit cost about 15 s; with the default tolerance the runs lost the
step at the 1 Ohm feed node (zcd_fused at 51.1 us, also with 100 pF from that node to vss and with
trtol = 50), and with vdd straight from the source they ran through (zcd_fused 134 s). The tester
bench's dc sweeps solved the whole `halic_top` at each of 16000 points, which took as long as its
transient. Its ramps were stepped at 50 ns, where 250 ns moves the force by 0.005 nA. Fix: the
benches on `halic_top` feed vdd straight from the source (the 1 Ohm drop is under 0.1 mV) at the
default charge tolerance, the tester bench is a command bench whose dc sweeps run on `halic`
alone, and its steps are 250 ns. At tt zcd now takes 301 s, zcd_fused 134 s and the tester bench
155 s with the same tester_err_ua of 0.007 uA. One trim-step run at tt still lost the step at
0.54 us (node isns, just after a tclk corner of the load, also with itl4 = 100); the trapezoidal
rule carried it, so the trim step repeats a lost run with that rule and then with the tight
tolerance. In the CI run of these changes zcd and zcd_fused lost the step at ff_hot too (node isns,
at 50.1 and 51.1 us, where tm parks the sense input), and powerup at ss_cold at 381 us (supply_fed,
as the supply-level hold began to release, with 0.1 us steps). Fix: zcd and zcd_fused run with the
trapezoidal rule, which carried zcd at all five corners and zcd_fused at four (at ss_cold it lost
the step at 54.3 us, so zcd_fused runs at tt only, with its reason in signoff/halic.toml), and
powerup steps at 0.05 us at most. The trim step's search runs at 0.1 uA/us, whose lag moves the
two trips apart and leaves the centre within 2 nA of the search at 0.02 uA/us (10.3646 against
10.3630 uA, high part at tt).

**Ripple bench stopped where the latch flips.** After the parked path's dummy diode followed Mn1's
1.7/1.7 um units, the rippled run of the ripple bench at ff_hot_low stopped at 61.8 us with
"timestep too small" at supply_fed, where the slow ramp reaches the rising trip (CI run; the same
deck had run through with the 4.4/2.5 um dummy). signoff printed the stretch row as not measured.
Fix: chgtol = 1e-16 in the deck, as in zcd and the tester bench. The shift is then 0.018 (ff_hot)
to 0.042 uA (ss_cold) at all five corners (signoff sim ripple, extracted core).

**Tester trips against dc_trip over 0.05 uA.** The tester procedure's trips differ from dc_trip's
by 0.056 uA at tt, 0.066 uA at ss_cold and 0.058 uA at ss_hot (tester bench, extracted core, other
blocks schematic). The .dc sweeps in the same deck shift by 0.052 to 0.060 uA between the modes,
and the procedure's own error against the test-mode sweep is under 0.01 uA, so the ramp is not the
cause. The sense source's 10 MOhm loads node a in normal mode, the pad's 100 MOhm hardly does in
test mode. Fix: the procedure reads the itest pin voltage at each trip, as the tester's PMU does,
and refers the force to the datasheet's 10 MOhm source (I_force - V_pin / 100 MOhm + V_pin /
10 MOhm). The referred trips lie within 0.006 uA (tt), 0.007 uA (ss_cold), 0.010 uA (ss_hot)
and 0.029 uA (ff_hot, ff_hot_low) of dc_trip's, and the forced trips are still reported beside
them (signoff run).

**Delay row without its step.** The datasheet's characteristics table and the README's results
table named the delay bench's figure "2 uA overdrive" without its step, while the datasheet's
delay curve counts its overdrive past the corner's own trip. The delay bench steps isns from 8 to
12 uA and back. A step that starts at either end of the sense range (from 0 uA up, or from 100 uA
down, to 2 uA past the trip, 1 ns edges) is about twice as slow and exceeds 15 ns at every corner
tried, in runs that are not a bench of the project. Fix: both tables name the step, and the
datasheet says that a step from either end of the range is slower.

**Command benches lost the trim code.** Once environment.inc took the trim code from
benches/trim_code.inc by `.include $ROOT/benches/trim_code.inc`, the model and tester benches
stopped at every corner with "Cannot read environmental variable ROOT" (CI run). signoff replaces
$ROOT in the decks it writes, but those command benches include environment.inc by its absolute
path, and ngspice read the nested $ROOT as an environment variable. Fix: environment.inc includes
trim_code.inc by a relative path, which ngspice and signoff both resolve beside the including file.

**Zero-volt meter in the analog top.** The trim_dac bench read the threshold current through a
0 V source placed in cells/halic.spice between halic_thr's output and the ith net of halic_core
and halic_hold. It was electrically a wire, but it put an ideal source between two analog blocks
of the shipped netlist, which the specification does not allow, and no check looked for one. Fix:
halic_thr drives ith directly, trim_dac wires halic_thr, halic_hold and halic_core itself with the
meter between them (as thr_step does), and tests/test_cells.py fails on any source or XSPICE
element in cells/. trim_dac gives the same steps and range as before at all five corners (signoff
sim trim_dac, extracted core). Without the source, the rising sweeps of dc_trip's mismatch sample 1
at ss_cold (at 10.684 uA) and of supply_step at ss_cold and ff_hot_low lost the step in the
transient fallback at the fold (node supply_fed; dc_trip in signoff sim with 30 samples, supply_step
in the CI run). With 500 iterations a sweep step
supply_step at ff_hot_low still lost it. Fix: Newton gets 1000 iterations a sweep step in dc_trip
and supply_step, in place of 200. dc_trip's 30 samples at tt and ss_cold then give the same trips
as before, to the sweep's 2 nA step, those at ff_hot and ff_hot_low run through (the hysteresis's
mean minus three sigma at ff_hot_low is 0.679 uA, as in the trim's CI run), and supply_step gives a
figure at every corner (signoff sim, extracted core).

## Tables

**gm/ID rows folded into leakage at ss_hot.** Five rows at gm/ID 21 to 23 for L = 0.13 and 0.26 um
at ss_hot came from the bottom of the Vgs sweep, where leakage makes gm/ID rise again as Vgs falls
(for example Vgs = 8 mV and 0.2 nA/um for the PMOS at gm/ID 21). The interpolation sorted both
branches together. Fix: only the part of the sweep above the peak of gm/ID is used. No device is
sized from those rows.

## Model (halic/model.py)

Figures in this section are from the model bench (`signoff sim signoff/halic.toml model`) with the
extracted core and the other blocks as schematics.

**Model hysteresis 26 % low at tt.** The first model took alpha as the gm ratio of the cross device
to the load at their own fold biases (1.21 rising, 1.29 falling) and the gds term from the cross
device's tangent gds. It gave 0.77 uA against 1.046 uA from its own block sweep. At the fold the
cross device's source sits a few millivolts below the load's, because the two latch ceilings
carry different currents, and its drain sits about 0.22 V above. Fix: alpha is taken from copies
of the devices at the load's bias (1.296), and the loss is split into a secant gds over the drain
offset and a secant gm over the ceiling offset, both from the same copies. The error fell to 4 %.

**Model hysteresis 25 % high at ff_hot_low.** With those terms the model gave 1.055 uA against
0.842 uA from dc_trip. At 125 C the devices that a held state turns off still carry 0.2 to 0.55 uA
at the fold, which the ideal latch leaves out. Fix: the off-side term (alpha times the other
node's cross device less the falling node's load, both from the device copies). The error is now
under 2 % at every corner.

**Jitter estimate of microamps.** Integrating the input-referred noise of a .noise run from the
sense source to node a1 gave 5 uA rms at tt, because that density rises with frequency once the
0.2 pF at the pin cuts the gain. Fix: the output noise at a1 is integrated through the latch pole
and referred back with the transimpedance at 1 MHz, which gives about 20 nA rms.

**Model hysteresis 13 % low at tt with the folds predicted.** Once the folds came from the model's
own solution on runs with c and d held, the first cut took the sense mirror's pull from a run at 10
uA alone. Its fold solution on the extracted core at tt gave 0.909 uA against 1.048 uA from
dc_trip, with the centre right. kS falls by about 1 % per microamp of sense current (2.034 at the
falling fold against 2.013 at the rising one), because Mn1's drain rises with its current while
Mn3's sits at the cascode's source, so the run at 10 uA pulled too hard at the rising fold and too
little at the falling one. Fix: the feed side of c is swept at sense currents of 6 to 14 uA and the
balance is solved in the sense current, which gives 1.044 uA (0.4 %).

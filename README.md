# HALIC

HALIC is a current-mode zero-cross comparator for the synchronous rectifier of a buck converter,
built with the 1.2 V devices of IHP SG13G2. A sense-FET mirror delivers the inductor current scaled
to microamps into `isns`, and HALIC compares it with a 10 uA threshold made from a 2.5 uA reference
current sunk from `iref`. `out` is high while the sense current is above the threshold. It rises at
the upper trip and falls at the lower trip, and the hysteresis between them is set by a ratio of
like devices in the latch. Low is the safe state, so `out` stays low until the threshold exists.
A test mode lets a production tester force a current into `itest` and read the decision on `tout`.

The supply range is 1.08 to 1.32 V and the temperature range is -40 to 125 C.

## Block diagram

```
 iref --> halic_thr: 1:4 low-voltage PMOS cascode mirror, RC gate filter,
          6-bit trim DAC on the mirror's gate line (trim[5:0]) ------------- ith 10 uA --+
                                                                                          |
 isns  --+                 halic_core                                                     v
         +-- halic_tsw --> a: common gate -> a1: Mn1 diode, mirror x2 --> sa -> c |  PMOS latch,   |
 itest --+   (tm)          b: Mn2 diode, mirror x2 --> sb -> d          | alpha 1.3, |
                           share sources s = 0.75 into sa and sb, latch ceilings    |
                           current-steering stage, output NOR ---------------- cmp ---+
               halic_hold: bias-good, supply-level, drop holds - hold --^          |
                                          halic_obuf: out = cmp, tout = cmp and tm --+--> out, tout
 tclk, tdi, rst_n, trim_fuse[5:0] --> halic_tmc (sg13g2 cells): key 8'hB2 --> tm (to halic_tsw, halic_obuf)
                                      fuse code, or 8'hB5 and a trial code --> trim[5:0] (to halic_thr)
```

| block | file | ports |
|---|---|---|
| top with the controller | cells/halic_top.spice (generated) | vdd vss isns itest iref tclk tdi rst_n trim_fuse5 trim_fuse4 trim_fuse3 trim_fuse2 trim_fuse1 trim_fuse0 out tout |
| analog top | cells/halic.spice | vdd vss isns itest iref tm trim5 trim4 trim3 trim2 trim1 trim0 out tout |
| threshold mirror and trim DAC | cells/halic_thr.spice | vdd vss iref trim5 trim4 trim3 trim2 trim1 trim0 ith |
| test switches | cells/halic_tsw.spice | vdd vss isns itest tm a |
| holds | cells/halic_hold.spice | vdd vss b hold |
| comparator core | cells/halic_core.spice | vdd vss a b hold cmp |
| output buffer | cells/halic_obuf.spice | vdd vss cmp tm out tout |
| test-mode controller | rtl/halic_tmc.sv | tclk tdi rst_n trim_fuse[5:0] tm trim[5:0] |

The core mirrors the sense and threshold currents by k = 2 towards the latch nodes c and d. The
sense side's mirror units (1.7/1.7 um) are lighter than the threshold side's (2.2/2.5 um), because
their errors only move the trip centre, while the threshold side's reach the hysteresis. PMOS
share sources, copied from b through a diode, supply three quarters of k Ith at the cascode sources
sa and sb, so the latch itself carries only a quarter of the current near the trip. Each latch node
has a diode-connected PMOS load and a cross-coupled PMOS 1.3 times its size, and the latch trips up
at about Ith + (alpha - 1)(1 - s) Ith and down at about Ith - (1 - 1/alpha)(1 - s) Ith. With the
share, the latch pairs can be small for the same hysteresis spread over mismatch, so the latch nodes
are light. A common-gate PMOS keeps the source's 0.2 pF off the mirror node a1. Each latch half draws
through a weak-inversion PMOS ceiling of about 20 uA, which caps the sense-side copy when isns is far
above the threshold. A current-steering stage turns the small latch swing into a rail-to-rail signal. Its d-side copy
carries twice the c side's current, so that cmp goes low by itself when both latch nodes starve at
a low supply.

halic_thr sinks iref through a common-gate NMOS biased from a replica of itself, so the iref pin
sits about 0.2 V above vss at every corner and a supply step does not move the reference's pin.

The threshold carries a 6-bit trim in offset binary. The mirror's fixed part gives 8.75 uA, and a
current DAC on the mirror's own gate line and cascode adds 40 nA per code, so code 32 gives the
untrimmed 10 uA and the range is -32 to +31 LSB (-1.28 to +1.24 uA). Each unit is a stack of
devices at the mirror's length, and an unselected unit is steered to vss, so the mirror's load and
the supply do not change with the code. The 32-LSB unit matches the sum of the lower units within
half an LSB at three sigma. Outside test mode the controller applies the fuse code with its top bit
inverted, so a blank fuse array gives code 32. In test mode a tester can load a trial code after
the second key 8'hB5 (docs/testmode.md), and halic/tester.py centres a part by it.

halic_hold holds cmp low while ith is absent and while the supply leaves the core too little
headroom to decide. Its supply-level part is a replica of one core stack (ceiling, latch load,
cascode and mirror unit) at about a hundredth of the current, whose load current is compared with
60 % of the same unit's. It releases at 0.795 V (ss_cold) to 0.885 V (ss_hot) (hold_dc) and snaps
high once released. A supply-drop detector, a minimum-width PMOS with its gate at vss against a
copy of ith, asserts the hold 31.9 ns (ff_hot) to 48.1 ns (ss_cold) after a 100 ns supply fall
passes the release level (hold_dc), where the replica's own gates would keep it released for about
half a microsecond. The bias-good part releases cmp 5.8 to 11.3 us after ith appears (core_bias,
five corners), once the threshold filter has settled. No hold stores charge across a power-down,
and every n-well is on vdd.

The core is drawn by layout/halic_core.py (gdstk): the input mirrors, the latch pairs and the share
sources in common-centroid rows with end dummies, inside a substrate guard ring. `make gds` writes
build/gds/halic_core.gds, which is not committed, and every bench of the whole circuit simulates the
core extracted from it (capacitance only).

![Core layout](docs/figures/halic_core_layout.png)

## Results

The figures are from the benches of `signoff run signoff/halic.toml`, each run at the five corners
tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C), ff_hot (1.32 V, 125 C) and
ff_hot_low (1.08 V, 125 C). The core is the extracted layout and the other blocks are schematic,
and the whole-circuit benches on `halic_top` run the synthesised controller as sg13g2 cells.
Each figure is the worst corner unless a range is given, and mismatch rows use 30 fixed-seed
samples. The run is the CI run of this tree, which took 42 minutes 47 seconds on 8 cores.

| row | limit | result | corner | state |
|---|---|---|---|---|
| trip centre minus 10 uA | within 0.3 uA | -0.145 to 0.096 uA (dc_trip) | ff_hot, ss_cold | met, extracted core |
| trip mismatch sigma | at most 0.4 uA | 0.397 uA (dc_trip) | ss_cold | met |
| hysteresis | 0.6 to 1.4 uA | 0.822 to 1.056 uA (dc_trip) | ff_hot_low, tt | met, extracted core |
| delay, step from 8 to 12 uA and back (2 uA either side of 10 uA), worse edge | at most 15 ns | 16.68 ns; 14.69 ns at tt, 15.36 to 15.52 ns elsewhere (delay) | ss_hot | missed, pending |
| supply current | at most 80 uA at tt | 81.8 uA at trim code 63 and 74.5 uA at code 32, isns at 100 uA (supply) | tt | missed at code 63, pending |
| trip shift, test mode | at most 0.15 uA | 0.060 uA (testmode) | ss_cold | met |
| stretch: delay | at most 5 ns | 16.68 ns (delay) | ss_hot | missed (stretch) |
| stretch: trip shift under ripple | at most 0.1 uA | 0.038 uA (ripple) | ss_cold | met (stretch) |
| function at typical (zcd errors) | 0 | 0 (zcd on halic_top) | tt | met |
| function at every corner | 0 | 0 (zcd on halic_top) | all | met |
| threshold overshoot | at most 10 % | 0.014 % (thr_step) | ss_hot | met |
| model hysteresis against transistors | at most 15 % | 2.21 % (model) | ff_hot_low | met, model predicts from block runs, extracted core |
| controller bench failures | 0 | 0 of 77011 checks (tmc_sim) | RTL in Icarus | met |
| controller unknown outputs after reset | 0 | 0 (tmc_sim) | RTL in Icarus | met |
| controller setup slack | at least 0 | 14.57 ns (tmc_flow) | flow's slow corner, 5 % derate | met, routed |
| controller hold slack | at least 0 | 0.126 ns (tmc_flow) | flow's fast corner, 5 % derate | met, routed |
| controller route violations | 0 | 0 (tmc_flow) | routed | met |

`signoff run signoff/halic_core.toml` judges the drawn core alone: no DRC error, an LVS match, and a
hysteresis of 0.82 (ff_hot_low) to 1.05 uA on the extracted core (core_dc). A planted crossed gate in
the layout script fails its LVS, as it must.

The project adds rows of its own in signoff/halic.toml, from the same run:

| row | limit | result | corner |
|---|---|---|---|
| hysteresis, mean plus and minus 3 sigma | 0.6 to 1.4 uA | 0.679 to 1.324 uA | ff_hot_low, ss_cold |
| rising and falling trip sigma | at most 0.4 uA | 0.411 and 0.389 uA; the rising one missed, pending | ss_cold |
| model's own hysteresis | 0.6 to 1.4 uA | 0.840 to 1.052 uA (model) | ff_hot_low, tt |
| tester trips against dc_trip | at most 0.05 uA | 0.029 uA (tester) | ff_hot_low |
| isns pin at 10 uA | at most 0.75 V | 0.661 V (pins) | ss_cold |
| iref pin with 2.5 uA sunk | at most 0.875 V | 0.213 V (pins) | ff_hot |
| iref pin above vss, so a cascoded sink stays saturated | at least 0.15 V | 0.191 V (pins) | ff_hot_low |
| current-steering stage from each rail | at most 0.1 V | 32 mV (core_dc) | ss_hot |
| input loop step response, a1 overshoot | at most 10 % | below 0 % (core_delay) | all |
| sense and test gate on-resistance, 10 and 100 uA | at most 5 kOhm | 1.20 kOhm (tsw_ron) | ss_cold |
| off test gate leakage into node a | at most 10 nA | 4.5 nA (tsw_ron) | ff_hot_low |
| isns pin below vdd at 100 uA | at least 0.1 V | 0.186 V (tsw_ron) | ss_hot |
| isns pin after a 0 to 100 uA step: headroom, overshoot, settling | 0.1 V, 10 %, 25 ns | 0.118 V, 5.8 %, 15.9 ns (pin_step) | ss_hot |
| output buffer delay, tout into 5 pF | 1 ns, 100 ns | 0.22 ns, 25.9 ns (obuf_delay) | ss_hot |
| threshold ratio error, compliance | 0.2 %, 0.3 % | 0.080 %, 0.209 % (thr_dc, code 32) | ss_hot |
| bias-good release | at most 20 us | 11.3 us (core_bias) | ss_hot |
| supply-level hold release | 0.76 to 0.9 V | 0.795 to 0.885 V (hold_dc) | ss_cold, ss_hot |
| supply-level hold release over mismatch, mean plus 3 sigma | at most 0.95 V | 0.923 V (hold_dc, 30 samples) | ss_hot |
| hold cell current | at most 1 uA at tt | 0.955 uA (hold_dc) | tt |
| supply-drop hold, 100 ns fall to 0.6 V: vdd past the release level to hold high | at most 50 ns | 48.1 ns (hold_dc) | ss_cold |
| out above v(vdd)/2 in a 500 us power-up, isns 9 uA | 0 samples | 0 (powerup) | all |
| supply at which out rises in that power-up, isns 11 uA | at most 0.95 V | 0.932 V (powerup) | ss_hot |
| false edges, supply stepped 1.08 to 1.32 V and back in 100 ns | 0 | 0 (supply_step) | all |
| out above v(vdd)/2 through a dip to 0.6 V and a 1 us power-down, isns 9 uA | 0 ns | 0 ns (brownout) | all |
| end of a dip to 0.6 V to out high, isns 11 uA | at most 20 us | 12.1 us (brownout) | ss_hot |
| trim DAC step from code to code, in the mean step | 0.5 to 1.5 LSB | 0.820 to 1.393 LSB, mean step 39.9 to 40.4 nA (trim_dac) | ff_hot_low, ss_hot |
| trim DAC range about code 32 | to -1.2 uA and +1.2 uA or beyond | -1.282 to -1.289 uA and +1.233 to +1.255 uA (trim_dac) | all |
| trimmed centre minus 10 uA over 30 samples | within 0.05 uA | -0.020 to +0.025 uA (trim), untrimmed sigma 0.32 and 0.39 uA | tt, ss_cold |
| tester's trim step, parts with iref 4 % high and low | within 0.05 uA of 10 uA | 0.005 to 0.029 uA, codes 20 to 45 (tester_trim) | ss_hot |
| whole circuit with fuse code 31 (trim code 63) | 0 errors | 0 (zcd_fused) | tt |

Five planted faults, each a patch applied to a copy, fail the rows they aim at: tm's polarity
inverted in halic_tsw (function_tt), the cross devices drawn at the loads' size (hysteresis and the
model's own hysteresis), the keys compared LSB first (tmc_bench), the trim DAC's 32-LSB unit at
half its size (trim_step_min), and a crossed latch gate in the layout (LVS of halic_core).

The list of what is not met or not built is signoff/pending, which CI prints. It holds the delay
row, the supply row at the trim's top code (81.8 uA), the rising trip's sigma at ss_cold (0.411 uA
in this run's sample set), and the specification's own script for two of the kit's rules (LU.b and the wide-metal spacing), which is
not written because signoff's DRC runs the kit's deck and the project writes no check that signoff
makes. The failure log is
docs/failures.md, the review table docs/review.md, the model note docs/model.md, the test mode with
the controller and the tester procedure docs/testmode.md, and the datasheet docs/datasheet.md.

![Trips at tt](docs/figures/transfer_tt.png)

The transfer curve is from the dc_trip run at tt (`make datasheet`), and the whole-circuit run
below from `make plots` (`signoff sim` at tt, extracted core, other blocks schematic).

![zcd at tt](docs/figures/zcd_tt.png)

## Use

    make            # signoff on every configuration in signoff/, then the results table in build/
    make check      # the Python tests, then signoff run on every configuration; fails on SIGNOFF FAIL

Both install the Python packages in requirements.txt. `make tables` rebuilds the gm/ID and latch
delay tables in tables/, `make stimulus` the zcd stimulus, `make top` the controller's netlist in
cells/halic_top.spice, `make flow` the controller's OpenROAD run, and `make plots` the zcd figure.
`make sweeps` runs the datasheet's longer sweeps into docs/data, and `make datasheet` writes the
datasheet's tables and curves from the last `make signoff` run and those sweeps. While designing,
`signoff sim signoff/halic.toml BENCH --corner tt` runs one bench at one corner.

## Tools

The project needs ngspice with the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy and
pytest, Icarus Verilog, Yosys with read_slang, OpenROAD and the OpenROAD flow scripts in
$FLOW_HOME with the ihp-sg13g2 platform, and `signoff`, which judges every row of the
specification against the benches. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list. The plots and the datasheet also need
matplotlib and the klayout module.

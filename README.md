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
 iref --> halic_thr: 1:4 low-voltage PMOS cascode mirror, RC gate filter --- ith 10 uA --+
                                                                                          |
 isns  --+                 halic_core                                                     v
         +-- halic_tsw --> a: Mn1 diode, mirror x2.5 --> c |  PMOS latch, loads and cross  |
 itest --+   (tm)          b: Mn2 diode, mirror x2.5 --> d |  devices in ratio 1.083        |
                           current-steering stage, bias-good hold, output NOR ---- cmp ---+
                                                                                   |
                                          halic_obuf: out = cmp, tout = cmp and tm --+--> out, tout
```

| block | file | ports |
|---|---|---|
| top | cells/halic.spice | vdd vss isns itest iref tm out tout |
| threshold mirror | cells/halic_thr.spice | vdd vss iref ith |
| test switches | cells/halic_tsw.spice | vdd vss isns itest tm a |
| comparator core | cells/halic_core.spice | vdd vss a b cmp |
| output buffer | cells/halic_obuf.spice | vdd vss cmp tm out tout |

The core mirrors the sense and threshold currents by k = 2.5 into the latch nodes c and d. Each node
has a diode-connected PMOS load and a cross-coupled PMOS 1.083 times its size, so the latch trips up at
about alpha Ith and down at about Ith / alpha, narrowed by the devices' output conductance. A
current-steering stage turns the small latch swing into a rail-to-rail signal. The bias-good chain
holds cmp low while ith is absent and releases it 6 to 9 us after ith appears (core_bias), once
the threshold filter has settled. A supply-loss reset empties the release timer when vdd collapses, so
a short power-down starts the hold again.

## Results

All figures are from the schematic (no block is drawn yet) in `signoff run signoff/halic.toml`, at
the corners tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 125 C) and ff_hot (1.32 V,
125 C). Each shows the worst corner, and mismatch rows use 30 fixed-seed samples.

| row | limit | result | corner | state |
|---|---|---|---|---|
| trip centre minus 10 uA | within 0.3 uA | 0.098 uA | ff_hot | met on the schematic, core not drawn |
| trip mismatch sigma | at most 0.4 uA | 0.249 uA | ss_cold | met |
| hysteresis | 0.6 to 1.4 uA | 0.622 to 1.018 uA | ff_hot, ss_cold | met on the schematic |
| delay, 2 uA overdrive | at most 15 ns | 34.6 ns (30.4 ns at tt) | ss_hot | missed, pending |
| supply current | at most 80 uA at tt | 71.1 uA | tt | met |
| trip shift, test mode | at most 0.15 uA | 0.042 uA | ss_cold | met |
| stretch: delay | at most 5 ns | 34.6 ns | ss_hot | missed (stretch) |
| stretch: trip shift under ripple | at most 0.1 uA | 0.089 uA | ss_hot | met (stretch) |
| function at typical (zcd errors) | 0 | 0 | tt | met |
| function at every corner | 0 | 0 | all | met |
| threshold overshoot | at most 10 % | 0 % | all | met |
| model hysteresis error | at most 15 % | | | model not built |
| controller bench, reset and flow rows | | | | controller not built |

The project adds rows of its own in signoff/halic.toml, with the same run and source:

| row | limit | result | corner |
|---|---|---|---|
| hysteresis, mean plus and minus 3 sigma | 0.6 to 1.4 uA | 0.641 to 1.353 uA | tt, ss_cold |
| rising and falling trip sigma | at most 0.4 uA | 0.278 and 0.232 uA | ss_cold |
| current-steering stage from each rail | at most 0.1 V | 1.9 mV | ff_hot |
| sense and test gate on-resistance, 10 and 100 uA | at most 5 kOhm | 1.06 kOhm | ss_cold |
| off test gate leakage into node a | at most 10 nA | 4.3 nA | ff_hot |
| isns pin below vdd at 100 uA | at least 0.1 V | 0.176 V | ss_hot |

The list of what is not met or not built is signoff/pending, which CI prints. The failure log is
docs/failures.md, the review table docs/review.md, and the test mode and its planned controller are
described in docs/testmode.md.

![Trips at tt](docs/figures/transfer_tt.png)

The transfer curve and the whole-circuit run below are from `make plots` (`signoff sim` at tt, schematic).

![zcd at tt](docs/figures/zcd_tt.png)

## Use

    make            # signoff on every configuration in signoff/, then the results table in build/
    make check      # the Python tests, then signoff run on every configuration; fails on SIGNOFF FAIL

Both install the Python packages in requirements.txt. `make tables` rebuilds the gm/ID and latch
delay tables in tables/, `make stimulus` the zcd stimulus, and `make plots` the figures above.
While designing, `signoff sim signoff/halic.toml BENCH --corner tt` runs one bench at one corner.

## Tools

The project needs ngspice with the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy and pytest,
and `signoff`, which judges every row of the specification against the benches. Only a last line
of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

scipy is not used yet, so it is not installed.

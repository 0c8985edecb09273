# Core model

The model in halic/model.py predicts the trips, the hysteresis, the delay against overdrive and
the trip jitter of HALIC from the equations of the share latch. Its parameters come from block
runs at the same corner, and no block run closes the latch. Every run holds the latch nodes c
and d with voltage sources, or biases copies of the latch devices, so the latch has no loop and
no run crosses a fold. The model solves for the folds itself. The model bench then runs dc_trip's
sweep on the whole circuit and compares the two hysteresis figures, which the specification
requires to agree within 15 % at every corner. The model never reads that sweep, so the
comparison is a prediction against the transistors.

## Trips and hysteresis

For ideal devices the share latch trips at

    Isns_up   = Ith + (alpha - 1) (1 - s) Ith
    Isns_down = Ith - (1 - 1/alpha) (1 - s) Ith
    Ihyst     = (alpha - 1/alpha) (1 - s) Ith

The model keeps this form and adds what the core does at each fold. The mirror ratios are taken at
the fold's own voltages and currents, kS for Mn3 over Mn1 and kT for Mn4 over Mn2, so the output
conductance of Mn3, Mn4 and the share sources is carried by them. The cross device of the node
about to fall carries less than alpha times the load it is compared with, because its drain sits
Vfold above the load's and its source sits Vceil below (the two latch ceilings carry different
currents). Near the fold the devices that the held state turns off still conduct, which the off
term Ioff takes from the falling side. With the latch current IL = (1 - s) kT Ith:

    kS Isns_up   = s kT Ith + alpha IL - Iloss - Ioff
    kS Isns_down = s kT Ith + (IL + Iloss + Ioff) / alpha
    Iloss        = gds (Vfold + Vceil) + gm Vceil

The gds part of Iloss is the gds term. It narrows the hysteresis by 0.10 uA (ss_cold) to 0.20 uA
(ff_hot, ff_hot_low). Every trip is referred to the sense source's own current, so Vpin / 10 MOhm is added to
each, and the trip error is their mean less 10 uA.

## Folds

Vfold, Vceil and the bias of every term above come from the model's own solution of the latch.
With c held, the threshold side's balance (its pull kT Ith - Is at d equal to the current the
latch sources into d) gives d, and the sense side's balance gives the current into node a that
holds c there. Along this branch that current rises to the rising fold, falls through the
unstable states and rises again after the falling fold. Each fold is the root of the branch's
slope in c (scipy's brentq), and the held states for the delay and noise runs are roots of the
same branch at the wanted current. A latch with no fold gives one trip where c meets d.

The currents come from the latch table run. It holds c and d over a 10 mV grid from 0.25 V to
vdd, with the feed side of each node (mirror, share source and cascode) and its latch side (load,
cross device, ceiling and steering copy) on separate meters, and then sweeps the feed side of c at
sense currents of 6 to 14 uA. The model interpolates these currents with cubic splines.

## Block runs

The bench copies the extracted halic_core with c and d as pins (halic_core_open), and the cascode
drains as pins of their own where a run must read the feed and latch currents apart. Devices are
found in the extracted netlist by their gate and channel nets, since extraction renumbers them.
Every run except the comparison is refused unless each latch node of the open core is tied to a
voltage source, and model.json records each run with its latch held. A parameter file without
that record is refused.

| run | circuit | what is held or driven | gives |
|---|---|---|---|
| latch_table | halic_thr, halic_tsw, open core | c and d over a grid, feed and latch sides metered apart, .dc | latch and feed currents, ceiling voltages, isns pin |
| fold_point | the same | c and d at each predicted fold, isns at the predicted trip, .op | ith, kS, kT, share, pin, device cgg and cdd at c and d |
| ratio | copies of the load and cross devices | every terminal at the predicted fold voltages, .op | alpha, gm, gds, off |
| input | halic_thr, halic_tsw, open core | c and d at the state held at 8 uA, isns stepped 8 to 10 uA | tau_a, lag_a |
| stage | the same with halic_obuf and its load | c and d driven between the states held at 8 and 12 uA | stage_up, stage_down |
| noise | halic_thr, halic_tsw, open core | c and d at the state held 0.5 uA below the falling trip, .noise | noise |

## Delay and jitter

After a source step from I0 to I1, the mirror input follows with a dead time tlag and a time
constant tau_a, and reaches the trip after tlag + tau_a ln((I1 - I0) / (I1 - Itrip)). From there
the latch integrates

    Q(x) = kS dI [x - tau_a (1 - exp(-x / tau_a))],   dI = I1 - Itrip

until Q equals Cnode times the held difference of c and d at I0, which brings c to d. The
steering stage, output gate and buffer add tstage, measured from the c = d crossing to out in the
stage run. There c and d are ramped between the held states at the rate that the charge budget
reaches when c meets d, so the stage sees the edge the model predicts rather than the faster
regeneration of the real latch. The delay curve in model.json runs over 0.5 to 20 uA past the
rising trip, starting from 8 uA. The figure delay_2ua_estimate_ns is the worse of the delay
bench's 8 to 12 uA and 12 to 8 uA steps.

The jitter is an estimate, and every place that prints it says so. ngspice devices are silent in
a transient, so the rms input noise current is taken from .noise and divided by the slew of the
source current at the trip, dI / tau_a for the 8 to 12 uA step. The noise is the output noise at
node a1, integrated from 1 MHz through one pole at the latch bandwidth gm / (2 pi Cnode) and
referred back by the transimpedance at 1 MHz. Noise slower than the 1 us buck cycle is left out
because it moves the trip from cycle to cycle rather than within one. Only the sense path
(source resistance, test switch, regulated input and Mn1) is in it, so the threshold side and the
latch's own noise would add to it.

## Parameters

| parameter | meaning | source |
|---|---|---|
| ith | threshold mirror output into b | fold_point |
| k_sense, k_threshold | Mn3 over Mn1, Mn4 over Mn2, at each fold | fold_point |
| share | share current over kT Ith, at each fold | fold_point |
| pin | isns pin at each trip | fold_point |
| fold, ceiling | c - d and the ceiling offset at each fold | model solution on the latch_table run |
| alpha | cross device over the compared load at the load's bias | ratio |
| gds, gm | secant conductances of the cross device over its drain and source offsets | ratio |
| off | alpha times the other node's cross device less the falling node's load | ratio |
| node_c, node_d | gate and drain capacitance at c and d plus the extracted wiring | fold_point and the extracted netlist |
| swing | held c - d at the delay bench's start level | model solution |
| tau_a, lag_a | fitted settling of the Mn1 current after an 8 to 10 uA step | input |
| stage_up, stage_down | c = d crossing to out at vdd/2 | stage |
| noise, latch_bandwidth | rms input noise current, and the pole it is seen through | noise, and gm of the load at the rising fold |

The bench writes every parameter, the runs, the folds it solved, the delay curve and its figures
to model.json in the run folder. `python3 -m halic.model predict model.json` prints the
predictions of such a file again, and refuses a file that is missing, garbled, short of a
parameter or without its record of block runs.

## Results

Model bench at each corner in the CI run of this tree (`signoff run signoff/halic.toml`), with the
extracted core and the other blocks as schematics. The transistor figures are dc_trip's sweep on
the whole circuit inside the same bench. The trip error is the trips' mean less 10 uA. The delay
bench column is worst_ns of the delay bench in the same run.

| corner | model hysteresis | transistors | error | model trip error | transistor trip error | delay estimate | delay bench | jitter estimate |
|---|---|---|---|---|---|---|---|---|
| tt | 1.052 uA | 1.056 uA | 0.37 % | -0.028 uA | -0.029 uA | 13.8 ns | 14.69 ns | 42 ps |
| ss_cold | 1.021 uA | 1.022 uA | 0.08 % | 0.096 uA | 0.096 uA | 15.5 ns | 15.52 ns | 35 ps |
| ss_hot | 0.917 uA | 0.900 uA | 1.90 % | -0.033 uA | -0.039 uA | 15.3 ns | 16.68 ns | 49 ps |
| ff_hot | 0.938 uA | 0.940 uA | 0.19 % | -0.149 uA | -0.145 uA | 14.0 ns | 15.46 ns | 43 ps |
| ff_hot_low | 0.840 uA | 0.822 uA | 2.21 % | -0.119 uA | -0.114 uA | 13.5 ns | 15.36 ns | 43 ps |

Each trip of the model lies within 0.015 uA of dc_trip's. The model solved rising folds with c - d
of 0.19 (ss_cold) to 0.24 V (ss_hot) and ceiling offsets of 3.5 to 5.7 mV. With the schematic core
(`signoff sim signoff/halic.toml model --corner tt --schematic`) the model gives 1.052 uA against
1.056 uA, as with the extracted core, whose extraction adds capacitance only. The ideal equation
with the same alpha (1.29 to 1.30) and share (0.74 to 0.78) gives 1.17 to 1.38 uA, so the fold terms
are what bring the model to the transistors. The mirror ratio kS falls by about 1 % per microamp of
sense current, so it is taken at each fold's own current. The delay estimate is 0.1 % (ss_cold) to
12 % (ff_hot_low) below the delay bench, because the one-node charge budget is optimistic about the
latch.

The bench took 43 s at tt on one core (the `--schematic` run above); the latch table and dc_trip's
comparison sweep take most of it.

## Planted fault

tests/faults/core_latch_ratio.patch draws each cross pair as four 0.5/0.7 um units, the loads' size,
in the schematic and the layout script, so alpha is 1. On a patched copy (after `make gds`) the
model gives 0.329 uA at tt against 0.330 uA from dc_trip, and 0.191 uA at ff_hot_low against 0.180
uA (the fault run of `signoff run signoff/halic.toml`), so both the hysteresis row and the row on
the model's own hysteresis fail (0.6 to 1.4 uA). The hysteresis that remains comes from the
ceilings. At each fold the steering copy on the low node's side loads that side's ceiling, which
lowers the source of the compared load and favours the cross device.

# Core model

The model in halic/model.py predicts the trips, the hysteresis, the delay against overdrive and
the trip jitter of HALIC from the equations of the share latch. Its parameters come from block
runs at the same corner (threshold mirror, test switch and extracted core), never from the whole
circuit. The model bench then runs dc_trip's sweep on the whole circuit and compares the two
hysteresis figures. The specification requires agreement within 15 % at every corner.

## Trips and hysteresis

For ideal devices the share latch trips at

    Isns_up   = Ith + (alpha - 1) (1 - s) Ith
    Isns_down = Ith - (1 - 1/alpha) (1 - s) Ith
    Ihyst     = (alpha - 1/alpha) (1 - s) Ith

The model keeps this form and adds what the core does at each fold. The mirror ratios are taken at
the fold's own voltages, kS for Mn3 over Mn1 and kT for Mn4 over Mn2, so the output conductance
of Mn3, Mn4 and the share sources is carried by them. The cross device of the node about to fall
carries less than alpha times the load it is compared with, because its drain sits Vfold above
the load's and its source sits Vceil below (the two latch ceilings carry different currents).
Near the fold the devices that the held state turns off still conduct, which the off term Ioff
takes from the falling side. With the latch current IL = (1 - s) kT Ith:

    kS Isns_up   = s kT Ith + alpha IL - Iloss - Ioff
    kS Isns_down = s kT Ith + (IL + Iloss + Ioff) / alpha
    Iloss        = gds (Vfold + Vceil) + gm Vceil

The gds part of Iloss is the gds term. It narrows the hysteresis by 0.11 uA (ss_cold) to 0.22 uA
(ff_hot, ff_hot_low). Every trip is referred to the sense source's own current, so Vpin / 10 MOhm
is added to each, and the trip error is their mean less 10 uA.

## Delay and jitter

After a source step from I0 to I1, the mirror input follows with a dead time tlag and a time
constant tau_a, and reaches the trip after tlag + tau_a ln((I1 - I0) / (I1 - Itrip)). From there
the latch integrates

    Q(x) = kS dI [x - tau_a (1 - exp(-x / tau_a))],   dI = I1 - Itrip

until Q equals Cnode times the held difference of c and d at I0, which brings c to d. The
steering stage, output gate and buffer add tstage, measured from the c = d crossing to out.
The delay curve in model.json runs over 0.5 to 20 uA past the rising trip, starting from 8 uA.
The figure delay_2ua_estimate_ns is the worse of the delay bench's 8 to 12 uA and 12 to 8 uA
steps.

The jitter is an estimate, and every place that prints it says so. ngspice devices are silent in
a transient, so the rms input noise current is taken from .noise and divided by the slew of the
source current at the trip, dI / tau_a for the 8 to 12 uA step. The noise is the output noise at
node a1, integrated from 1 MHz through one pole at the latch bandwidth gm / (2 pi Cnode) and
referred back by the transimpedance at 1 MHz. Noise slower than the 1 us buck cycle is left out
because it moves the trip from cycle to cycle rather than within one. Only the sense path
(source resistance, test switch, regulated input and Mn1) is in it, so the threshold side and the
latch's own noise would add to it.

## Parameters

| parameter | meaning | block run |
|---|---|---|
| ith | threshold mirror output into b | operating: halic_thr, halic_tsw and halic_core, .dc of the sense source 7 to 13 uA and back |
| k_sense, k_threshold | Mn3 over Mn1, Mn4 over Mn2, at each fold | operating, device currents at the last point before each flip |
| share | share current over kT Ith, at each fold | operating |
| fold, ceiling, pin | c - d, the ceiling offset and the isns pin at each fold | operating |
| alpha | cross devices over the compared load at the load's bias | ratio: copies of the latch devices from the extracted netlist, biased at the fold voltages |
| gds, gm | secant conductances of the cross device over its drain and source offsets | ratio |
| off | alpha times the other node's cross device less the falling node's load | ratio |
| node_c, node_d | gate and drain capacitance at c and d plus the extracted wiring | operating (device cgg and cdd) and the extracted netlist |
| swing | held c - d at the step's start level | operating |
| tau_a, lag_a | fitted settling of the Mn1 current after an 8 to 10 uA step | step: the same blocks and halic_obuf, transient |
| stage_up, stage_down | c = d crossing to out at vdd/2 | step, 8 to 12 uA and back |
| noise, latch_bandwidth | rms input noise current, and the pole it is seen through | noise: .noise with the source 0.5 uA below the falling trip, so one state exists |

Devices are found in the extracted netlist by their gate and channel nets, since extraction
renumbers them, and the ratio run copies them with their extracted geometry. The bench writes
every parameter, the delay curve and its figures to model.json in the run folder.
`python3 -m halic.model predict model.json` prints the predictions of such a file again, and
refuses a file that is missing, garbled or short of a parameter.

## Results

Model bench at each corner (`signoff sim signoff/halic.toml model --corner CORNER`), with the
extracted core and the other blocks as schematics. hyst_tran_ua is dc_trip's sweep on the whole
circuit inside the same bench. The transistor delay is the delay bench's worst_ns on the same
netlists.

| corner | model hysteresis | transistors | error | model trip error | delay estimate | delay bench | jitter estimate |
|---|---|---|---|---|---|---|---|
| tt | 1.043 uA | 1.048 uA | 0.49 % | 0.008 uA | 15.6 ns | 17.96 ns | 46 ps |
| ss_cold | 0.997 uA | 1.002 uA | 0.51 % | -0.015 uA | 15.6 ns | 18.68 ns | 34 ps |
| ss_hot | 0.924 uA | 0.910 uA | 1.55 % | -0.033 uA | 17.7 ns | 21.06 ns | 54 ps |
| ff_hot | 0.951 uA | 0.954 uA | 0.33 % | 0.031 uA | 17.2 ns | 18.89 ns | 55 ps |
| ff_hot_low | 0.858 uA | 0.842 uA | 1.93 % | -0.009 uA | 17.0 ns | 19.11 ns | 53 ps |

Note that the operating run finds each fold by sweeping the core itself, so the block run
already holds the core's trips (10.530 and 9.484 uA at tt, against 10.531 and 9.483 uA in
dc_trip). The model's own content is the split of each trip into the ideal latch and the fold
terms. Its agreement with dc_trip shows that the split leaves nothing out and that the blocks
around the core do not move the hysteresis, and it is not an independent prediction of the folds.

The ideal equation with the measured alpha (1.29 to 1.30) and share (0.74 to 0.78) gives 1.18 to
1.38 uA, so the fold terms are what bring the model to the transistors. The delay estimate is 9
to 16 % below the delay bench at every corner. In the step run at tt the Mn1 current reaches the
rising trip 4.2 ns after the step, where the model gives 4.35 ns, but the latch then takes 8.6 ns
to bring c to d, where the model gives 6.7 ns. The one-node charge budget is therefore the
optimistic part.

## Planted fault

tests/faults/core_latch_ratio.patch draws each cross pair as four 0.5/0.7 um units, the loads'
size, in the schematic and the layout script, so alpha is 1. On a patched copy at tt (after
`make gds`) dc_trip gives 0.308 uA and the model 0.306 uA, so both the hysteresis row and the
row on the model's own hysteresis fail (0.6 to 1.4 uA). The hysteresis that remains comes from
the ceilings. At each fold the steering copy on the low node's side loads that side's ceiling,
which lowers the source of the compared load and favours the cross device (Vceil of -2.6 mV
rising and -9.7 mV falling in the model's run). At ff_hot_low the patched copy gives 0.142 uA in
dc_trip and 0.158 uA in the model.

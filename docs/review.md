# Review table

One line for each finding of the design review of the plan, and for each case of the second review.
Figures are from the schematic, in `signoff run signoff/halic.toml` at tt, ss_cold, ss_hot and ff_hot
unless another run is named. No layout has been drawn, so nothing here is from an extracted netlist.

## Design review

| ID | finding | shown by | state |
|---|---|---|---|
| R1 | Latch cannot resolve in its budget | delay bench at every corner; tables/latch_delay.csv (`make tables`) | open: 30.4 ns (tt) to 34.6 ns (ss_hot) against 15 ns, row pending with four recorded attempts |
| R2 | Input-mirror rules contradicted each other | sizing comments of the input mirrors in cells/halic_core.spice cite tables/gmid.csv: gm/ID 10 at tt, 12 at ss_cold, 7.5 at ss_hot (75 uS at 10 uA) | handled; the delay bench carries the ss_hot gm |
| R3 | Trips referred to the pin hid the source loading | dc_trip and testmode sweep the Norton source's own current (10 MOhm, 100 MOhm) | handled; the datasheet note of Va per corner waits for the datasheet |
| R4 | No pair or inverter follows the latch nodes | current-steering stage in halic_core; rows stage_low and stage_high (core_dc) | handled: within 1.9 mV of each rail at every corner |
| R5 | Channel-length modulation narrows the hysteresis | alpha 1.083 from dc_trip and core_dc; hysteresis row at every corner | handled: 0.622 uA (ff_hot) to 1.018 uA (ss_cold); the model's gds term waits for the model |
| R6 | Mismatch arithmetic and ss_cold target | trip_sigma, 30 samples at tt and ss_cold | handled: 0.206 uA (tt), 0.249 uA (ss_cold) |
| R7 | Sweep too narrow for mismatch samples | dc_trip sweeps 6 to 14 uA in 2 nA steps; tests/test_trip.py refuses a trip below the range and one at the last step | handled |
| R8 | A run that stops early read as a pass | tests/test_raw.py (cut on a record boundary, short of its stop time); tests/test_zcd.py (a run cut at 50 us owes every later event); tests/test_measure.py (missing edge) | handled |
| R9 | Test mode never ran on transistors | zcd test segment with tout into 5 pF; planted fault tsw_tm_polarity fails function_tt | handled; the key entry waits for the controller |
| R10 | A .dc bench cannot shift the key | .dc benches use `halic` with tm driven through sg13g2_buf_1 | handled |
| R11 | Non-physical iref at power-up, out undefined | zcd first power-up (iref rising with vdd) and second power-up (iref 5 us late); bias-good and supply-loss reset in halic_core | handled: zcd 0 errors at every corner |
| R12 | Ripple through the iref pin | RC gate filter in halic_thr; ripple bench; thr_step | handled: ripple shift 0.057 to 0.089 uA (stretch 0.1 uA); overshoot 0 % |
| R13 | Systematic centre budget | trip_centre at every corner | handled on the schematic: 0.073 to 0.098 uA; the extracted core is not drawn |
| R14 | Switch Ron only specified at 100 uA | rows sense_ron, sense_ron_peak, test_ron (tsw_ron) | handled: at most 1.06 kOhm (ss_cold) |

## Second review

| case | failing case | shown by | state |
|---|---|---|---|
| S1 | Latch mismatch can push the hysteresis outside 0.6 to 1.4 uA while every row passes | rows hyst_mismatch, trip_up_sigma, trip_down_sigma (dc_trip, 30 samples at tt and ss_cold) | held and fixed: the first cut reached 1.53 uA at ss_cold; with k = 2.5 and larger latch pairs the band is 0.641 to 1.353 uA |
| S2 | isns driven above vdd at 100 uA | pin clamp in halic_tsw; row sense_headroom (tsw_ron); zcd's sense source fades over its last 0.1 V below vdd and counts each excursion into that band as an error | held and fixed: the pin stays 0.176 V below vdd at ss_hot |
| S3 | Late bias gives a false high pulse | release of bias-good delayed past the threshold filter (core_bias); zcd second power-up with isns at 100 uA while iref is absent and at 8 uA while ith rises | held and fixed: no pulse at any corner in zcd |
| S4 | A mistaken key locks out the correct one | the rule is in the controller's description (docs/testmode.md); pending rows tmc and tester | held; not built yet |

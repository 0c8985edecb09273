# Review table

One line for each finding of the design review of the plan, for each case of the second review, and
for each finding of the review of the first circuit. Figures are from the benches of
`signoff run signoff/halic.toml` at tt, ss_cold, ss_hot, ff_hot and ff_hot_low, with the core
extracted from its drawing and the other blocks on the schematic, unless another run is named.

## Design review

| ID | finding | shown by | state |
|---|---|---|---|
| R1 | Latch cannot resolve in its budget | delay bench at every corner; core_delay; tables/latch_delay.csv (`make tables`) | open: the share latch brought 34.6 ns down to 18.0 ns (tt) to 21.1 ns (ss_hot) on the extracted core, against 15 ns; row pending with the attempts in the failure log |
| R2 | Input-mirror rules contradicted each other | sizing comments of the input mirrors in cells/halic_core.spice cite tables/gmid.csv (gm/ID 10 at tt for the 2.2/2.5 um units) | handled |
| R3 | Trips referred to the pin hid the source loading | dc_trip and testmode sweep the Norton source's own current (10 MOhm, 100 MOhm) | handled: the isns and iref pin voltages per corner are in the datasheet (pins bench, rows sense_pin and reference_pin), and the tester refers its trips to the 10 MOhm source with the itest pin voltage (tester bench) |
| R4 | No pair or inverter follows the latch nodes | current-steering stage in halic_core; rows stage_low and stage_high (core_dc) | handled: within 32 mV of each rail at every corner |
| R5 | Channel-length modulation narrows the hysteresis | alpha 1.3 and s = 0.75 from dc_trip and core_dc; hysteresis row at every corner | handled: 0.842 uA (ff_hot_low) to 1.048 uA (tt); the model carries the gds term, 0.11 uA (ss_cold) to 0.22 uA (ff_hot_low) of narrowing (model bench) |
| R6 | Mismatch arithmetic and ss_cold target | trip_sigma, 30 samples at tt and ss_cold | handled: 0.246 uA (tt), 0.293 uA (ss_cold) |
| R7 | Sweep too narrow for mismatch samples | dc_trip sweeps 6 to 14 uA in 2 nA steps; tests/test_trip.py refuses a trip below the range and one at the last step | handled |
| R8 | A run that stops early read as a pass | tests/test_raw.py (cut on a record boundary, short of its stop time); tests/test_zcd.py (a run cut at 50 us owes every later event); tests/test_measure.py (missing edge) | handled |
| R9 | Test mode never ran on transistors | zcd test segment with tout into 5 pF; planted fault tsw_tm_polarity fails function_tt | handled: zcd runs on `halic_top` and enters test mode by shifting the key into the synthesised controller at every corner |
| R10 | A .dc bench cannot shift the key | .dc benches use `halic` with tm driven through sg13g2_buf_1 | handled |
| R11 | Non-physical iref at power-up, out undefined | zcd first power-up (iref rising with vdd) and second power-up (iref 5 us late); bias-good and supply-level holds in halic_hold | handled: zcd 0 errors at every corner |
| R12 | Ripple through the iref pin | RC gate filter in halic_thr; ripple bench; thr_step | handled: ripple shift 0.079 to 0.094 uA (stretch 0.1 uA); overshoot 0 % |
| R13 | Systematic centre budget | trip_centre at every corner | handled on the extracted core: -0.038 to 0.036 uA |
| R14 | Switch Ron only specified at 100 uA | rows sense_ron, sense_ron_peak, test_ron (tsw_ron) | handled: at most 1.06 kOhm (ss_cold) |

## Second review

| case | failing case | shown by | state |
|---|---|---|---|
| S1 | Latch mismatch can push the hysteresis outside 0.6 to 1.4 uA while every row passes | rows hyst_mismatch (dc_trip, 30 samples at tt, ss_cold, ff_hot and ff_hot_low), trip_up_sigma, trip_down_sigma (tt and ss_cold) | held and fixed: the first cut reached 1.53 uA at ss_cold; the share latch's band is 0.680 to 1.332 uA |
| S2 | isns driven above vdd at 100 uA | pin clamp in halic_tsw; rows sense_headroom (tsw_ron) and pin_headroom (pin_step); zcd's sense source fades over its last 0.1 V below vdd and counts each excursion into that band as an error | held and fixed: the pin stays 0.176 V below vdd at ss_hot, and 0.114 V below it at the peak of a 0 to 100 uA step |
| S3 | Late bias gives a false high pulse | release of bias-good delayed past the threshold filter (core_bias); zcd second power-up with isns at 100 uA while iref is absent and at 8 uA while ith rises | held and fixed: no pulse at any corner in zcd |
| S4 | A mistaken key locks out the correct one | tmc_sim (tb/halic_tmc_tb.sv): a mistaken key, three correct keys that end short of tm, a reset, the correct key and tm high; the tester procedure pulses rst_n low before its key | held and closed: the controller's bench gives 0 failures in 21757 checks, and the rule is in the datasheet |

## Review of the first circuit

| ID | finding | shown by | state |
|---|---|---|---|
| R15 | out follows a low vdd during power-up, because the supply-loss reset holds only when vdd falls fast | zcd at every corner, with a fast and a 20 us power-down; halic_hold's supply-level hold and row hold_supply (hold_dc) | fixed: no stored charge, every n-well on vdd, release at 0.54 V (ff_hot) to 0.81 V (ss_cold); zcd 0 errors at every corner, where the old cell gave 97 errors at tt and 212 at ff_hot |
| R16 | zcd cannot see an out that follows a low vdd | halic/zcd.py judges out against the live v(vdd)/2 from vdd = 0.3 V until bias is good; tests/test_zcd.py with a synthetic out that follows vdd during a ramp | fixed |
| R17 | The hysteresis falls below 0.6 uA at fast, hot and low supply | fifth corner ff_hot_low in the locked limits; hysteresis row at five corners; hyst_mismatch at tt, ss_cold, ff_hot and ff_hot_low | fixed: 0.842 uA at ff_hot_low, band 0.680 uA at its lowest |
| R18 | The supply row was measured only where it passes | supply bench: isns held at 0, 8, 12 and 100 uA and the mean over one zcd buck cycle, worst as idd_ua; latch ceilings in halic_core | fixed: 39.5, 58.9, 69.6 and 73.2 uA, 65.4 uA over the cycle (tt) |
| R19 | Four block benches run no row | project rows obuf_delay, obuf_tout, thr_ratio, thr_compliance, bias_release, pin_headroom, pin_settle and pin_overshoot at every corner | fixed: every one met (README) |
| R20 | The first-cut latch cannot meet the delay with its hysteresis held over mismatch | the share latch in halic_core; delay at every corner on the extracted core; hyst_mismatch | open: 21.1 ns at ss_hot against 15 ns with the band held; row pending with the attempts in the failure log |

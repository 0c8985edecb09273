# Review table

One line for each finding of the design review of the plan, for each case of the second review, and
for each finding of the reviews of the first circuit, of the drawn circuit, of the plan's changes
and of the safe start, and for each later finding on the built circuit.
Figures are from the benches of `signoff run signoff/halic.toml` at tt, ss_cold, ss_hot, ff_hot and
ff_hot_low, with the core extracted from its drawing and the other blocks on the schematic, unless
another run is named.

## Design review

| ID | finding | shown by | state |
|---|---|---|---|
| R1 | Latch cannot resolve in its budget | delay bench at every corner; core_delay; tables/latch_delay.csv (`make tables`) | open: the share latch and the budgeted delay work brought 34.6 ns down to 14.69 ns (tt, met) to 16.68 ns (ss_hot) on the extracted core, against 15 ns; row pending with the attempts in the failure log |
| R2 | Input-mirror rules contradicted each other | sizing comments of the input mirrors in cells/halic_core.spice cite tables/gmid.csv (gm/ID 10.4 at tt for the sense side's 1.7/1.7 um units and 10 for the threshold side's 2.2/2.5 um units) | handled |
| R3 | Trips referred to the pin hid the source loading | dc_trip and testmode sweep the Norton source's own current (10 MOhm, 100 MOhm) | handled: the isns and iref pin voltages per corner are in the datasheet (pins bench, rows sense_pin and reference_pin), and the tester refers its trips to the 10 MOhm source with the itest pin voltage (tester bench) |
| R4 | No pair or inverter follows the latch nodes | current-steering stage in halic_core; rows stage_low and stage_high (core_dc) | handled: within 32 mV of each rail at every corner |
| R5 | Channel-length modulation narrows the hysteresis | alpha 1.3 and s = 0.75 from dc_trip and core_dc; hysteresis row at every corner | handled: 0.822 uA (ff_hot_low) to 1.056 uA (tt); the model carries the gds term, 0.10 uA (ss_cold) to 0.20 uA (ff_hot, ff_hot_low) of narrowing (model bench) |
| R6 | Mismatch arithmetic and ss_cold target | trip_sigma, 30 samples at tt and ss_cold | met: 0.325 uA (tt), 0.397 uA (ss_cold), where one sample of 30 lies 1.21 uA above 10 uA; the rising trip's own sigma at ss_cold, a project row, is 0.411 uA and pending |
| R7 | Sweep too narrow for mismatch samples | dc_trip sweeps 6 to 14 uA in 2 nA steps; tests/test_trip.py refuses a trip below the range and one at the last step | handled |
| R8 | A run that stops early read as a pass | tests/test_raw.py (cut on a record boundary, short of its stop time); tests/test_zcd.py (a run cut at 50 us owes every later event); tests/test_measure.py (missing edge) | handled |
| R9 | Test mode never ran on transistors | zcd test segment with tout into 5 pF; planted fault tsw_tm_polarity fails function_tt | handled: zcd runs on `halic_top` and enters test mode by shifting the key into the synthesised controller at every corner |
| R10 | A .dc bench cannot shift the key | .dc benches use `halic` with tm driven through sg13g2_buf_1 | handled |
| R11 | Non-physical iref at power-up, out undefined | zcd first power-up (iref rising with vdd) and second power-up (iref 5 us late); bias-good and supply-level holds in halic_hold | handled: zcd 0 errors at every corner |
| R12 | Ripple through the iref pin | RC gate filter in halic_thr; ripple bench; thr_step | handled: ripple shift 0.014 to 0.038 uA (stretch 0.1 uA); overshoot at most 0.014 % |
| R13 | Systematic centre budget | trip_centre at every corner | handled on the extracted core: -0.145 (ff_hot) to 0.096 uA (ss_cold) |
| R14 | Switch Ron only specified at 100 uA | rows sense_ron, sense_ron_peak, test_ron (tsw_ron) | handled: at most 1.20 kOhm (ss_cold) |

## Second review

| case | failing case | shown by | state |
|---|---|---|---|
| S1 | Latch mismatch can push the hysteresis outside 0.6 to 1.4 uA while every row passes | rows hyst_mismatch (dc_trip, 30 samples at tt, ss_cold, ff_hot and ff_hot_low), trip_up_sigma, trip_down_sigma (tt and ss_cold) | held and fixed: the first cut reached 1.53 uA at ss_cold; the share latch's band is 0.679 to 1.324 uA on the present draw, and draws of the same circuit put its edges about one draw's scatter (0.05 uA) inside the limits (failure log) |
| S2 | isns driven above vdd at 100 uA | pin clamp in halic_tsw; rows sense_headroom (tsw_ron) and pin_headroom (pin_step); zcd's sense source fades over its last 0.1 V below vdd and counts each excursion into that band as an error | held and fixed: the pin stays 0.186 V below vdd at ss_hot, and 0.118 V below it at the peak of a 0 to 100 uA step |
| S3 | Late bias gives a false high pulse | release of bias-good delayed past the threshold filter (core_bias); zcd second power-up with isns at 100 uA while iref is absent and at 8 uA while ith rises | held and fixed: no pulse at any corner in zcd |
| S4 | A mistaken key locks out the correct one | tmc_sim (tb/halic_tmc_tb.sv): a mistaken key, three correct keys that end short of tm, a reset, the correct key and tm high; the tester procedure pulses rst_n low before its key | held and closed: the controller's bench gives 0 failures in 77011 checks, and the rule is in the datasheet |

## Review of the first circuit

| ID | finding | shown by | state |
|---|---|---|---|
| R15 | out follows a low vdd during power-up, because the supply-loss reset holds only when vdd falls fast | zcd at every corner, with a fast and a 20 us power-down; halic_hold's supply-level hold and row hold_supply (hold_dc) | fixed: no stored charge, every n-well on vdd, release at 0.795 V (ss_cold) to 0.885 V (ss_hot), now from a replica of the core's stack (R21); zcd 0 errors at every corner, where the old cell gave 97 errors at tt and 212 at ff_hot |
| R16 | zcd cannot see an out that follows a low vdd | halic/zcd.py judges out against the live v(vdd)/2 from vdd = 0.3 V until bias is good; tests/test_zcd.py with a synthetic out that follows vdd during a ramp | fixed |
| R17 | The hysteresis falls below 0.6 uA at fast, hot and low supply | fifth corner ff_hot_low in the locked limits; hysteresis row at five corners; hyst_mismatch at tt, ss_cold, ff_hot and ff_hot_low | fixed: 0.822 uA at ff_hot_low, band 0.679 uA at its lowest |
| R18 | The supply row was measured only where it passes | supply bench: isns held at 0, 8, 12 and 100 uA and the mean over one zcd buck cycle, worst as idd_ua; latch ceilings in halic_core | fixed at code 32: 40.7, 60.3, 70.8 and 74.5 uA, 66.6 uA over the cycle (tt); at the trim's top code 81.8 uA (R27) |
| R19 | Four block benches run no row | project rows obuf_delay, obuf_tout, thr_ratio, thr_compliance, bias_release, pin_headroom, pin_settle and pin_overshoot at every corner | fixed: every one met (README) |
| R20 | The first-cut latch cannot meet the delay with its hysteresis held over mismatch | the share latch in halic_core; delay at every corner on the extracted core; hyst_mismatch | open: 16.68 ns at ss_hot against 15 ns with the band held; row pending with the attempts in the failure log |

## Review of the drawn circuit

| ID | finding | shown by | state |
|---|---|---|---|
| R21 | In a slow power-up out goes high below the falling trip, because the supply-level hold released at about two thresholds, below the supply at which the core decides | powerup bench at every corner (500 us ramp, isns 9.0 and 11.0 uA), rows powerup_false_high and powerup_release; halic_hold's replica of one core stack, rows hold_supply (0.76 to 0.9 V) and hold_supply_mismatch (hold_dc, 30 samples a corner); tests/test_measure.py for the power-up figures | fixed: no sample of out high at any corner, out rises at 0.842 V (ss_cold) to 0.932 V (ss_hot); the hold releases at 0.795 to 0.885 V, 0.923 V at most at mean plus three sigma. The bench as specified gave no false high with the old hold; it fails with the supply-level hold removed and with the old hold at isns 9.3 uA (failure log). The first replica compared at 89 % of its unit and did not release at all in one mismatch sample of 30 at ss_cold; it now compares at 60 % |
| R22 | A supply step flips the latch falsely | supply_step bench at every corner (100 ns and 10 ns edges, both trip states), row supply_step; the threshold pin's common gate in halic_thr; row reference_pin_low (pins) | met: the path was the source's capacitance on the iref pin, charged through the input diode on every supply edge, which moved ith by 0.37 to 0.52 uA; the common gate holds the pin at 0.19 to 0.21 V. No false edge with 100 ns edges at any corner, and with 10 ns edges one at ff_hot and one at ff_hot_low. At ss_cold the falling trip itself moves by 0.10 uA between 1.08 and 1.32 V, which is the row's margin there |
| R23 | The model's agreement row cannot fail, because its block runs took the folds from sweeps that close the latch | halic/model.py with every latch node held in its block runs and the folds as roots of its equations; rows model_hysteresis and model_own_hysteresis at every corner; planted fault latch_ratio_model; tests/test_model.py (known trips, a change of alpha and of s, a parameter file without its held runs refused) | fixed: the prediction lies within 2.21 % of dc_trip at every corner (ff_hot_low worst), and the latch-ratio fault fails both the hysteresis row and the model's own hysteresis row |
| R24 | The delay's parts, measured: a1 about 4 ns, the latch about 10 ns and the stage 4.5 ns of the 19.9 ns falling edge at ss_hot | core_delay at every corner prints input_ns, latch_ns and stage_ns for each edge; delay bench at every corner, extracted core; the a1-side mirror units at 1.7/1.7 um, the d-side steering copy at twice the c side's current, the redrawn core; hysteresis, hyst_mismatch and trip_sigma rows | open: core_delay at ss_hot gives 14.60 ns rising and 15.48 ns falling on the extracted core (input 2.99 and 3.17, latch 8.21 and 9.33, stage 3.40 and 2.97 ns), 12.17 and 12.99 ns on the schematic (`signoff sim signoff/halic.toml core_delay --corner ss_hot --schematic`; input 3.03 and 3.22, latch 6.43 and 7.37, stage 2.71 and 2.40 ns), against a schematic budget of 3, 5.5 and 2 ns. The delay bench gives 14.69 ns at tt to 16.68 ns at ss_hot against 15 ns, so the row stays pending after the three recorded attempts (input, stage, latch) in the failure log. The latch is the part over budget: every lighter latch spent the hysteresis band first. The band is 0.679 to 1.324 uA and the trip sigma 0.397 uA at ss_cold |

## Review of the plan's changes

| ID | finding | shown by | state |
|---|---|---|---|
| R25 | A trial code applied whenever tm is high puts the DAC at code 0 in every test, so the fused code is never seen at tout | tmc_sim (tb/halic_tmc_tb.sv): at fuse codes 0, 31, 32, 63, 12 and 52, trim stays at the decoded fuse code until the sixth code bit of a load and follows the trial code from it on, and a blank array gives 32; zcd reads trim 32 on halic_top with a blank array; zcd_fused with fuse code 31 (trim code 63) | fixed: 0 failures in 77011 checks, and zcd_fused gives 0 errors at tt with its isns and itest steps 1.2 uA either side of the moved threshold, which a part ignoring its fuses misses |
| R26 | A second key that begins with 0 stops a single 0 bit from ending test mode | the second key 8'hB5 begins with 1 and parts from 8'hB2 at its sixth bit; tmc_sim cases of the single 0 bit after a load, a wrong seventh and eighth bit of 8'hB5, and 8'hB5 outside test mode; zcd's exit by one tdi-low edge | fixed: tmc_sim passes, and zcd gives 0 errors at every corner |
| R27 | The supply is measured only at the middle code | supply bench at codes 32 and 63, figure idd_ua the worse of the two (idd_middle_ua and idd_top_ua printed) | open: 74.5 uA at code 32 and 81.8 uA at code 63 against 80 uA at tt; row pending after three recorded attempts (lower ceilings, a half-current share reference, one replica for the ceilings and the cascode bias, which is kept) in the failure log |
| R28 | The DAC's range and step fit only today's spread | six bits in offset binary with a 40 nA LSB; trim_dac at every corner, rows trim_step_min, trim_step_max, trim_range_low and trim_range_high; trim bench over 30 samples at tt and ss_cold, row trimmed_centre, which measures the computed code and its two neighbours; planted fault thr_dac_msb_half | fixed: steps 0.820 (ff_hot_low) to 1.393 LSB (ss_hot), range -1.282 to -1.289 uA and +1.233 to +1.255 uA; trimmed centres -0.020 to +0.025 uA from untrimmed sigmas of 0.32 (tt) and 0.39 uA (ss_cold), codes 3 to 46; the half-size 32-LSB unit fails trim_step_min |
| R29 | The tester's trim row cannot fail on a nominal part | command bench tester_trim on halic_top, two parts with iref 2.6 and 2.4 uA, measured at the fused code, loaded through the test port and measured again; tests/test_tester_trim.py (recorded good part, refused load, code out of range) | fixed: codes 20 to 45, trimmed centres within 0.005 (ss_cold) to 0.029 uA (ss_hot) of 10 uA at every corner |

## Review of the safe start and the predictive model

| ID | finding | shown by | state |
|---|---|---|---|
| R30 | A fast supply loss gives a false high before the supply-level hold acts | brownout bench on `halic` at every corner (dip to 0.6 V in 100 ns for 1 us and back, a 1 us power-down to 0 V and a 10 us power-up with isns 9 uA, then the dip with isns 11 uA), rows brownout_false_high and brownout_recovery; halic_hold's supply-drop detector, row hold_assert (hold_dc); the d-side steering copy in halic_core that resolves the starved state low; tests/test_measure.py for the brown-out figures | fixed: no time of out above v(vdd)/2 at any corner, recovery 7.1 us (ff_hot_low) to 12.1 us (ss_hot) against 20 us; the hold asserts 31.9 ns (ff_hot) to 48.1 ns (ss_cold) after vdd passes its release level, where the old cell took 533 to 623 ns. Over 30 mismatch samples at ss_cold the assert time spreads from 42.1 to 56.2 ns (hold_dc deck, schematic), so some samples exceed 50 ns; the brown-out over mismatch was not run. zcd, powerup, hold_supply and hold_supply_mismatch stay met |

## Later findings

| ID | finding | shown by | state |
|---|---|---|---|
| F1 | A zero-volt meter stood between halic_thr and the core in the analog top | tests/test_cells.py refuses any source or XSPICE element in cells/; trim_dac meters ith in its own deck | fixed: trim_dac's steps and range unchanged at every corner |
| F2 | With rst_n tied high at power-up, the controller can come up in test mode or off code 32 | datasheet pin table and section Test mode; test-mode note, section Controller | documented: rst_n held low through every power-up |

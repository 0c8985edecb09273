.subckt halic_thr vdd vss iref ith

* MIRROR UNITS
* gm/ID 9.4 at L 4u: 0.417 uA/um at tt, so 6u carries 2.5 uA (gm/ID 10.8 at ss_cold).
* Unit sigma at tt: sqrt((9.4 * 2.2 mV)^2 + 0.33 %^2) / sqrt(24 um^2) = 0.43 %.
* Mirror of 1 + 4 units: 0.43 % * sqrt(1/1 + 1/4) = 0.48 %, which is 0.048 uA of 10 uA.
* At ss_cold (gm/ID 10.8) the same sum gives 0.55 %, which is 0.055 uA.
xm_in    drain_in  gate      vdd vdd sg13_lv_pmos w=6u l=4u
xm_out1  drain_out gate_filt vdd vdd sg13_lv_pmos w=6u l=4u
xm_out2  drain_out gate_filt vdd vdd sg13_lv_pmos w=6u l=4u
xm_out3  drain_out gate_filt vdd vdd sg13_lv_pmos w=6u l=4u
xm_out4  drain_out gate_filt vdd vdd sg13_lv_pmos w=6u l=4u

* CASCODES
* gm/ID 19 at L 1u: 0.25 uA/um, so 10u at 2.5 uA and 40u at 10 uA (equal density, equal Vsg).
xm_cas_in  gate iref drain_in  vdd sg13_lv_pmos w=10u l=1u ng=2
xm_cas_out ith  iref drain_out vdd sg13_lv_pmos w=40u l=1u ng=8

* CASCODE BIAS
* The input current drops about 0.1 V here, which holds the mirror Vsd near 0.2 V and leaves
* the output its 0.35 V of headroom. No separate bias branch is used, so nothing flows without iref.
* 42 kOhm at tt
xr_cas gate iref vdd rhigh w=0.5u l=13u

* GATE FILTER
* The capacitor returns to vdd so the output gates follow the supply. Ripple current injected
* through the iref pin capacitance is filtered above about 275 kHz (207 kOhm, 2.8 pF with the gates).
* Settling after a late iref is set by (207 kOhm + 1/gm of xm_in) * 2.8 pF, about 0.72 us.
* rppd is used because rhigh spans 0.6x to 1.45x over the corners, which stretches settling at ss_cold.
* Both resistors sit over the n-well, so their parasitics also go to vdd.
* 207 kOhm at tt, then 180 um2 at 11 fF/um2 (2 pF)
xr_filt gate gate_filt vdd rppd w=0.5u l=40u b=9
xc_filt vdd gate_filt vdd vdd sg13_lv_pmos w=30u l=6u ng=4

* ROUTING ESTIMATES
xwire_gate gate_filt vss cparasitic c=5f
xwire_pin iref vss cparasitic c=3f
.ends

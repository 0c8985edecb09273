.subckt halic_thr vdd vss iref ith

* MIRROR UNITS
* gm/ID 12.5 at L 4u: 0.208 uA/um at tt, so 12u carries 2.5 uA (14.5 at ss_cold, 10.5 at ff_hot).
* The units are kept wide because at 6u (gm/ID 8.5 at ff_hot) they left saturation at the 0.2 V
* of Vsd that the cascode leaves them, and ith fell by 0.5 % over the output range.
* Unit sigma at tt: sqrt((12.5 * 2.2 mV)^2 + 0.33 %^2) / sqrt(48 um^2) = 0.40 %.
* Mirror of 1 + 4 units: 0.40 % * sqrt(1/1 + 1/4) = 0.45 %, which is 0.045 uA of 10 uA.
* At ss_cold (gm/ID 14.5) the same sum gives 0.52 %, which is 0.052 uA.
xm_in    drain_in  gate      vdd vdd sg13_lv_pmos w=12u l=4u
xm_out1  drain_out gate_filt vdd vdd sg13_lv_pmos w=12u l=4u
xm_out2  drain_out gate_filt vdd vdd sg13_lv_pmos w=12u l=4u
xm_out3  drain_out gate_filt vdd vdd sg13_lv_pmos w=12u l=4u
xm_out4  drain_out gate_filt vdd vdd sg13_lv_pmos w=12u l=4u

* CASCODES
* gm/ID 19 at L 1u: 0.25 uA/um, so 10u at 2.5 uA and 40u at 10 uA (equal density, equal Vsg).
xm_cas_in  gate cas drain_in  vdd sg13_lv_pmos w=10u l=1u ng=2
xm_cas_out ith  cas drain_out vdd sg13_lv_pmos w=40u l=1u ng=8

* CASCODE BIAS
* The input current drops about 0.19 V here, which holds the mirror Vsd at 0.22 to 0.25 V and
* leaves the output its 0.35 V of headroom.
* rppd is used because rhigh falls to 0.6x at ff_hot, where the units need the most Vsd.
* 75 kOhm at tt
xr_cas gate cas vdd rppd w=0.5u l=14u b=9

* PIN
* The iref pin is held from vss by a common gate, so a supply step no longer moves it. When the
* pin followed vdd, the source's 0.2 pF charged through the input diode on every supply edge,
* and the filtered gate moved ith by 0.37 to 0.52 uA for a 0.24 V step in 100 ns.
* The pin sits about 0.2 V above vss at every corner, which a cascoded NMOS sink in the reference
* needs to stay saturated, and the common gate keeps 0.13 V of Vds at ss_cold and 1.08 V.
* common gate: 0.42 uA/um, gm/ID 25 at tt (weak inversion, so its Vgs tracks the replica's)
xm_pin cas bias iref vss sg13_lv_nmos w=6u l=0.5u
* bias about 0.9 uA from the filtered gate, at the units' density
xm_bias_copy bias gate_filt vdd vdd sg13_lv_pmos w=4u l=4u
* Start-up. Without it the copy and the common gate can both rest at zero current against a
* sink that saturates near vss. 0.14 uA at tt.
xm_start bias vss vdd vdd sg13_lv_pmos w=0.15u l=40u
* The gate of the common gate is a replica of it at its own density, 2u/0.5u at 1 uA against
* 6u/0.5u at 2.5 uA (gm/ID 24 and 25 at tt), over a resistor: the pin sits at its drop, 1 uA * 200 kOhm.
* 200 kOhm at tt
xr_bias bias bias_rep vss rppd w=0.5u l=38u b=9
xm_bias bias_rep bias_rep vss vss sg13_lv_nmos w=2u l=0.5u

* GATE FILTER
* The capacitor returns to vdd so the output gates follow the supply. Ripple current injected
* through the iref pin capacitance is filtered above about 250 kHz (207 kOhm, 3.1 pF with the gates).
* Settling after a late iref is set by (207 kOhm + 1/gm of xm_in) * 3.1 pF, 3.5 us to 1 % at tt.
* rppd is used because rhigh spans 0.6x to 1.45x over the corners, which stretches settling at ss_cold.
* A MIM capacitor is used because a 180 um2 MOS capacitor leaked about 1.5 nA at 125 C through the
* filter resistor, which lowered the output gates' Vsg by 0.3 mV and ith by 0.25 %.
* 207 kOhm at tt, then 784 um2 at 1.5 fF/um2 (1.2 pF)
xr_filt gate gate_filt vdd rppd w=0.5u l=40u b=9
xc_filt gate_filt vdd cap_cmim w=28u l=28u

* ROUTING ESTIMATES
xwire_gate gate_filt vss cparasitic c=5f
xwire_pin iref vss cparasitic c=3f
.ends

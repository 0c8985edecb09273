.subckt halic_thr vdd vss iref trim5 trim4 trim3 trim2 trim1 trim0 ith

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
* The fourth unit is xm_half and the trim's 32-LSB unit. A 6u device carries 2.6 % more per um
* than a 12u one (narrow channel), and the stacked 32-LSB unit 0.8 % more than half a unit, so
* xm_half is 5.73u (thr_dc ratio error 0.02 to 0.08 %).
xm_half  drain_out gate_filt vdd vdd sg13_lv_pmos w=5.73u l=4u

* CASCODES
* gm/ID 19 at L 1u: 0.25 uA/um, so 10u at 2.5 uA and 35u at 8.75 uA (equal density, equal Vsg).
xm_cas_in  gate cas drain_in  vdd sg13_lv_pmos w=10u l=1u ng=2
xm_cas_out ith  cas drain_out vdd sg13_lv_pmos w=35u l=1u ng=7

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

* TRIM DAC
* Offset binary: code 32 adds the 32-LSB unit to the fixed 8.75 uA, so it gives the untrimmed
* 10 uA, and the range is -32 to +31 LSB. LSB 40 nA, 2 % above 10 uA / 256, so that 31 LSB still
* reach 1.2 uA at the slow corners. An unselected unit is steered to vss, so the gate line and
* the supply current do not change with the code.
* Every unit is a stack of devices at the mirror's own length and gate line. The 32-LSB unit is two
* 12.24u/4u in series (98 um2): sigma 2.77 %um / sqrt(98 um2) of 1.25 uA = 3.5 nA against 3.2 nA
* for the sum of the lower units, 0.12 LSB together, so it matches that sum within half an LSB
* at three sigma.
* Devices narrower than 6u carry more current per um, so the lower units sit below their binary
* widths. Bits 0 to 2 are stacks of four, which halves that excess and its spread over corners.
xm_b5a n5  gate_filt vdd vdd sg13_lv_pmos w=12.24u l=4u
xm_b5b u5  gate_filt n5  vdd sg13_lv_pmos w=12.24u l=4u
xm_b4a n4  gate_filt vdd vdd sg13_lv_pmos w=5.96u l=4u
xm_b4b u4  gate_filt n4  vdd sg13_lv_pmos w=5.96u l=4u
xm_b3a n3  gate_filt vdd vdd sg13_lv_pmos w=2.86u l=4u
xm_b3b u3  gate_filt n3  vdd sg13_lv_pmos w=2.86u l=4u
xm_b2a n2  gate_filt vdd vdd sg13_lv_pmos w=2.8u l=4u
xm_b2b n2b gate_filt n2  vdd sg13_lv_pmos w=2.8u l=4u
xm_b2c n2c gate_filt n2b vdd sg13_lv_pmos w=2.8u l=4u
xm_b2d u2  gate_filt n2c vdd sg13_lv_pmos w=2.8u l=4u
xm_b1a n1  gate_filt vdd vdd sg13_lv_pmos w=1.3u l=4u
xm_b1b n1b gate_filt n1  vdd sg13_lv_pmos w=1.3u l=4u
xm_b1c n1c gate_filt n1b vdd sg13_lv_pmos w=1.3u l=4u
xm_b1d u1  gate_filt n1c vdd sg13_lv_pmos w=1.3u l=4u
xm_b0a n0  gate_filt vdd vdd sg13_lv_pmos w=0.59u l=4u
xm_b0b n0b gate_filt n0  vdd sg13_lv_pmos w=0.59u l=4u
xm_b0c n0c gate_filt n0b vdd sg13_lv_pmos w=0.59u l=4u
xm_b0d u0  gate_filt n0c vdd sg13_lv_pmos w=0.59u l=4u

* unit cascodes on cas, 0.25 uA/um as xm_cas_out
xm_k5 k5 cas u5 vdd sg13_lv_pmos w=5u l=1u
xm_k4 k4 cas u4 vdd sg13_lv_pmos w=2.5u l=1u
xm_k3 k3 cas u3 vdd sg13_lv_pmos w=1.25u l=1u
xm_k2 k2 cas u2 vdd sg13_lv_pmos w=0.6u l=1u
xm_k1 k1 cas u1 vdd sg13_lv_pmos w=0.3u l=1u
xm_k0 k0 cas u0 vdd sg13_lv_pmos w=0.15u l=1u

* STEERING
* PMOS switches, because near the top of ith's range an NMOS with its gate at vdd ran out of Vgs
* and ith moved by 12 % over thr_dc's output sweep. L 0.5u keeps their leakage at 125 C out of ith.
xm_on5   ith trim5_b k5 vdd sg13_lv_pmos w=0.3u l=0.5u
xm_off5  vss trim5   k5 vdd sg13_lv_pmos w=0.3u l=0.5u
xm_on4   ith trim4_b k4 vdd sg13_lv_pmos w=0.3u l=0.5u
xm_off4  vss trim4   k4 vdd sg13_lv_pmos w=0.3u l=0.5u
xm_on3   ith trim3_b k3 vdd sg13_lv_pmos w=0.3u l=0.5u
xm_off3  vss trim3   k3 vdd sg13_lv_pmos w=0.3u l=0.5u
xm_on2   ith trim2_b k2 vdd sg13_lv_pmos w=0.3u l=0.5u
xm_off2  vss trim2   k2 vdd sg13_lv_pmos w=0.3u l=0.5u
xm_on1   ith trim1_b k1 vdd sg13_lv_pmos w=0.3u l=0.5u
xm_off1  vss trim1   k1 vdd sg13_lv_pmos w=0.3u l=0.5u
xm_on0   ith trim0_b k0 vdd sg13_lv_pmos w=0.3u l=0.5u
xm_off0  vss trim0   k0 vdd sg13_lv_pmos w=0.3u l=0.5u

* code inverters
xm_ip5 trim5_b trim5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm_in5 trim5_b trim5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_ip4 trim4_b trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm_in4 trim4_b trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_ip3 trim3_b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm_in3 trim3_b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_ip2 trim2_b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm_in2 trim2_b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_ip1 trim1_b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm_in1 trim1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xm_ip0 trim0_b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm_in0 trim0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u

* ROUTING ESTIMATES
xwire_gate gate_filt vss cparasitic c=5f
xwire_pin iref vss cparasitic c=3f
.ends

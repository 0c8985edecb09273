# Test mode

In test mode the production tester forces a current into the itest pad and reads the decision on
tout. halic_tsw connects itest to node a and parks the sense input in a dummy diode, and
halic_obuf drives tout with cmp. Outside test mode tout is held low and itest is parked to vss.

## Controller

The controller (rtl/halic_tmc.sv) takes the key 8'hB2 on tdi, MSB first, on the rising edge of
tclk. A pointer counts the matched bits, and on the eighth, tm rises and holds. In test mode the key
is checked again from its first bit. A right bit keeps tm, and a wrong bit clears tm and the pointer
and is not taken as a first bit. rst_n is asynchronous and active low, and clears every register.
The flip-flops have no power-on reset, so rst_n must be held low through every power-up (from the
chip's power-on reset). A part powered up with rst_n high can come up in test mode, or outside it
with a trim code other than the fuse code. tm comes straight from a flip-flop, so it never glitches
into the switches.

The controller also sets the code of the threshold trim DAC on trim[5:0]. The code is offset binary,
so code 32 is the untrimmed threshold and code N adds N - 32 LSB. Outside test mode trim is the
decoded fuse code, {~trim_fuse[5], trim_fuse[4:0]}, and a blank fuse array (all 0) gives code 32.
The fuse inputs are static.

### Trial trim code

In test mode the tester can apply a trial code without blowing fuses. It shifts the second key
8'hB5 and then the six code bits, MSB first, on the same tdi and tclk:

- The two keys share their first five bits and part at the sixth, which is 0 in 8'hB2 and 1 in
  8'hB5. In test mode a 1 there selects 8'hB5, and its last two bits are then checked against
  8'hB5 alone.
- The six bits after 8'hB5 are taken without a check. On the sixth the trial code is applied, and
  the pointer returns to the start, ready for either key.
- Until a trial code is complete, test mode applies the decoded fuse code, so tout shows the part
  as fused.
- An applied code holds through further keys. A further load leaves it applied until its own
  sixth bit, which replaces it, so the DAC never sees a partly shifted code.
- A bit that fits neither key clears tm and drops the trial code, and trim returns to the fuse
  code. rst_n does the same.

Both keys begin with 1, so a single tdi-low clock edge after a key or a load is still a wrong
first bit, and it ends test mode. Outside test mode 8'hB5 is a wrong key that fails at its sixth
bit. The examples start from reset with a fuse code of 0.

| tdi after reset (MSB first) | tm | trim |
|---|---|---|
| 8'hB2 | 1 | 32 |
| 8'hB2, 8'hB5, 101100 | 1 | 44 from the last code bit on |
| 8'hB2, 8'hB5, 101100, 8'hB2 | 1 | 44 |
| 8'hB2, 8'hB5, 101100, 8'hB5, 0101 | 1 | 44 while the second load is part-way |
| 8'hB2, 8'hB5, 101100, 8'hB5, 010100 | 1 | 20 |
| 8'hB2, 8'hB5, 101100, 0 | 0 | 32 |
| 8'hB5 | 0 | 32 |

trim is a multiplexer between the trial code register and the fuse inputs, not a flip-flop output.
At the edges where the source changes (the last code bit, a wrong bit, reset) a bit that keeps its
value can glitch for a gate delay. These edges step the code anyway, and the DAC settles from the
glitch with the step.

### Synthesis

Yosys synthesises the controller (read_slang, the kit's typical Liberty, dfflibmap and abc) into 66
sg13g2 cells with 896 transistors, 18 of them sg13g2_dfrbpq_1 flip-flops and 11 sg13g2_mux2_1
(`make top` at the merge of the trim DAC). halic/netlist.py writes them in the kit's SPICE port order into cells/halic_top.spice (`make top`). Bus ports are
written MSB first (trim5 to trim0). There `halic_top` wires the controller to `halic`, with wire
estimates of 10 fF on tclk, tdi, rst_n, each fuse pin, tm and each trim bit.

| Port | Direction | Function |
|---|---|---|
| tclk | input | shift clock, up to 50 MHz |
| tdi | input | keys and code bits, sampled on the rising edge of tclk |
| rst_n | input | asynchronous reset, active low |
| trim_fuse[5:0] | input | fuse code, static |
| tm | output | test mode, high once the key has matched |
| trim[5:0] | output | trim code to the threshold DAC, the trial code or the decoded fuse code |

| Register | Bits | Reset | Function |
|---|---|---|---|
| pointer | 4 | 0 | matched bits of the current key (0 to 7), then code bits (8 to 13), back to 0 after the last |
| loading | 1 | 0 | the current key is 8'hB5 |
| incoming | 5 | 0 | last five bits on tdi, shifted on every edge, so the first five code bits at the sixth |
| code | 6 | 0 | trial code, written on the sixth code bit |
| applied | 1 | 0 | trim follows code, cleared with tm |
| tm | 1 | 0 | set on the eighth matched bit of 8'hB2, cleared by a wrong bit |

Note that a single mistaken key, or a stray tclk edge with tdi high, can leave the pointer part-way
along the key so that every later attempt ends short of tm. Shifting 10110001 from reset leaves the
pointer at 1, and each correct key shifted after that ends at 2 with tm low. The tester must
therefore pulse rst_n low before every key.

### Bench

tb/halic_tmc_tb.sv runs the RTL in Icarus against a behavioural model of its own, and compares tm
and trim after every tclk edge, around every reset and after every change of the fuse code. The
model tracks which of the two keys the bits shifted so far still fit, and offsets the fuse code by
32 modulo 64 rather than inverting a bit. The model's pointer and the RTL's are also compared at
the points where the rules above fix them. The directed sequences are:

- a reset pulse from an unknown state, after which tm, trim and the pointer must be known, with tm
  low and trim at 32,
- a mistaken key (10110001), three correct keys that must each end at pointer 2 with tm low, a
  reset, the correct key and tm high,
- a stray tclk edge with tdi high before a key, and stray edges in test mode,
- a wrong bit in test mode, including one equal to the key's first bit,
- a reset part-way through a key, and a reset while tclk is high,
- 8'hB5 and six code bits outside test mode, which must leave tm low and trim at the fuse code,
- at fuse codes 0, 31, 32, 63, 12 and 52: a load, with trim at the fuse code until the sixth code
  bit and at the trial code from it on, 8'hB2 after it, a second load that holds the first code
  until its own sixth bit, the single 0 bit that ends test mode, and 8'hB5 after that,
- a reset part-way through the code bits and one part-way through 8'hB5,
- a wrong seventh and a wrong eighth bit of 8'hB5 with a code applied,
- a wrong second bit after a load, and an unlock after it that must show the fuse code again.

A random run of 6000 steps (fixed seed) follows, mixing whole keys, 8'hB5 with six random code
bits, parts of either key ending in an inverted bit, random bits, new fuse codes and resets at
random points of the cycle. It must unlock test mode and load a code at least 100 times each.
Monitors fail any change of tm away from a tclk rise or an rst_n fall, and any change of trim away
from those or a fuse change. rst_n is driven as a real pulse, because Icarus does not reset a flop
whose rst_n starts low with no edge.

The bench is the command bench tmc_sim (`signoff sim signoff/halic.toml tmc_sim --corner tt`),
and the planted fault tests/faults/tmc_key_lsb_first.patch, which compares both keys LSB first,
must fail it.

| Run | checks | failures | unknown_outputs | unlocks | loads |
|---|---|---|---|---|---|
| tmc_sim, tt (RTL in Icarus) | 77011 | 0 | 0 | 858 | 249 |
| tmc_sim, tt, keys compared LSB first | 74921 | 12592 | 0 | 858 | 249 |

### Layout flow

flow/run.sh runs the stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) on halic_tmc in
build/flow, and `make flow` runs it and reads its figures. tclk is constrained at 20 ns, with 4 ns
input delays on tdi and rst_n and 4 ns output delays on tm and trim. The fuse inputs are static,
so flow/constraint.sdc declares every path from trim_fuse false. Every cell and net delay is
derated by 5 % (0.95 early, 1.05 late). The flow repairs and times both the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) corners, and flow/corners.tcl reports the worst setup and hold paths of
each corner alone from the extracted parasitics. Other settings are in flow/config.mk:

- clock tree leaves of at most 8 sinks and buffers every 100 um, for Liberty's fanout limit of 8,
- routing tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and a layer adjustment of 0.3,
- fill cells without decaps, placed before detailed routing,
- OR_SEED = 7 and two cores.

halic.flowreport reads the figures from the flow's own reports (6_corners.rpt and the router's
metrics in 5_2_route.json) and fails without a figure when either is missing or incomplete. The
command bench tmc_flow runs both (`signoff sim signoff/halic.toml tmc_flow --corner tt`).

| Figure (tmc_flow, routed layout) | Value | Worst path |
|---|---|---|
| setup_slack_ns | 14.57 | slow, applied to the trim[0] output |
| hold_slack_ns | 0.126 | fast, incoming[1] to incoming[2] |
| route_violations | 0 | |

The routed block has 99 cells (18 sg13g2_dfrbpq_1 flip-flops, five clock buffers, two clock
inverters and 19 repair buffers among them) in the same 60 by 60 um core, with a cell area of
1720 um^2 (51 % of the core).

## Whole-circuit bench

zcd runs on `halic_top`. rst_n is held low through the first power-up and the buck cycles, then
released, and the key is shifted in at 50 MHz (tdi changes on the falling tclk edge). After a 2 us
wait, itest steps 8, 12 and 8 uA, and one more tclk edge with tdi low is the wrong bit that ends
test mode. rst_n goes low again 1 us later, before the power-downs. The check expects tm
(v(xdut.tm)) to rise on the eighth tclk edge and to fall on the wrong bit, each within half a
clock period, and any other tm edge is an error. The fuse pins are driven from the deck parameter
fuse_code (benches/environment_top.inc), 0 for a blank array, and at every expected edge the trim
code read at the controller's outputs (v(xdut.trim5) to v(xdut.trim0)) must be the decoded fuse
code, 32 in zcd.

zcd_fused runs the same circuit with fuse_code 31, which decodes to code 63 and moves the
threshold by 31 LSB, about 1.21 uA at 0.039 uA per LSB. The deck sets the code with alterparam
and reset. After the first power-up and one buck cycle, isns steps to 1.2 uA below the moved
threshold, 1.2 uA above it, below it again and to 0, 1 us each with 1 ns edges. Test mode is then
entered as in zcd, and itest takes the same four levels. Each crossing of the moved threshold
needs its edge on out (and on tout in test mode) within the windows of zcd. The steps leave at
least 0.4 uA of overdrive at the fused part's trips at every corner, and the lower step lies above
every falling trip of a blank part (at most 9.581 uA, dc_trip at ss_cold in the tester table
below), so a part that ignores its fuses misses the falling edges. The run stops 1 us after test mode ends, at 59 us against 181 us for zcd, and the
row function_fused holds its errors to 0 at every corner.

At tt the code-63 trips are 11.793 and 10.579 uA against 10.505 and 9.431 uA at code 32, a
centre shift of 1.218 uA or 0.0393 uA per LSB (dc_trip, the second with vtrim_code altered to 63
in a scratch copy). In zcd_fused at tt out follows the isns steps in 20 to 21 ns and tout follows
the itest steps in 68 to 72 ns, and the trim outputs read 63 throughout.

| Run at tt (extracted core, other blocks schematic) | edges | errors | trim code read |
|---|---|---|---|
| zcd | 20 | 0 | 32 |
| zcd_fused | 10 | 0 | 63 |

The tester bench on this `halic_top` gives tester_err_ua = 0.00735 at tt, and testmode
gives shift_ua = 0.052.

Note that the controller has 896 transistors against 202 before the trim, and every whole-circuit
run evaluates them at each time step. The benches on `halic_top` therefore feed vdd straight from
the source rather than through 1 Ohm, run at the default charge tolerance with the trapezoidal rule,
and keep their dc sweeps out of the controller's circuit (failure log, Benches).

## Tester procedure

The procedure is halic/tester.py. It writes the stimulus that the tester plays and reads the
recording back with the same timing, so the tester bench plays exactly this procedure. The supply
and iref are steady and isns is idle.

| step | start | length | action |
|---|---|---|---|
| reset | 0 | 0.2 us | rst_n low |
| key | 0.3 us | 0.16 us | 8'hB2, MSB first, at 50 MHz |
| force | 0.48 us | 1 us | itest steps to 6 uA, and the pad pole (5 pF against the input diode, about 60 ns) settles |
| up ramp | 1.48 us | 400 us | itest 6 to 14 uA at 0.02 uA/us |
| hold | 401.48 us | 2 us | itest at 14 uA |
| down ramp | 403.48 us | 400 us | itest 14 to 6 uA |
| hold | 803.48 us | 2 us | itest at 6 uA |

Each trip is first the programmed force at the instant tout crosses vdd/2. The up ramp must give
exactly one rising edge and the down ramp one falling edge, each before the end of the hold that
follows it, and the trip is refused if the edge falls in the hold. The ramp rate is chosen because
the pad pole, the latch at small overdrive and tout's 5 pF together lag the force by 0.3 to
0.45 us, which at 0.02 uA/us is under 0.01 uA of trip.

The datasheet's trips are referred to the current of a 10 MOhm sense source, the least source
resistance it allows, so that source's loss of the pin voltage counts against HALIC. The tester's
fixture (pad, ESD and probe, 100 MOhm) loses far less. The procedure therefore reads the itest pin
voltage at each trip, as the tester's PMU does while it forces, and refers the force to the
datasheet's source:

    I_trip = I_force - V_pin / 100 MOhm + V_pin / 10 MOhm

At tt the pin sits at 0.575 V at the rising trip, which moves the trip up by 0.052 uA. Both the
forced and the referred trips are reported.

The procedure gives no trips, and a plain reason, for a recording in which:

- neither tout nor out moves (the part never entered test mode),
- out follows the force and tout does not (tout stuck low), or tout is high with no edge,
- an edge falls outside its ramp, or a ramp has a second edge of the same sense,
- the recording ends short of the procedure's end, or holds no itest pin voltage.

The tester bench is a command bench (`python3 -m halic.tester bench`). It plays the procedure on
`halic_top`, then runs dc_trip's sweeps on `halic` alone in a second ngspice run (isns with tm low,
read at out, and the testmode bench's sweep through itest with tm high, read at tout), so the
controller's cells are not solved at each point of the sweeps. The ramps are stepped at 250 ns at
most, which moves the force by 0.005 nA. The row tester_trips holds the larger difference of either referred trip against
dc_trip to 0.05 uA at every corner. The table gives the figures from the tester bench (extracted
core, other blocks schematic).

<!-- generated by python3 -m halic.datasheet (make datasheet): begin tester -->
| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_low | Unit |
|---|---|---|---|---|---|---|
| Rising trip, referred to a 10 MOhm source | 10.506 | 10.611 | 10.421 | 10.348 | 10.326 | uA |
| Falling trip, referred | 9.444 | 9.582 | 9.505 | 9.402 | 9.491 | uA |
| Hysteresis | 1.062 | 1.030 | 0.916 | 0.945 | 0.835 | uA |
| Rising trip, forced | 10.454 | 10.551 | 10.368 | 10.304 | 10.284 | uA |
| Falling trip, forced | 9.392 | 9.522 | 9.453 | 9.359 | 9.449 | uA |
| itest pin at the rising trip | 0.575 | 0.664 | 0.591 | 0.486 | 0.465 | V |
| dc_trip rising trip | 10.499 | 10.609 | 10.411 | 10.325 | 10.297 | uA |
| dc_trip falling trip | 9.443 | 9.585 | 9.511 | 9.385 | 9.475 | uA |
| Referred trips against dc_trip (row, at most 0.05) | 0.007 | 0.003 | 0.010 | 0.023 | 0.029 | uA |
| Forced trips against dc_trip | 0.051 | 0.063 | 0.058 | 0.026 | 0.026 | uA |
| Forced trips against the test-mode sweep | 0.007 | 0.003 | 0.007 | 0.004 | 0.007 | uA |
<!-- generated by python3 -m halic.datasheet (make datasheet): end -->

Without the referral the forced trips differ from dc_trip's by up to 0.063 uA (ss_cold), which is
the shift between the two modes that the .dc sweeps show by themselves (testmode). The procedure's
own error, its forced trips against the test-mode sweep, stays under 0.01 uA at every corner.

At ff_hot and ff_hot_low the referral overshoots by 0.023 to 0.029 uA, because the forced trips
there lie only 0.013 to 0.026 uA below dc_trip's, where the pin voltage over the two resistances
predicts 0.044 uA. The cause of the smaller shift was not traced.

### Trim step

The trim step (`python3 -m halic.tester trim`) centres a part by its trial trim code. It runs the
procedure twice on halic_top, with a fresh rst_n and key each time:

1. At the fused code, the ramps cover the trim's whole reach (up 9 to 12 uA, down 11 to 8 uA), so
   any part whose centre lies within 32 LSB of 10 uA gives both trips. They run at 0.1 uA/us,
   five times the procedure's rate. That lags each trip by up to 0.045 uA in opposite senses, so
   the centre keeps its place.
2. The code is the applied code plus round((10 uA - centre) / 0.040 uA). A code outside 0 to 63
   is refused, never clamped.
3. After the key, 8'hB5 and the six code bits are shifted in, and the ramps cover only 0.2 uA
   either side of the trips that the code step predicts, at the same 0.02 uA/us.

Before each run's ramps the force steps to 14 uA and then to 6 uA, beyond every trip, so the
latch starts in a known state and tout must follow both steps. A run in which it does not is
refused with test mode off. A window is reached on a 2 us slope, because the regulated input
overshoots a step by up to 10 %. The second run must move the centre by the code step within
25 % plus 0.03 uA, or the load is refused as not taken.

The command bench tester_trim runs two parts whose iref is 2.6 uA and 2.4 uA, and the row
tester_trim holds the larger distance of a trimmed centre from 10 uA to 0.05 uA at every corner.

The table gives the figures of the CI run of this tree (tester_trim, extracted core, other blocks
schematic).

| Corner | part | untrimmed centre | code | trimmed centre | Unit |
|---|---|---|---|---|---|
| tt | iref 2.6 uA | 10.365 | 23 | 9.990 | uA |
| tt | iref 2.4 uA | 9.576 | 43 | 9.997 | uA |
| ss_cold | iref 2.6 uA | 10.492 | 20 | 9.995 | uA |
| ss_cold | iref 2.4 uA | 9.697 | 40 | 10.005 | uA |
| ss_hot | iref 2.6 uA | 10.369 | 23 | 9.971 | uA |
| ss_hot | iref 2.4 uA | 9.568 | 43 | 9.979 | uA |
| ff_hot | iref 2.6 uA | 10.262 | 25 | 9.989 | uA |
| ff_hot | iref 2.4 uA | 9.475 | 45 | 9.980 | uA |
| ff_hot_low | iref 2.6 uA | 10.298 | 25 | 10.017 | uA |
| ff_hot_low | iref 2.4 uA | 9.515 | 44 | 9.975 | uA |

The largest distance from 10 uA is 0.029 uA (ss_hot, the part with iref 2.6 uA).

Most of the time goes into the key and the load, since every tclk bit costs ngspice a few seconds
of CPU with the controller's 896 transistors. ngspice can also lose the step just after a tclk
corner of the load (timestep too small at isns). The step then repeats that run with the
trapezoidal rule, and then with a charge tolerance of 1e-16, which carries every edge at about
three times the run time.

# Test mode

In test mode the production tester forces a current into the itest pad and reads the decision on
tout. halic_tsw connects itest to node a and parks the sense input in a dummy diode, and
halic_obuf drives tout with cmp. Outside test mode tout is held low and itest is parked to vss.

## Controller

The controller (rtl/halic_tmc.sv) takes the key 8'hB2 on tdi, MSB first, on the rising edge of
tclk. A pointer counts the matched bits, and on the eighth, tm rises and holds. In test mode the key
is checked again from its first bit. A right bit keeps tm, and a wrong bit clears tm and the pointer
and is not taken as a first bit. rst_n is asynchronous and active low, and clears both registers. tm
comes straight from a flip-flop, so it never glitches into the switches.

Yosys synthesises it (read_slang, the kit's typical Liberty, dfflibmap and abc) into 17 sg13g2
cells, four of them sg13g2_dfrbpq_1 flip-flops, and halic/netlist.py writes them in the kit's SPICE
port order into cells/halic_top.spice (`make top`). There `halic_top` wires the controller to
`halic`, with wire estimates of 10 fF on tclk, tdi, rst_n and tm.

| Port | Direction | Function |
|---|---|---|
| tclk | input | shift clock, up to 50 MHz |
| tdi | input | key data, sampled on the rising edge of tclk |
| rst_n | input | asynchronous reset, active low |
| tm | output | test mode, high once the key has matched |

| Register | Bits | Reset | Function |
|---|---|---|---|
| pointer | 3 | 0 | matched bits of the current key, back to 0 after the eighth |
| tm | 1 | 0 | set on the eighth matched bit, cleared by a wrong bit |

Note that a single mistaken key, or a stray tclk edge with tdi high, can leave the pointer part-way
along the key so that every later attempt ends short of tm. Shifting 10110001 from reset leaves the
pointer at 1, and each correct key shifted after that ends at 2 with tm low. The tester must
therefore pulse rst_n low before every key.

### Bench

tb/halic_tmc_tb.sv runs the RTL in Icarus against a behavioural model of its own, and compares tm
after every tclk edge and around every reset. The model's pointer and the RTL's are also compared
at the points where the rules above fix them. The directed sequences are:

- a reset pulse from an unknown state, after which tm and the pointer must be known and low,
- a mistaken key (10110001), three correct keys that must each end at pointer 2 with tm low, a
  reset, the correct key and tm high,
- a stray tclk edge with tdi high before a key, and stray edges in test mode,
- a wrong bit in test mode, including one equal to the key's first bit,
- a reset part-way through a key, and a reset while tclk is high.

A random run of 4000 steps (fixed seed) follows, mixing whole keys, parts of keys ending in a wrong
bit, random bits and resets at random points of the cycle. A monitor fails any change of tm away
from a tclk rise or an rst_n fall. rst_n is driven as a real pulse, because Icarus does not reset a
flop whose rst_n starts low with no edge.

The bench is the command bench tmc_sim (`signoff sim signoff/halic.toml tmc_sim --corner tt`),
and the planted fault tests/faults/tmc_key_lsb_first.patch, which compares the key LSB first, must
fail it. The RTL needed no change.

| Run | checks | failures | unknown_outputs | unlocks |
|---|---|---|---|---|
| tmc_sim, tt (RTL in Icarus) | 21757 | 0 | 0 | 730 |
| tmc_sim, tt, key compared LSB first | 20303 | 6588 | 0 | 730 |

### Layout flow

flow/run.sh runs the stock OpenROAD flow ($FLOW_HOME, platform ihp-sg13g2) on halic_tmc in
build/flow, and `make flow` runs it and reads its figures. tclk is constrained at 20 ns, with 4 ns
input delays on tdi and rst_n and a 4 ns output delay on tm. Every cell and net delay is derated
by 5 % (0.95 early, 1.05 late). The flow repairs and times both the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) corners, and flow/corners.tcl reports the worst setup and hold paths of each corner
alone from the extracted parasitics. Other settings are in flow/config.mk:

- clock tree leaves of at most 8 sinks and buffers every 100 um, for Liberty's fanout limit of 8,
- routing tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and a layer adjustment of 0.3,
- fill cells without decaps, placed before detailed routing,
- OR_SEED = 7 and two cores.

halic.flowreport reads the figures from the flow's own reports (6_corners.rpt and the router's
metrics in 5_2_route.json) and fails without a figure when either is missing or incomplete. The
command bench tmc_flow runs both (`signoff sim signoff/halic.toml tmc_flow --corner tt`).

| Figure (tmc_flow, routed layout) | Value | Worst path |
|---|---|---|
| setup_slack_ns | 15.25 | slow, tdi to pointer[2] |
| hold_slack_ns | 0.197 | fast, pointer[0] to itself |
| route_violations | 0 | |

The routed block has 29 cells (four sg13g2_dfrbpq_1 flip-flops, three clock buffers and three
repair buffers among them) in a 60 by 60 um core, with a cell area of 441 um^2.

## Whole-circuit bench

zcd runs on `halic_top`. rst_n is held low through the first power-up and the buck cycles, then
released, and the key is shifted in at 50 MHz (tdi changes on the falling tclk edge). After a 2 us
wait, itest steps 8, 12 and 8 uA, and one more tclk edge with tdi low is the wrong bit that ends
test mode. rst_n goes low again 1 us later, before the power-downs. The check expects tm
(v(xdut.tm)) to rise on the eighth tclk edge and to fall on the wrong bit, each within half a
clock period, and any other tm edge is an error.

## Tester procedure

The procedure is halic/tester.py. It writes the stimulus that the tester plays
(benches/tester_stimulus.inc, `make stimulus`) and reads the recording back with the same timing,
so the tester bench plays exactly this procedure. The supply and iref are steady and isns is idle.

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

The tester bench on `halic_top` plays the procedure and, in the same deck, runs dc_trip's sweeps
on `halic` (isns with tm low, read at out) and the testmode bench's sweep through itest (tm high,
read at tout). The row tester_trips holds the larger difference of either referred trip against
dc_trip to 0.05 uA at every corner. The table gives the figures from the tester bench (extracted
core, other blocks schematic).

<!-- generated by python3 -m halic.datasheet (make datasheet): begin tester -->
| Figure | tt | ss_cold | ss_hot | ff_hot | ff_hot_low | Unit |
|---|---|---|---|---|---|---|
| Rising trip, referred to a 10 MOhm source | 10.499 | 10.610 | 10.414 | 10.348 | 10.320 | uA |
| Falling trip, referred | 9.432 | 9.575 | 9.498 | 9.397 | 9.485 | uA |
| Hysteresis | 1.067 | 1.035 | 0.916 | 0.951 | 0.835 | uA |
| Rising trip, forced | 10.447 | 10.551 | 10.361 | 10.304 | 10.279 | uA |
| Falling trip, forced | 9.381 | 9.516 | 9.445 | 9.353 | 9.444 | uA |
| itest pin at the rising trip | 0.575 | 0.664 | 0.591 | 0.486 | 0.464 | V |
| dc_trip rising trip | 10.491 | 10.603 | 10.405 | 10.319 | 10.293 | uA |
| dc_trip falling trip | 9.437 | 9.581 | 9.503 | 9.381 | 9.469 | uA |
| Referred trips against dc_trip (row, at most 0.05) | 0.008 | 0.007 | 0.009 | 0.029 | 0.027 | uA |
| Forced trips against dc_trip | 0.056 | 0.065 | 0.058 | 0.028 | 0.025 | uA |
| Forced trips against the test-mode sweep | 0.006 | 0.006 | 0.008 | 0.007 | 0.008 | uA |
<!-- generated by python3 -m halic.datasheet (make datasheet): end -->

Without the referral the forced trips differ from dc_trip's by up to 0.065 uA (ss_cold), which is
the shift between the two modes that the .dc sweeps show by themselves (testmode). The procedure's
own error, its forced trips against the test-mode sweep, stays under 0.01 uA at every corner.

At ff_hot and ff_hot_low the referral overshoots by 0.027 to 0.029 uA, because the forced trips
there lie only 0.014 to 0.028 uA below dc_trip's, where the pin voltage over the two resistances
predicts 0.044 uA. The cause of the smaller shift was not traced.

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

## Tester procedure

The tester procedure (halic/tester.py, not built yet) will pulse rst_n low, shift the key at up to
50 MHz, wait out the pad pole (5 pF against the input diode, about 60 ns), ramp itest up and down
through the threshold, read tout and report both trips.

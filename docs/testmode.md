# Test mode

In test mode the production tester forces a current into the itest pad and reads the decision on
tout. halic_tsw connects itest to node a and parks the sense input in a dummy diode, and
halic_obuf drives tout with cmp. Outside test mode tout is held low and itest is parked to vss.

## Controller

The controller (rtl/halic_tmc.sv, synthesised into `halic_top` as sg13g2 standard cells) is not
built yet. It will work as follows.

- tdi is shifted in on the rising edge of tclk, MSB first, and compared with the key 8'hB2.
- A pointer counts the matched bits. After the eighth, tm rises and holds. In test mode the key is
  checked again from its first bit, a right bit keeps tm, and a wrong bit clears tm and the pointer.
- A wrong bit is not taken as a first bit.
- rst_n is asynchronous and active low, and clears both tm and the pointer.
- tm comes straight from a flip-flop, so it never glitches into the switches.

Note that a single mistaken key, or a stray tclk edge with tdi high, can leave the pointer part-way
along the key so that every later attempt ends short of tm. Shifting 10110001 from reset leaves the
pointer at 1, and each correct key shifted after that ends at 2 with tm low. The tester must
therefore pulse rst_n low before every key, and the controller's self-checking bench must include
the sequence: a mistaken key, a reset, the correct key, and tm high.

## Tester procedure

The tester procedure (halic/tester.py, not built yet) will pulse rst_n low, shift the key at up to
50 MHz, wait out the pad pole (5 pF against the input diode, about 60 ns), ramp itest up and down
through the threshold, read tout and report both trips.

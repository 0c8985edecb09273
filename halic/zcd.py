"""Stimulus and expected decisions of the zcd bench.

One schedule gives both the PWL sources of benches/zcd_stimulus.inc and the list of events
that the run must show, so a run that stops early still owes every later event.

    python3 -m halic.zcd stimulus > benches/zcd_stimulus.inc
    python3 -m halic.zcd stimulus --fused > benches/zcd_fused_stimulus.inc
    python3 -m halic.zcd check [--fused]       (post script, in $SIGNOFF_DIR)
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from halic import raw, waves

US = 1e-6
NS = 1e-9
THRESHOLD_UA = 10.0

# TIMING
POWER_RAMP = 10 * US
BIAS_SETTLE = 30 * US            # allowance for ith's filter and the bias-good release
FIRST_CYCLE = 45 * US
CYCLE_RISE, CYCLE_FALL, CYCLE_REST = 300 * NS, 500 * NS, 200 * NS
PEAK_UA = 100.0
CYCLES = 4
TEST_WAIT = 2 * US
KEY = 0xB2
KEY_BITS = 8
CLOCK_PERIOD = 20 * NS           # 50 MHz
RESET_RELEASE = 100 * NS         # rst_n high to the first key bit
TEST_STEP = 1 * US
LATE_BIAS = 5 * US
OUT_LOW_AFTER = 5 * US
FAST_POWER_DOWN = 1 * US
# A hold that keeps its state as charge survives a fast power-down and fails a slow one.
SLOW_POWER_DOWN = 20 * US
POWER_OFF = 2 * US
MAX_STEP = 20 * NS

# WINDOWS
NORMAL_WINDOW = 50 * NS
# In test mode node a carries the tester's 5 pF, whose pole with Mn1 is near 50 ns, and tout
# may take 100 ns into its own 5 pF.
TEST_WINDOW = 250 * NS
TM_WINDOW = CLOCK_PERIOD / 2

# The controller's outputs inside halic_top, trim MSB first
TM_PROBE = "v(xdut.tm)"
TRIM_PROBES = tuple(f"v(xdut.trim{bit})" for bit in range(5, -1, -1))

# FUSED CASE
# A code far from 32 moves the trips by more than their spread over the corners, so steps 1.2 uA
# either side of the moved threshold are taken by the fused part and missed by a blank one.
FUSE_CODE = 31                   # trim code 63, fuse_code in benches/zcd_fused.sp
TRIM_LSB_UA = 0.039
FUSED_STEP_UA = 1.2

# SUPPLY RAMPS
RAMP_FLOOR = 0.3                 # V; below it no output level is judged

# SOURCE COMPLIANCE
HEADROOM = 0.1                   # the sense mirror's output needs this much below vdd
SETTLED_SUPPLY = 0.95             # share of vdd above which the headroom is judged


@dataclass
class Event:
    signal: str
    sense: int
    time: float
    window: float

    def describe(self):
        edge = "rising" if self.sense > 0 else "falling"
        return f"{edge} {self.signal} due {self.time / US:.4f} us"


def trim_code(fuse_code):
    """Code applied by the controller for a fuse code: the top bit is inverted."""
    return fuse_code ^ 0b100000


class Schedule:
    """Piecewise-linear programme of every source, with the spans in which bias is good."""

    fuse_code = 0
    raw_name = "zcd.raw"
    command = "python3 -m halic.zcd stimulus"

    def __init__(self):
        self.supply = [(0.0, 0.0)]          # share of vdd
        self.iref = [(0.0, 0.0)]            # uA sunk from the iref pin
        self.isns = [(0.0, 0.0)]            # uA
        self.itest = [(0.0, 0.0)]           # uA
        self.tclk = [(0.0, 0.0)]            # shares of vdd at the buffer inputs
        self.tdi = [(0.0, 0.0)]
        self.rst_n = [(0.0, 0.0)]
        self.tm_edges = []                  # (time, sense) of the clock edges that move tm
        self.checks = []                    # times at which out must be low
        self.biased = []                    # (start, stop) spans of settled bias
        self.test_spans = []
        self.stop = 0.0
        self._build()

    @staticmethod
    def _to(points, time, value, edge=1 * NS):
        last_time, last_value = points[-1]
        if time < last_time:
            raise ValueError("the schedule goes back in time")
        if value != last_value:
            if time - edge > last_time:
                points.append((time - edge, last_value))
            points.append((time, value))

    def _bit(self, start, value):
        """One bit on tdi at start, taken on the rising tclk edge half a period later."""
        self._to(self.tdi, start, float(value))
        edge = start + CLOCK_PERIOD / 2
        self._to(self.tclk, edge, 1.0)
        self._to(self.tclk, start + CLOCK_PERIOD, 0.0)
        return edge - 1 * NS

    def _key(self, start):
        """The key MSB first; returns the time of the edge that takes its last bit."""
        for index in range(KEY_BITS):
            bit = (KEY >> (KEY_BITS - 1 - index)) & 1
            edge = self._bit(start + index * CLOCK_PERIOD, bit)
        return edge

    @property
    def threshold(self):
        return THRESHOLD_UA + (trim_code(self.fuse_code) - 32) * TRIM_LSB_UA

    def _cycle(self, start):
        self._to(self.isns, start + CYCLE_RISE, PEAK_UA, edge=CYCLE_RISE)
        self._to(self.isns, start + CYCLE_RISE + CYCLE_FALL, 0.0, edge=CYCLE_FALL)
        return start + CYCLE_RISE + CYCLE_FALL + CYCLE_REST

    def _power_up(self):
        """First power-up, iref rising with vdd; returns the time at which bias is good."""
        self._to(self.supply, POWER_RAMP, 1.0, edge=POWER_RAMP)
        self._to(self.iref, POWER_RAMP, 2.5, edge=POWER_RAMP)
        self.checks.append(OUT_LOW_AFTER)
        return POWER_RAMP + BIAS_SETTLE

    def _test_mode(self, time, levels):
        """The key, itest at each level in turn, a wrong bit, then rst_n low; returns that time."""
        time += 1 * US
        self._to(self.rst_n, time, 1.0)
        time += RESET_RELEASE
        test_start = self._key(time)
        self.tm_edges.append((test_start, 1))
        time += KEY_BITS * CLOCK_PERIOD + TEST_WAIT
        for level in levels:
            self._to(self.itest, time, level)
            time += TEST_STEP
        wrong = 1 - ((KEY >> (KEY_BITS - 1)) & 1)
        test_stop = self._bit(time, wrong)
        self.tm_edges.append((test_stop, -1))
        self.test_spans.append((test_start, test_stop))
        time += CLOCK_PERIOD + 1 * US
        self._to(self.rst_n, time, 0.0)
        return time

    def _build(self):
        settled = self._power_up()
        time = max(FIRST_CYCLE, settled)

        for _ in range(CYCLES):
            time = self._cycle(time)

        # test mode, itest across the threshold
        time = self._test_mode(time, (8.0, 12.0, 8.0, 0.0))
        time = self._cycle(time)
        time += 1 * US
        self.biased.append((settled, time))

        # fast, then slow power-down, each followed by a power-up with iref late and isns high
        time, settled = self._power_cycle(time, FAST_POWER_DOWN)
        self._to(self.isns, settled + 3 * US, 0.0)
        time = settled + 4 * US
        self.biased.append((settled, time))
        time, settled = self._power_cycle(time, SLOW_POWER_DOWN)
        self.stop = time
        self.biased.append((settled, self.stop))

    def _power_cycle(self, time, fall):
        self._to(self.supply, time + fall, 0.0, edge=fall)
        self._to(self.iref, time + fall, 0.0, edge=fall)
        time += fall + POWER_OFF
        self._to(self.isns, time, PEAK_UA)
        start = time
        self._to(self.supply, start + POWER_RAMP, 1.0, edge=POWER_RAMP)
        self.checks.append(start + OUT_LOW_AFTER)
        bias_on = start + POWER_RAMP + LATE_BIAS
        self._to(self.isns, bias_on, 8.0)
        self._to(self.iref, bias_on + 100 * NS, 2.5, edge=100 * NS)
        settled = bias_on + BIAS_SETTLE
        self.checks.append(settled - 1 * US)
        self._to(self.isns, settled + 500 * NS, 12.0)
        self._to(self.isns, settled + 1500 * NS, 8.0)
        return settled + 3 * US, settled

    def level(self, name, time):
        times, values = zip(*getattr(self, name))
        return float(np.interp(time, times, values))

    def _crossings(self, name):
        points = getattr(self, name)
        found = []
        level = self.threshold
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if (v0 - level) * (v1 - level) < 0:
                found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if v1 > v0 else -1))
        return found

    def _within(self, spans, time):
        return any(start <= time < stop for start, stop in spans)

    def events(self):
        expected = []
        for time, sense in self._crossings("isns"):
            if self._within(self.biased, time) and not self._within(self.test_spans, time):
                expected.append(Event("out", sense, time, NORMAL_WINDOW))
        for time, sense in self._crossings("itest"):
            if self._within(self.biased, time) and self._within(self.test_spans, time):
                expected.append(Event("out", sense, time, TEST_WINDOW))
                expected.append(Event("tout", sense, time, TEST_WINDOW))
        expected += [Event("tm", sense, time, TM_WINDOW) for time, sense in self.tm_edges]
        return sorted(expected, key=lambda event: event.time)


class FusedSchedule(Schedule):
    """Power-up and one buck cycle, then steps across the threshold that FUSE_CODE moves, on isns
    and then on itest in test mode."""

    fuse_code = FUSE_CODE
    raw_name = "zcd_fused.raw"
    command = "python3 -m halic.zcd stimulus --fused"

    def _build(self):
        settled = self._power_up()
        time = self._cycle(max(FIRST_CYCLE, settled))

        low, high = self.threshold - FUSED_STEP_UA, self.threshold + FUSED_STEP_UA
        for level in (low, high, low, 0.0):
            self._to(self.isns, time, level)
            time += TEST_STEP

        self.stop = self._test_mode(time, (low, high, low, 0.0)) + 1 * US
        self.biased.append((settled, self.stop))


def pwl(points, scale):
    body = " ".join(f"{time:.9g} {scale(value)}" for time, value in points)
    return f"pwl({body})"


def stimulus(schedule):
    return "\n".join([
        f"* generated by halic/zcd.py ({schedule.command}); edit the schedule there",
        f"vsupply supply 0 {pwl(schedule.supply, lambda share: '{%g*vdd}' % share)}",
        f"iiref iref_sink 0 {pwl(schedule.iref, lambda value: '%gu' % value)}",
        f"viwave iwave 0 {pwl(schedule.isns, lambda value: '%g' % value)}",
        f"iitest 0 itest {pwl(schedule.itest, lambda value: '%gu' % value)}",
        f"vtclk tclk_drive 0 {pwl(schedule.tclk, lambda share: '{%g*vdd}' % share)}",
        f"vtdi tdi_drive 0 {pwl(schedule.tdi, lambda share: '{%g*vdd}' % share)}",
        f"vrst_n rst_n_drive 0 {pwl(schedule.rst_n, lambda share: '{%g*vdd}' % share)}",
        f".tran 1n {schedule.stop:.9g} 0 {MAX_STEP:.9g}",
        "",
    ])


def check(plot, schedule, vdd):
    """Count missed, extra and late decisions; return (edges seen, errors, notes)."""
    time = np.real(plot.scale)
    level = vdd / 2
    end = time[-1]
    probes = {"out": "v(out)", "tout": "v(tout)", "tm": TM_PROBE}
    edges = {name: waves.crossings(time, plot[probe], level) for name, probe in probes.items()}
    seen = sum(len(found) for found in edges.values())
    unmatched = {name: list(found) for name, found in edges.items()}
    errors = 0
    notes = []

    for event in schedule.events():
        match = None
        for edge in unmatched[event.signal]:
            where, sense = edge
            if sense == event.sense and event.time <= where <= event.time + event.window:
                match = edge
                break
        if match is None:
            errors += 1
            late = "after the run ended" if event.time + event.window > end else "missing or late"
            notes.append(f"{event.describe()}: {late}")
        else:
            unmatched[event.signal].remove(match)

    for name, left in unmatched.items():
        for where, sense in left:
            errors += 1
            notes.append(f"extra {'rising' if sense > 0 else 'falling'} {name} at {where / US:.4f} us")

    # the fused code must be applied at every expected event
    fused = trim_code(schedule.fuse_code)
    bits = [np.real(plot[probe]) for probe in TRIM_PROBES]
    for event in schedule.events():
        if event.time > end:
            continue
        code = sum(1 << (5 - index) for index, bit in enumerate(bits)
                   if np.interp(event.time, time, bit) > level)
        if code != fused:
            errors += 1
            notes.append(f"trim code {code} at {event.time / US:.4f} us, fused code {fused}")

    for when in schedule.checks:
        if when > end:
            errors += 1
            notes.append(f"out not seen at {when / US:.2f} us: the run ended at {end / US:.2f} us")
        elif np.interp(when, time, plot["v(out)"]) > level:
            errors += 1
            notes.append(f"out high at {when / US:.2f} us")

    # out must stay below the live half supply from 0.3 V until bias is good
    supply = np.real(plot["v(vdd)"])
    unbiased = np.ones(len(time), dtype=bool)
    for start, stop in schedule.biased:
        unbiased &= (time < start) | (time >= stop)
    wrong = unbiased & (supply >= RAMP_FLOOR) & (np.real(plot["v(out)"]) > supply / 2)
    if np.any(wrong):
        errors += int(np.count_nonzero(wrong))
        starts = np.nonzero(wrong & ~np.concatenate(([False], wrong[:-1])))[0]
        stops = np.nonzero(wrong & ~np.concatenate((wrong[1:], [False])))[0]
        for first, last in zip(starts, stops):
            notes.append(f"out above v(vdd)/2 without bias from {time[first] / US:.3f} to "
                         f"{time[last] / US:.3f} us, vdd {supply[first]:.2f} to {supply[last]:.2f} V, "
                         f"{last - first + 1} samples")

    # the sense source runs out of headroom where the pin nears vdd
    above = (plot["v(isns)"] > plot["v(vdd)"] - HEADROOM) & (plot["v(vdd)"] > SETTLED_SUPPLY * vdd)
    excursions = int(np.count_nonzero(above[1:] & ~above[:-1]) + (1 if above[0] else 0))
    if excursions:
        errors += excursions
        notes.append(f"isns within {HEADROOM} V of vdd {excursions} times")

    if end < schedule.stop * (1 - 1e-9):
        notes.append(f"run ended at {end / US:.3f} us of {schedule.stop / US:.3f} us")
    return seen, errors, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="zcd bench stimulus and check")
    parser.add_argument("action", choices=("stimulus", "check", "events"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--fused", action="store_true", help="the short run with FUSE_CODE")
    args = parser.parse_args(argv)
    schedule = FusedSchedule() if args.fused else Schedule()
    if args.action == "stimulus":
        sys.stdout.write(stimulus(schedule))
        return 0
    if args.action == "events":
        for event in schedule.events():
            print(event.describe())
        return 0
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        plot = raw.read_one(Path(args.dir) / schedule.raw_name)
        seen, errors, notes = check(plot, schedule, vdd)
    except (raw.RawError, waves.WaveError) as error:
        print(f"zcd: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"zcd: {note}", file=sys.stderr)
    print(f"edges = {seen}")
    print(f"errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

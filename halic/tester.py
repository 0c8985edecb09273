"""Production test of HALIC's trips through the test pad.

The procedure gives the stimulus that the tester plays and reads the recording back with the same
timing, so the tester bench plays exactly this procedure.

    python3 -m halic.tester stimulus                       (the procedure as ngspice sources)
    python3 -m halic.tester measure --dir RUN              (a recording alone)
    python3 -m halic.tester bench                          (command bench, in $SIGNOFF_DIR)
    python3 -m halic.tester trim                           (command bench, in $SIGNOFF_DIR)
"""

import argparse
import math
import os
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from halic import raw, spice, trip, waves
from halic.zcd import CLOCK_PERIOD, KEY, KEY_BITS, NS, THRESHOLD_UA, US, Schedule, pwl, trim_code

# TIMING
RESET_PULSE = 200 * NS
RESET_RELEASE = 100 * NS         # rst_n high to the first key bit
# The pad's 5 pF against the input diode is a pole near 60 ns; 1 us settles a step to 7 uA
# within 1 nA.
POLE_WAIT = 1 * US
RAMP_LOW, RAMP_HIGH = 6.0, 14.0  # uA, dc_trip's span
# The pad pole, the latch at small overdrive and tout's 5 pF lag the force by 0.3 to 0.45 us,
# which at 0.02 uA/us keeps the trips within 0.01 uA of a .dc sweep through itest.
RAMP_RATE = 0.02                 # uA/us
HOLD = 2 * US                    # at each end of the ramp, for the last decision to land
# A step of 250 ns moves the force by 0.005 nA, and the trips agree with 50 ns steps within 5 nA.
MAX_STEP = 250 * NS

# REFERRAL
# The tester's PMU reads the itest pin while it forces. The fixture (pad, ESD and probe) leaks the
# pin voltage over its calibrated resistance, and the datasheet's trips are referred to a sense
# source of the least resistance it allows, which loses the pin voltage over that.
FIXTURE_OHM = 100e6
SOURCE_OHM = 10e6

RECORDING = "tester.raw"

# TRIM
TRIM_KEY = 0xB5
CODE_BITS = 6
CODES = 64
FUSE_CODE = 0                    # blank array, code 32
LSB_UA = 0.040                   # nominal DAC step referred to isns
IREF_UA = 2.5
PARTS = (("high", 2.6), ("low", 2.4))   # iref 4 % either side, uA
# The first run searches the trim's whole reach: centres 32 LSB either side of 10 uA with a
# hysteresis of 0.6 to 1.4 uA. A part outside it cannot be trimmed and is refused.
SEARCH_UP = (9.0, 12.0)
SEARCH_DOWN = (11.0, 8.0)
# The search only picks the code. Five times the ramp rate lags each trip by up to 0.045 uA, in
# opposite senses, so the centre keeps its place and the windows of the second run still hold the
# trips.
SEARCH_RATE = 0.1                # uA/us
# The second run expects each trip moved by the code step at the nominal LSB. The window allows
# for the LSB's spread over the corners and a 4 % iref error, about 2 nA a code.
WINDOW_UA = 0.2
# Before each ramp the force leaves the hysteresis band, so the latch state is known, and tout
# must follow it there, which shows that test mode is still on after the key and the load.
PROBE_HIGH, PROBE_LOW = 14.0, 6.0   # uA, beyond every trip
PROBE_TIME = 1 * US
# The approach to a window is a 2 us slope rather than a step, because the regulated input
# overshoots a step by up to 10 % and could trip the latch before the ramp starts.
APPROACH = 2 * US
# A second run whose centre moved by other than the code step did not take the code.
SHIFT_SHARE = 0.25
SHIFT_FLOOR_UA = 0.03
# A run that loses the step (timestep too small, seen at tt just after a tclk corner of the trim
# load) is repeated with the trapezoidal rule, which carried that run, and then with a tight charge
# tolerance, which carries every edge at about three times the run time.
ATTEMPTS = ("", ".option method=trap", ".option chgtol=1e-16")


class TesterError(ValueError):
    pass


class Procedure:
    """rst_n pulse, key, optional trim load, then up and down ramps of itest.

    up and down are the (start, end) levels of each ramp in uA, and code a trial trim code to
    load after the key. Without them the ramps cover dc_trip's span.
    """

    def __init__(self, up=(RAMP_LOW, RAMP_HIGH), down=(RAMP_HIGH, RAMP_LOW), code=None,
                 approach=1 * NS, max_step=MAX_STEP, probe=False, rate=RAMP_RATE):
        if not up[0] < up[1] or not down[0] > down[1]:
            raise TesterError(f"ramps {up} and {down} do not rise and fall")
        if code is not None and not 0 <= code < CODES:
            raise TesterError(f"trim code {code} is outside 0 to {CODES - 1}")
        self.levels = (tuple(up), tuple(down))
        self.code = code
        self.approach = approach
        self.max_step = max_step
        self.rate = rate
        self.probe = probe
        self.probes = []                    # (start, end, sense) of tout's expected edges
        self.tclk = [(0.0, 0.0)]            # shares of vdd at the buffer inputs
        self.tdi = [(0.0, 0.0)]
        self.rst_n = [(0.0, 0.0)]
        self.itest = [(0.0, 0.0)]           # uA
        self._build()

    def _bit(self, start, value):
        Schedule._to(self.tdi, start, float(value))
        Schedule._to(self.tclk, start + CLOCK_PERIOD / 2, 1.0)
        Schedule._to(self.tclk, start + CLOCK_PERIOD, 0.0)

    def _word(self, start, word, bits):
        for index in range(bits):
            self._bit(start, (word >> (bits - 1 - index)) & 1)
            start += CLOCK_PERIOD
        return start

    def _ramp(self, time, start, end):
        """Move the force to start, wait out the pad pole, and ramp to end; returns the span."""
        if self.force(time) != start:
            time += self.approach - 1 * NS
            Schedule._to(self.itest, time, start, edge=self.approach)
            time += POLE_WAIT
        sweep = abs(end - start) / self.rate * US
        Schedule._to(self.itest, time + sweep, end, edge=sweep)
        return time, time + sweep

    def _build(self):
        # rst_n held low from the start, then the key MSB first
        Schedule._to(self.rst_n, RESET_PULSE, 1.0)
        time = self._word(RESET_PULSE + RESET_RELEASE, KEY, KEY_BITS)

        # trial code after its own key, MSB first
        if self.code is not None:
            time = self._word(time, TRIM_KEY, KEY_BITS)
            time = self._word(time, self.code, CODE_BITS)
        Schedule._to(self.tdi, time, 0.0)

        # Each ramp is reached from outside the hysteresis band (the latch is low at no force,
        # and high after the up ramp's trip), so it starts in a known state.
        time += CLOCK_PERIOD
        if self.probe:
            for level, sense in ((PROBE_HIGH, 1), (PROBE_LOW, -1)):
                Schedule._to(self.itest, time, level)
                self.probes.append((time - 1 * NS, time + PROBE_TIME, sense))
                time += PROBE_TIME
        up, down = self.levels
        self.up = self._ramp(time, *up)
        self.down = self._ramp(self.up[1] + HOLD, *down)
        self.stop = self.down[1] + HOLD

    def force(self, time):
        times, values = zip(*self.itest)
        return float(np.interp(time, times, values))

    def loaded(self):
        """Time of the rising tclk edge that takes the trial code's last bit, or None."""
        if self.code is None:
            return None
        rises = [end for (start, low), (end, high) in zip(self.tclk, self.tclk[1:]) if high > low]
        return rises[-1]

    def stimulus(self):
        share = lambda value: "{%g*vdd}" % value
        return "\n".join([
            "* generated by halic/tester.py (python3 -m halic.tester stimulus); edit the procedure there",
            f"iitest 0 itest {pwl(self.itest, lambda value: '%gu' % value)}",
            f"vtclk tclk_drive 0 {pwl(self.tclk, share)}",
            f"vtdi tdi_drive 0 {pwl(self.tdi, share)}",
            f"vrst_n rst_n_drive 0 {pwl(self.rst_n, share)}",
            f".tran 1n {self.stop:.9g} 0 {self.max_step:.9g}",
            "",
        ])

    def measure(self, plot, vdd):
        """Both trips, in A of the force, from a recording of out and tout, and the pin voltage
        at each as (up, down) in V, or None where the recording holds no v(itest).
        """
        time = np.real(plot.scale)
        level = vdd / 2
        tout = np.real(plot["v(tout)"])
        edges = waves.crossings(time, tout, level)
        for start, end, sense in self.probes:
            inside = [edge for where, edge in edges if start <= where < end]
            if inside != [sense]:
                after = "the trim load" if self.code is not None else "the key"
                force = PROBE_HIGH if sense > 0 else PROBE_LOW
                raise TesterError(f"tout did not follow the force to {force:g} uA after {after}: "
                                  "test mode is off")
        edges = [(where, edge) for where, edge in edges
                 if not any(start <= where < end for start, end, _ in self.probes)]
        if not edges:
            if tout[0] > level:
                raise TesterError("tout stuck high")
            if waves.crossings(time, plot["v(out)"], level):
                raise TesterError("out follows the force but tout never moved: tout stuck low")
            raise TesterError("neither tout nor out moved: the part never entered test mode")

        found = {}
        pins = {}
        for where, sense in edges:
            window = self.up if sense > 0 else self.down
            name = "up" if sense > 0 else "down"
            edge = "rising" if sense > 0 else "falling"
            if not window[0] < where < window[1] + HOLD:
                raise TesterError(f"{edge} tout at {where / US:.3f} us, outside the {name} ramp")
            if name in found:
                raise TesterError(f"more than one {edge} tout in the {name} ramp")
            found[name] = self.force(min(where, window[1])) * 1e-6
            if "v(itest)" in plot.data:
                pins[name] = float(np.interp(where, time, np.real(plot["v(itest)"])))
            if where >= window[1]:
                raise TesterError(f"{edge} tout after the {name} ramp ended: its trip lies beyond "
                                  f"{found[name] * 1e6:g} uA")
        for name in ("up", "down"):
            if name not in found:
                raise TesterError(f"no tout edge in the {name} ramp")
        pin_v = (pins["up"], pins["down"]) if len(pins) == 2 else None
        return trip.Trips(up=found["up"], down=found["down"]), pin_v


def referred(forced, pin_v):
    """Trips of the force referred to the datasheet's sense source, from the pin voltage at each."""
    if pin_v is None:
        raise TesterError("the recording has no v(itest), so the trips cannot be referred")
    for value in pin_v:
        if not 0.0 < value < 2.0:
            raise TesterError(f"itest pin at {value:g} V at a trip, outside any operating point")
    shift = [value / SOURCE_OHM - value / FIXTURE_OHM for value in pin_v]
    return trip.Trips(up=forced.up + shift[0], down=forced.down + shift[1])


def procedure_figures(forced, pin_v):
    """The procedure's trips, referred and as forced, and the pin voltage at each."""
    found = referred(forced, pin_v)
    return {
        "tester_up_ua": found.up * 1e6,
        "tester_down_ua": found.down * 1e6,
        "tester_hyst_ua": found.hysteresis * 1e6,
        "tester_force_up_ua": forced.up * 1e6,
        "tester_force_down_ua": forced.down * 1e6,
        "tester_pin_up_v": pin_v[0],
        "tester_pin_down_v": pin_v[1],
    }


def compare(forced, pin_v, sweeps, vdd, out="v(out)", tout="v(tout)"):
    """The procedure's trips against the dc sweeps' trips in the folder sweeps."""
    sweeps = Path(sweeps)
    found = referred(forced, pin_v)
    normal = trip.from_raw(sweeps / "normal_up.raw", sweeps / "normal_down.raw", out, vdd / 2,
                           (6e-6, 14e-6))
    test = trip.from_raw(sweeps / "test_up.raw", sweeps / "test_down.raw", tout, vdd / 2,
                         (6e-6, 14e-6))
    return {
        **procedure_figures(forced, pin_v),
        "dc_up_ua": normal.up * 1e6,
        "dc_down_ua": normal.down * 1e6,
        "dc_test_up_ua": test.up * 1e6,
        "dc_test_down_ua": test.down * 1e6,
        "tester_err_ua": trip.shift(normal, found),
        "tester_force_err_ua": trip.shift(normal, forced),
        "tester_own_err_ua": trip.shift(test, forced),
        "testmode_shift_ua": trip.shift(normal, test),
    }


def read(procedure, folder, vdd):
    plot = raw.read_one(Path(folder) / RECORDING, stop=procedure.stop)
    return procedure.measure(plot, vdd)


# TRIM STEP

def code_for(centre_ua, applied):
    """Code that moves a centre measured at the applied code to 10 uA, at the nominal LSB."""
    if not math.isfinite(centre_ua):
        raise TesterError(f"centre {centre_ua!r} is not a number")
    code = applied + math.floor((THRESHOLD_UA - centre_ua) / LSB_UA + 0.5)
    if not 0 <= code < CODES:
        raise TesterError(f"centre {centre_ua:.4f} uA at code {applied} needs code {code}, "
                          f"outside 0 to {CODES - 1}")
    return code


def search_procedure():
    return Procedure(up=SEARCH_UP, down=SEARCH_DOWN, approach=APPROACH, max_step=MAX_STEP,
                     probe=True, rate=SEARCH_RATE)


def trimmed_procedure(forced, applied, code):
    """Load code and ramp over windows around the trips that it should give, in A of the force."""
    shift = (code - applied) * LSB_UA
    up = forced.up * 1e6 + shift
    down = forced.down * 1e6 + shift
    return Procedure(up=(up - WINDOW_UA, up + WINDOW_UA), down=(down + WINDOW_UA, down - WINDOW_UA),
                     code=code, approach=APPROACH, max_step=MAX_STEP, probe=True)


def check_load(before, after, applied, code):
    """Refuse a second run whose centre did not move by the code step."""
    expected = (code - applied) * LSB_UA
    moved = (after.centre - before.centre) * 1e6
    if abs(moved - expected) > SHIFT_SHARE * abs(expected) + SHIFT_FLOOR_UA:
        raise TesterError(f"code {code} moved the centre by {moved:+.3f} uA against "
                          f"{expected:+.3f} uA: the trial code did not take effect")


class Bench:
    """halic_top in the pin environment, run through signoff's header and netlist."""

    def __init__(self, folder, header, netlist, root, vdd):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.root = Path(root)
        self.vdd = vdd
        self.cpu = 0.0
        self.retries = []

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], os.getcwd(), float(os.environ["SIGNOFF_VDD"]))
        except KeyError as error:
            raise TesterError(f"{error.args[0]} is not set: the trim step runs inside signoff") from None

    def includes(self, *files):
        """signoff's models and cells, the kit's standard cells, then the project's files."""
        kit = spice.kit_root()
        paths = [self.header, self.netlist, kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"]
        return [f".include {path}" for path in paths + [self.root / name for name in files]]

    def deck(self, title, procedure, iref_ua, option=""):
        return "\n".join([
            title,
            *self.includes("cells/halic.spice", "cells/halic_top.spice", "benches/environment_top.inc"),
            procedure.stimulus(),
            "vsupply supply 0 {vdd}",
            f"iiref iref_sink 0 {iref_ua:g}u",
            option,
            ".control",
            "save v(out) v(tout) v(itest)",
            "run",
            f"write {RECORDING} v(out) v(tout) v(itest)",
            ".endc",
            ".end",
            "",
        ])

    def sweeps_deck(self, title):
        """dc_trip's sweeps on halic through isns, and the same through itest in test mode."""
        return "\n".join([
            title,
            *self.includes("cells/halic.spice", "benches/environment.inc"),
            "vsupply supply 0 {vdd}",
            "isweep 0 isns 6u",
            "itest_sweep 0 itest 0",
            f"iiref iref_sink 0 {IREF_UA:g}u",
            "vmode mode 0 0",
            "etm tm_drive 0 mode 0 {vdd}",
            ".control",
            "save v(out) v(tout)",
            "dc isweep 6u 14u 2n",
            "write normal_up.raw v(out)",
            "dc isweep 14u 6u -2n",
            "write normal_down.raw v(out)",
            "alter isweep dc = 0",
            "alter vmode dc = 1",
            "dc itest_sweep 6u 14u 2n",
            "write test_up.raw v(tout)",
            "dc itest_sweep 14u 6u -2n",
            "write test_down.raw v(tout)",
            ".endc",
            ".end",
            "",
        ])

    def sweeps(self, name):
        """Run the sweeps on halic alone, so that the controller's cells are not solved at each
        point, and return the folder that holds their raw files."""
        folder = self.folder / name
        started = clock.process_time()
        children = os.times()
        try:
            spice.run(self.sweeps_deck("HALIC trips by dc sweeps on halic, beside the tester procedure"),
                      folder, timeout=3600, init=False)
        except spice.SpiceError as error:
            raise TesterError(str(error)) from None
        finally:
            now = os.times()
            self.cpu += (now.children_user - children.children_user
                         + now.children_system - children.children_system
                         + clock.process_time() - started)
        return folder

    def measure(self, name, title, procedure, iref_ua):
        """Run one procedure on the part and read its trips, forced and referred."""
        folder = self.folder / name
        started = clock.process_time()
        children = os.times()
        try:
            for attempt, option in enumerate(ATTEMPTS, 1):
                try:
                    spice.run(self.deck(title, procedure, iref_ua, option), folder, timeout=3600,
                              init=False)
                    break
                except spice.SpiceError as error:
                    log = folder / "run.log"
                    lost = log.is_file() and re.search("timestep too small", log.read_text(), re.I)
                    if attempt == len(ATTEMPTS) or not lost:
                        raise TesterError(str(error)) from None
                    self.retries.append(f"{name} {option or 'default options'}")
        finally:
            now = os.times()
            self.cpu += (now.children_user - children.children_user
                         + now.children_system - children.children_system
                         + clock.process_time() - started)
        return read(procedure, folder, self.vdd)


def trim_part(bench, name, iref_ua):
    """Measure at the fused code, load the centring code and measure again."""
    applied = trim_code(FUSE_CODE)
    search = search_procedure()
    forced, pin_v = bench.measure(f"{name}_fused", f"HALIC tester trim step, {name} part at the fused code",
                                  search, iref_ua)
    before = referred(forced, pin_v)
    code = code_for(before.centre * 1e6, applied)

    trimmed = trimmed_procedure(forced, applied, code)
    try:
        forced_after, pin_after = bench.measure(f"{name}_trimmed",
                                                f"HALIC tester trim step, {name} part at code {code}",
                                                trimmed, iref_ua)
    except TesterError as error:
        raise TesterError(f"{name} part with code {code} loaded: {error}") from None
    after = referred(forced_after, pin_after)
    check_load(before, after, applied, code)
    return {
        f"{name}_untrimmed_ua": before.centre * 1e6,
        f"{name}_code": code,
        f"{name}_trimmed_ua": after.centre * 1e6,
        f"{name}_trimmed_hyst_ua": after.hysteresis * 1e6,
    }


def trim(bench, parts=PARTS):
    results = {}
    for name, iref_ua in parts:
        results.update(trim_part(bench, name, iref_ua))
    results["trim_err_ua"] = max(abs(results[f"{name}_trimmed_ua"] - THRESHOLD_UA) for name, _ in parts)
    return results


def bench_figures(bench):
    """The procedure on halic_top, then dc_trip's sweeps on halic, compared."""
    procedure = Procedure()
    forced, pin_v = bench.measure("procedure", "HALIC production test procedure on halic_top",
                                  procedure, IREF_UA)
    return compare(forced, pin_v, bench.sweeps("sweeps"), bench.vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description="tester procedure: stimulus and readout")
    parser.add_argument("action", choices=("stimulus", "measure", "bench", "trim"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    procedure = Procedure()
    if args.action == "stimulus":
        sys.stdout.write(procedure.stimulus())
        return 0

    if args.action in ("bench", "trim"):
        try:
            bench = Bench.from_environment()
            results = bench_figures(bench) if args.action == "bench" else trim(bench)
        except (raw.RawError, waves.WaveError, trip.TripError, spice.SpiceError, TesterError) as error:
            print(f"tester: {error}", file=sys.stderr)
            return 1
        for name, value in results.items():
            print(f"{name} = {value:.5f}" if isinstance(value, float) else f"{name} = {value}")
        print(f"tester {args.action}: {bench.cpu:.0f} s of CPU time")
        for retry in bench.retries:
            print(f"tester {args.action}: {retry} lost the step, repeated")
        return 0

    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    folder = Path(args.dir)
    try:
        forced, pin_v = read(procedure, folder, vdd)
        results = procedure_figures(forced, pin_v)
    except (raw.RawError, waves.WaveError, trip.TripError, TesterError) as error:
        print(f"tester: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

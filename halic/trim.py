import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from halic import raw, trip

CODES = 64
UNTRIMMED = 32
LSB_UA = 0.040                   # nominal, referred to isns
NOMINAL_UA = 10.0
UNTRIMMED_SPAN = (6e-6, 14e-6)
UNTRIMMED_STEP = 20e-9           # largest step of the sweeps at code 32
FINE_STEP = 5e-9                 # largest step of the other sweeps
DRIFT_PASSES = {"cold": -40.0, "hot": 125.0}    # pass and its temperature in C
CODE_TOLERANCE = 1e-6
TIE = 1e-11                      # A; trips on a sweep grid often tie exactly, and then either code may be picked


class TrimError(ValueError):
    pass


@dataclass
class Sweep:
    code: int
    current: np.ndarray
    output: np.ndarray


@dataclass
class Pair:
    code: int
    trips: trip.Trips


def segments(plot, name):
    """The sweeps of a raw file, one for each trim code of an outer sweep of the code."""
    levels = np.real(plot["v(trim_code)"])
    codes = np.round(levels)
    if np.max(np.abs(levels - codes)) > CODE_TOLERANCE or np.min(codes) < 0 or np.max(codes) >= CODES:
        raise TrimError(f"{name}: the trim code is not a code from 0 to {CODES - 1} "
                        f"({np.min(levels):.6g} to {np.max(levels):.6g})")
    edges = np.concatenate(([0], np.nonzero(np.diff(codes))[0] + 1, [len(codes)]))
    found = [Sweep(int(codes[begin]), np.real(plot.scale[begin:end]), np.real(plot["v(out)"][begin:end]))
             for begin, end in zip(edges[:-1], edges[1:])]
    if len({sweep.code for sweep in found}) != len(found):
        raise TrimError(f"{name}: a code comes back after another code")
    return found


def pair(up, down, name, level, span=None, finest=None):
    """Trips of an up and a down sweep at one code.

    Each sweep must start outside the hysteresis band (the up sweep below the falling trip, the
    down sweep above the rising trip), so that its first point has one latch state.
    """
    if up.code != down.code:
        raise TrimError(f"{name}: the up sweep is at code {up.code} and the down sweep at {down.code}")
    where = {}
    for sweep, wanted in ((up, "up"), (down, "down")):
        label = f"{name} {wanted} sweep at code {sweep.code}"
        try:
            where[wanted], direction = trip.sweep_trip(sweep.current, sweep.output, level, span)
        except trip.TripError as error:
            raise TrimError(f"{label}: {error}") from None
        if direction != wanted:
            raise TrimError(f"{label} runs {direction}")
        step = float(np.max(np.abs(np.diff(sweep.current))))
        if finest is not None and step > finest * (1 + 1e-6):
            raise TrimError(f"{label}: step {step:.4g} A, coarser than {finest:.4g} A")
    if not up.current[0] < where["down"]:
        raise TrimError(f"{name} at code {up.code}: the up sweep starts at {up.current[0] * 1e6:.4f} uA, "
                        f"not below the falling trip {where['down'] * 1e6:.4f} uA")
    if not down.current[0] > where["up"]:
        raise TrimError(f"{name} at code {up.code}: the down sweep starts at {down.current[0] * 1e6:.4f} uA, "
                        f"not above the rising trip {where['up'] * 1e6:.4f} uA")
    return Pair(up.code, trip.Trips(up=where["up"], down=where["down"]))


def read_pass(folder, name, level, span=None, finest=None):
    """Pairs of one pass ({code: pair}) from its files NAME_up.raw and NAME_down.raw."""
    found = {}
    for direction in ("up", "down"):
        try:
            plot = raw.read_one(Path(folder) / f"{name}_{direction}.raw")
        except raw.RawError as error:
            raise TrimError(str(error)) from None
        found[direction] = segments(plot, f"{name} {direction} sweep")
    codes = [[sweep.code for sweep in found[direction]] for direction in ("up", "down")]
    if codes[0] != codes[1]:
        raise TrimError(f"{name}: the up sweeps are at codes {codes[0]} and the down sweeps at {codes[1]}")
    return {up.code: pair(up, down, name, level, span, finest) for up, down in zip(found["up"], found["down"])}


def read_single(folder, name, level, span=None, finest=None):
    found = read_pass(folder, name, level, span, finest)
    if len(found) != 1:
        raise TrimError(f"{name}: the sweeps run at {len(found)} codes, not one")
    return next(iter(found.values()))


def clamp(code):
    return min(max(code, 0), CODES - 1)


def centring_codes(centre):
    """Code that brings a centre (in A) at code 32 to 10 uA with the nominal LSB.

    A centre within TIE of half an LSB rounds either way, so both codes are returned then.
    """
    lsb = LSB_UA * 1e-6
    offset = (NOMINAL_UA * 1e-6 - centre) / lsb
    codes = {math.floor(offset + 0.5 + sign * TIE / lsb) for sign in (-1, 1)}
    return sorted({clamp(UNTRIMMED + code) for code in codes})


def nearest_codes(candidates):
    """Codes whose centres lie nearest 10 uA, within TIE of each other."""
    misses = {code: abs(found.trips.centre - NOMINAL_UA * 1e-6) for code, found in candidates.items()}
    least = min(misses.values())
    return sorted(code for code, miss in misses.items() if miss <= least + TIE)


def trim_figures(untrimmed, candidates, drift):
    """Figures in uA from the pairs of the untrimmed code, the candidate codes and the drift passes.

    The code is picked again from the trips found here, and a deck that swept other candidates or
    applied another code at -40 and 125 C is refused. A drift pass missing from drift is the
    corner's own temperature, whose trimmed pair stands in for it, so at least one must be there.
    """
    if untrimmed.code != UNTRIMMED:
        raise TrimError(f"the untrimmed sweeps are at code {untrimmed.code}, not {UNTRIMMED}")
    centring = centring_codes(untrimmed.trips.centre)
    swept = sorted(candidates)
    if not any(swept == sorted({clamp(code - 1), code, clamp(code + 1)}) for code in centring):
        raise TrimError(f"the deck swept codes {', '.join(map(str, swept))}, but the untrimmed centre "
                        f"{untrimmed.trips.centre * 1e6:.4f} uA gives {' or '.join(map(str, centring))} "
                        f"and its neighbours")
    nearest = nearest_codes(candidates)
    applied = {found.code for found in drift.values()}
    if not applied:
        raise TrimError("the deck ran no drift sweep")
    if len(applied) > 1:
        raise TrimError(f"the deck ran its drift sweeps at codes {', '.join(map(str, sorted(applied)))}")
    code = applied.pop()
    if code not in nearest:
        raise TrimError(f"the deck ran its drift sweeps at code {code}, but the code nearest 10 uA is "
                        f"{' or '.join(map(str, nearest))}")
    trimmed = candidates[code]

    figures = {
        "untrimmed_up_ua": untrimmed.trips.up * 1e6,
        "untrimmed_down_ua": untrimmed.trips.down * 1e6,
        "untrimmed_centre_ua": untrimmed.trips.centre * 1e6,
        "untrimmed_err_ua": untrimmed.trips.centre * 1e6 - NOMINAL_UA,
        "code": code,
        "trimmed_up_ua": trimmed.trips.up * 1e6,
        "trimmed_down_ua": trimmed.trips.down * 1e6,
        "trimmed_centre_ua": trimmed.trips.centre * 1e6,
        "trimmed_err_ua": trimmed.trips.centre * 1e6 - NOMINAL_UA,
        "trimmed_hyst_ua": trimmed.trips.hysteresis * 1e6,
        "code_step_ua": (candidates[swept[-1]].trips.centre - candidates[swept[0]].trips.centre) * 1e6
        / (swept[-1] - swept[0]),
    }
    for name in DRIFT_PASSES:
        found = drift.get(name, trimmed)
        centre = found.trips.centre * 1e6
        figures[f"{name}_centre_ua"] = centre
        figures[f"{name}_err_ua"] = centre - NOMINAL_UA
        figures[f"{name}_drift_ua"] = centre - figures["trimmed_centre_ua"]
        figures[f"{name}_hyst_ua"] = found.trips.hysteresis * 1e6
    return figures


def read_run(folder, level, temperature):
    """The pairs of a run; a drift pass at the corner's own temperature is not run by the deck."""
    untrimmed = read_single(folder, "untrimmed", level, UNTRIMMED_SPAN, UNTRIMMED_STEP)
    candidates = read_pass(folder, "candidates", level, finest=FINE_STEP)
    drift = {name: read_single(folder, name, level, finest=FINE_STEP)
             for name, degrees in DRIFT_PASSES.items() if not math.isclose(temperature, degrees)}
    return untrimmed, candidates, drift


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the trim bench from its raw files")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--temp", type=float, help="corner temperature in C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    temperature = args.temp if args.temp is not None else float(os.environ["SIGNOFF_TEMP"])
    try:
        figures = trim_figures(*read_run(args.dir, vdd / 2, temperature))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

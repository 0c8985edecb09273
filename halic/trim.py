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
COARSE_SPAN = (6e-6, 14e-6)
FINE_STEP = 5e-9                 # largest step of a fine sweep
CANDIDATES = ("low", "mid", "high")
DRIFT_PASSES = {"cold": -40.0, "hot": 125.0}    # pass and its temperature in C
CODE_TOLERANCE = 1e-6


class TrimError(ValueError):
    pass


@dataclass
class Pair:
    code: int
    trips: trip.Trips
    step: float


def sweep_code(plot, name):
    """The trim code of a sweep, read from the code source's node."""
    levels = np.real(plot["v(trim_code)"])
    code = round(float(levels[0]))
    if np.max(np.abs(levels - code)) > CODE_TOLERANCE or not 0 <= code < CODES:
        raise TrimError(f"{name}: the trim code is not one code from 0 to {CODES - 1} "
                        f"({np.min(levels):.6g} to {np.max(levels):.6g})")
    return code


def pair(up_plot, down_plot, name, level, span=None, finest=None):
    """Trips of an up and a down sweep at one code.

    Each sweep must start outside the hysteresis band (the up sweep below the falling trip, the
    down sweep above the rising trip), so that its first point has one latch state.
    """
    sweeps = {}
    for plot, wanted in ((up_plot, "up"), (down_plot, "down")):
        scale = np.real(plot.scale)
        try:
            where, direction = trip.sweep_trip(scale, plot["v(out)"], level, span)
        except trip.TripError as error:
            raise TrimError(f"{name} {wanted} sweep: {error}") from None
        if direction != wanted:
            raise TrimError(f"{name}: the {wanted} sweep runs {direction}")
        step = float(np.max(np.abs(np.diff(scale))))
        if finest is not None and step > finest * (1 + 1e-6):
            raise TrimError(f"{name} {wanted} sweep: step {step:.4g} A, coarser than {finest:.4g} A")
        sweeps[wanted] = (sweep_code(plot, f"{name} {wanted} sweep"), where, scale[0], step)
    (up_code, up, up_start, up_step), (down_code, down, down_start, down_step) = \
        sweeps["up"], sweeps["down"]
    if up_code != down_code:
        raise TrimError(f"{name}: the up sweep is at code {up_code} and the down sweep at {down_code}")
    if not up_start < down:
        raise TrimError(f"{name}: the up sweep starts at {up_start * 1e6:.4f} uA, not below the "
                        f"falling trip {down * 1e6:.4f} uA")
    if not down_start > up:
        raise TrimError(f"{name}: the down sweep starts at {down_start * 1e6:.4f} uA, not above the "
                        f"rising trip {up * 1e6:.4f} uA")
    return Pair(up_code, trip.Trips(up=up, down=down), max(up_step, down_step))


def read_pair(folder, name, level, span=None, finest=None):
    try:
        plots = [raw.read_one(Path(folder) / f"{name}_{direction}.raw") for direction in ("up", "down")]
    except raw.RawError as error:
        raise TrimError(str(error)) from None
    return pair(*plots, name, level, span, finest)


def as_measured(value):
    """A trip with the seven digits that the deck's meas keeps."""
    return float(f"{value:.6e}")


def measured_centre(trips):
    return (as_measured(trips.up) + as_measured(trips.down)) / 2


def clamp(code):
    return min(max(code, 0), CODES - 1)


def centring_code(centre):
    """Code that brings a centre (in A) at code 32 to 10 uA with the nominal LSB."""
    return clamp(UNTRIMMED + math.floor((NOMINAL_UA * 1e-6 - centre) / (LSB_UA * 1e-6) + 0.5))


def best_candidate(found):
    """Name of the candidate whose centre is nearest 10 uA; the middle one on a tie.

    found maps 'low', 'mid' and 'high' to pairs.
    """
    best = "mid"
    for name in ("low", "high"):
        if abs(measured_centre(found[name].trips) - NOMINAL_UA * 1e-6) < \
                abs(measured_centre(found[best].trips) - NOMINAL_UA * 1e-6):
            best = name
    return best


def trim_figures(pairs):
    """Figures in uA from the pairs of every pass, keyed by the deck's file names.

    The code is picked again from the trips found here, and a deck that swept other candidates or
    applied another code at -40 and 125 C is refused. A drift pass missing from pairs is the
    corner's own temperature, whose trimmed pair stands in for it.
    """
    coarse, untrimmed = pairs["coarse"], pairs["untrimmed"]
    for name in ("coarse", "untrimmed"):
        if pairs[name].code != UNTRIMMED:
            raise TrimError(f"the {name} sweeps are at code {pairs[name].code}, not {UNTRIMMED}")
    for edge in ("up", "down"):
        fine, rough = getattr(untrimmed.trips, edge), getattr(coarse.trips, edge)
        if abs(fine - rough) > coarse.step + untrimmed.step:
            raise TrimError(f"the untrimmed {edge} trip {fine * 1e6:.4f} uA lies more than a coarse "
                            f"step from the coarse sweep's {rough * 1e6:.4f} uA")

    centring = centring_code(measured_centre(untrimmed.trips))
    expected = {"low": clamp(centring - 1), "mid": centring, "high": clamp(centring + 1)}
    for name in CANDIDATES:
        if pairs[name].code != expected[name]:
            raise TrimError(f"the {name} sweeps are at code {pairs[name].code}; the untrimmed centre "
                            f"{untrimmed.trips.centre * 1e6:.4f} uA gives {expected[name]}")
    trimmed = pairs[best_candidate({name: pairs[name] for name in CANDIDATES})]
    code = trimmed.code
    drift = {name: pairs.get(name, trimmed) for name in DRIFT_PASSES}
    for name, found in drift.items():
        if found.code != code:
            raise TrimError(f"the deck ran its {name} sweeps at code {found.code}, "
                            f"but the code nearest 10 uA is {code}")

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
    }
    low, high = pairs["low"], pairs["high"]
    if high.code > low.code:
        figures["code_step_ua"] = (high.trips.centre - low.trips.centre) * 1e6 / (high.code - low.code)
    for name, found in drift.items():
        centre = found.trips.centre * 1e6
        figures[f"{name}_centre_ua"] = centre
        figures[f"{name}_err_ua"] = centre - NOMINAL_UA
        figures[f"{name}_drift_ua"] = centre - figures["trimmed_centre_ua"]
        figures[f"{name}_hyst_ua"] = found.trips.hysteresis * 1e6
    return figures


def read_run(folder, level, temperature):
    """Pairs of every pass; a drift pass at the corner's own temperature is not run by the deck."""
    pairs = {"coarse": read_pair(folder, "coarse", level, span=COARSE_SPAN)}
    for name in ("untrimmed",) + CANDIDATES:
        pairs[name] = read_pair(folder, name, level, finest=FINE_STEP)
    for name, degrees in DRIFT_PASSES.items():
        if not math.isclose(temperature, degrees):
            pairs[name] = read_pair(folder, name, level, finest=FINE_STEP)
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the trim bench from its raw files")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, help="supply in V (default: $SIGNOFF_VDD)")
    parser.add_argument("--temp", type=float, help="corner temperature in C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    temperature = args.temp if args.temp is not None else float(os.environ["SIGNOFF_TEMP"])
    try:
        figures = trim_figures(read_run(args.dir, vdd / 2, temperature))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

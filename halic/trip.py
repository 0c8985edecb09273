"""Rising and falling trip points of up and down .dc sweeps.

The sweep variable is the source's own current, so the loading of the source resistance by the
input node counts against the comparator. Figures are printed in uA.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from halic import raw, waves


class TripError(ValueError):
    pass


@dataclass
class Trips:
    up: float
    down: float

    @property
    def centre(self):
        return (self.up + self.down) / 2

    @property
    def hysteresis(self):
        return self.up - self.down


def sweep_trip(current, output, level, span=None):
    """The trip of one sweep and its direction ('up' or 'down').

    An up sweep must show one rising edge of the output and a down sweep one falling edge.
    span is the planned (low, high) range of the sweep; a sweep that does not cover it is cut
    short, and a trip at or beyond its ends is refused.
    """
    current = np.real(np.asarray(current, dtype=float))
    output = np.real(np.asarray(output, dtype=float))
    if len(current) < 3:
        raise TripError("a sweep needs at least three points")
    steps = np.diff(current)
    if np.all(steps > 0):
        direction, sense = "up", 1
    elif np.all(steps < 0):
        direction, sense = "down", -1
    else:
        raise TripError("the sweep variable is not monotonic")
    low, high = min(current[0], current[-1]), max(current[0], current[-1])
    if span is not None:
        tolerance = 1e-6 * (span[1] - span[0])
        if low > span[0] + tolerance or high < span[1] - tolerance:
            raise TripError(f"{direction} sweep covers {low:.6g} to {high:.6g}, short of "
                            f"{span[0]:.6g} to {span[1]:.6g}")
    try:
        edges = waves.crossings(current, output, level)
    except waves.WaveError as error:
        raise TripError(str(error)) from None
    if not edges:
        tripped = (output[0] > level) == (sense > 0)
        if tripped:
            raise TripError(f"{direction} sweep starts tripped: the trip lies outside the swept "
                            f"range, before {current[0]:.6g}")
        raise TripError(f"no crossing in the {direction} sweep from {current[0]:.6g} to "
                        f"{current[-1]:.6g}")
    if len(edges) > 1:
        places = ", ".join(f"{where:.6g}" for where, _ in edges[:4])
        raise TripError(f"chatter: {len(edges)} crossings in the {direction} sweep ({places})")
    where, edge = edges[0]
    if edge != sense:
        wrong = "falling" if edge < 0 else "rising"
        raise TripError(f"{wrong} output in the {direction} sweep at {where:.6g}")
    first_step = abs(current[1] - current[0])
    if abs(where - current[0]) <= first_step or abs(where - current[-1]) <= first_step:
        raise TripError(f"trip {where:.6g} at the end of the swept range {low:.6g} to {high:.6g}")
    return where, direction


def trips(first, second, level, span=None):
    """Trips of two sweeps, each (current, output), given in either order."""
    found = {}
    for current, output in (first, second):
        where, direction = sweep_trip(current, output, level, span)
        if direction in found:
            raise TripError(f"two {direction} sweeps and no {('down', 'up')[direction == 'down']} sweep")
        found[direction] = where
    return Trips(up=found["up"], down=found["down"])


def from_raw(first, second, vector, level, span=None):
    """Trips of two raw files of .dc sweeps whose scale is the source current."""
    sweeps = []
    for path in (first, second):
        try:
            plot = raw.read_one(path)
        except raw.RawError as error:
            raise TripError(str(error)) from None
        sweeps.append((plot.scale, plot[vector]))
    return trips(sweeps[0], sweeps[1], level, span)


def figures(found, prefix="", nominal=10e-6):
    return {
        f"{prefix}trip_up_ua": found.up * 1e6,
        f"{prefix}trip_down_ua": found.down * 1e6,
        f"{prefix}centre_ua": found.centre * 1e6,
        f"{prefix}centre_err_ua": (found.centre - nominal) * 1e6,
        f"{prefix}hyst_ua": found.hysteresis * 1e6,
    }


def shift(normal, test):
    """Largest change of either trip between two pairs of sweeps, in uA."""
    return max(abs(test.up - normal.up), abs(test.down - normal.down)) * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="trips of an up and a down .dc sweep; with four files, the shift between two pairs")
    parser.add_argument("files", nargs="+", help="up and down raw files (either order), or two such pairs")
    parser.add_argument("--vector", nargs="+", default=["v(out)"],
                        help="output vector, or one for each pair")
    parser.add_argument("--level", type=float, help="output threshold in V (default: vdd/2)")
    parser.add_argument("--span", type=float, nargs=2, default=(6e-6, 14e-6))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if len(args.files) not in (2, 4):
        parser.error("give two raw files, or four")
    pairs = [args.files[:2], args.files[2:]] if len(args.files) == 4 else [args.files]
    vectors = args.vector if len(args.vector) == len(pairs) else args.vector[:1] * len(pairs)
    level = args.level
    if level is None:
        level = float(os.environ["SIGNOFF_VDD"]) / 2
    folder = Path(args.dir)
    found = []
    try:
        for (first, second), vector in zip(pairs, vectors):
            found.append(from_raw(folder / first, folder / second, vector, level, args.span))
    except TripError as error:
        print(f"trip: {error}", file=sys.stderr)
        return 1
    results = figures(found[0], "" if len(found) == 1 else "normal_")
    if len(found) == 2:
        results.update(figures(found[1], "test_"))
        results["shift_ua"] = shift(found[0], found[1])
    for name, value in results.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

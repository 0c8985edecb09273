"""Figures of the transient benches, read from their raw files.

Each bench saves a copy of its source waveform as a voltage, 1 V per uA (node iwave), so the
figures refer to the source's own current and its 50 % points.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from halic import raw, waves


class MeasureError(ValueError):
    pass


def edge_delays(time, wave, out, wave_level, out_level):
    """Delay from each crossing of the source wave to the output edge of the same sense.

    The edge must come before the wave's next crossing; an output edge of the wrong sense
    first, or none, is refused.
    """
    steps = waves.crossings(time, wave, wave_level)
    if not steps:
        raise MeasureError("the source wave never crosses its 50 % level")
    edges = waves.crossings(time, out, out_level)
    delays = []
    for index, (start, sense) in enumerate(steps):
        stop = steps[index + 1][0] if index + 1 < len(steps) else time[-1]
        inside = [(where, edge) for where, edge in edges if start <= where < stop]
        name = "rising" if sense > 0 else "falling"
        if not inside:
            raise MeasureError(f"no {name} output edge after the source step at {start:.6g} s")
        where, edge = inside[0]
        if edge != sense:
            raise MeasureError(f"output moved the wrong way after the {name} source step at "
                               f"{start:.6g} s")
        if len(inside) > 1:
            raise MeasureError(f"{len(inside)} output edges after the source step at {start:.6g} s")
        delays.append((sense, where - start))
    return delays


def input_trips(time, wave, out, out_level):
    """Source current at every output edge, as (sense, current in the wave's unit)."""
    edges = waves.crossings(time, out, out_level)
    return [(edge, float(np.interp(where, time, wave))) for where, edge in edges]


def delay_figures(plot, vdd):
    delays = edge_delays(plot.scale, plot["v(iwave)"], plot["v(out)"],
                         (np.max(plot["v(iwave)"]) + np.min(plot["v(iwave)"])) / 2, vdd / 2)
    up = [delay for sense, delay in delays if sense > 0]
    down = [delay for sense, delay in delays if sense < 0]
    if not up or not down:
        raise MeasureError("the delay bench needs a rising and a falling source step")
    return {"up_ns": max(up) * 1e9, "down_ns": max(down) * 1e9, "worst_ns": max(up + down) * 1e9}


def supply_figures(plot, windows):
    """Mean supply current less the iref pin current over each named window, in uA."""
    time = plot.scale
    drawn = plot["i(vmeter_vdd)"] - plot["i(vmeter_iref)"]
    figures = {}
    for name, (start, stop) in windows.items():
        figures[name] = waves.window_mean(time, drawn, start, stop) * 1e6
    figures["idd_ua"] = max(figures.values())
    return figures


def ripple_figures(quiet, rippled, vdd):
    """Largest shift of either trip between a quiet and a rippled ramp, in uA."""
    found = []
    for plot in (quiet, rippled):
        trips = input_trips(plot.scale, plot["v(iwave)"], plot["v(out)"], vdd / 2)
        rising = [current for sense, current in trips if sense > 0]
        falling = [current for sense, current in trips if sense < 0]
        if len(rising) != 1 or len(falling) != 1:
            raise MeasureError(f"expected one rising and one falling output edge, found "
                               f"{len(rising)} and {len(falling)}")
        found.append((rising[0], falling[0]))
    (quiet_up, quiet_down), (ripple_up, ripple_down) = found
    return {
        "trip_up_ua": quiet_up,
        "trip_down_ua": quiet_down,
        "ripple_up_ua": ripple_up,
        "ripple_down_ua": ripple_down,
        "shift_ua": max(abs(ripple_up - quiet_up), abs(ripple_down - quiet_down)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the transient benches")
    parser.add_argument("bench", choices=("delay", "supply", "ripple"))
    parser.add_argument("--stop", type=float, required=True, help="planned stop time of each run (s)")
    parser.add_argument("--window", nargs=3, action="append", metavar=("NAME", "START", "STOP"),
                        default=[], help="supply: a named averaging window")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        if args.bench == "delay":
            figures = delay_figures(raw.read_one(folder / "delay.raw", stop=args.stop), vdd)
        elif args.bench == "supply":
            if not args.window:
                raise MeasureError("the supply bench needs at least one window")
            windows = {name: (float(start), float(stop)) for name, start, stop in args.window}
            figures = supply_figures(raw.read_one(folder / "supply.raw", stop=args.stop), windows)
        else:
            figures = ripple_figures(raw.read_one(folder / "quiet.raw", stop=args.stop),
                                     raw.read_one(folder / "rippled.raw", stop=args.stop), vdd)
    except (raw.RawError, waves.WaveError, MeasureError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

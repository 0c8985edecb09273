"""Figures of the transient benches, read from their raw files.

Each bench saves a copy of its source waveform as a voltage, 1 V per uA (node iwave), so the
figures refer to the source's own current and its 50 % points.
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from halic import raw, trip, waves
from halic.zcd import RAMP_FLOOR


class MeasureError(ValueError):
    pass


# SUPPLY BENCH
SOURCE_TOLERANCE_UA = 0.01       # iwave is 1 V per uA
SETTLED_UA = 0.1                 # the two halves of a held window may differ by this
SETTLED_SHARE = 0.005            # plus this share of the supply current

# PIN STEP BENCH
SETTLE_BAND = 0.02               # share of the pin's step
FINAL_SPAN = 100e-9              # the pin's final level is its mean over this span before the fall
EDGE_GUARD = 5e-9                # kept clear of each source edge

# SUPPLY STEP BENCH
HOLD_INSIDE_UA = 0.2             # each hold sits this far inside its trip
HOLD_TOLERANCE_UA = 0.01         # between the deck's trips and the sweeps' trips found here
SUPPLY_TOLERANCE = 1e-3          # V, a supply excursion starts once vdd leaves its level by this
SLOW_EDGE = 30e-9                # ramps longer than this are the slow (100 ns) edges
MIN_HOLD = 200e-9                # shortest hold of the sense source

# BROWNOUT BENCH
BROWNOUT_PARTS = 3               # dip, power-down and up, dip with the sense current raised

# TRIM DAC BENCH
TRIM_CODES = 64
TRIM_MIDDLE = 32                 # the untrimmed threshold
CODE_TOLERANCE = 1e-6
ITH_METER = "i(vith)"            # from the DAC into the core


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


def _source(time, wave, start, stop):
    """The source copy at both ends of a window, then at every sample inside it."""
    inside = (time > start) & (time < stop)
    return np.concatenate((np.interp([start, stop], time, wave), wave[inside]))


def _level_name(current):
    return f"idd_{current:g}u_ua"


def supply_figures(plot, levels, cycle):
    """Supply current less the iref pin current, in uA, at each held sense current and over a cycle.

    levels maps a sense current in uA to its averaging window (start, stop). cycle is (peak in
    uA, start, stop) of one whole buck cycle. The source copy on iwave must sit at each level
    through its window and go from zero to the peak and back over the cycle, so a window that
    drifted from the stimulus is refused. idd_ua is the worst figure.
    """
    if not levels:
        raise MeasureError("the supply bench needs at least one held sense current")
    if cycle is None:
        raise MeasureError("the supply bench needs a buck cycle")
    time = plot.scale
    wave = plot["v(iwave)"]
    drawn = (plot["i(vmeter_vdd)"] - plot["i(vmeter_iref)"]) * 1e6
    figures = {}

    # HELD LEVELS
    for current, (start, stop) in levels.items():
        mean = waves.window_mean(time, drawn, start, stop)
        if np.max(np.abs(_source(time, wave, start, stop) - current)) > SOURCE_TOLERANCE_UA:
            raise MeasureError(f"the sense source is not held at {current:g} uA from "
                               f"{start:.6g} to {stop:.6g} s")
        middle = (start + stop) / 2
        first = waves.window_mean(time, drawn, start, middle)
        second = waves.window_mean(time, drawn, middle, stop)
        if abs(second - first) > SETTLED_UA + SETTLED_SHARE * abs(second):
            raise MeasureError(f"supply current at {current:g} uA still moving in its window "
                               f"({first:.4g} then {second:.4g} uA)")
        figures[_level_name(current)] = mean

    # BUCK CYCLE
    peak, start, stop = cycle
    mean = waves.window_mean(time, drawn, start, stop)
    source = _source(time, wave, start, stop)
    if max(abs(source[0]), abs(source[1])) > SOURCE_TOLERANCE_UA or \
            abs(np.max(source) - peak) > SOURCE_TOLERANCE_UA:
        raise MeasureError(f"the sense source does not go from 0 to {peak:g} uA and back "
                           f"from {start:.6g} to {stop:.6g} s")
    figures["idd_cycle_ua"] = mean

    figures["idd_ua"] = max(figures.values())
    return figures


def trim_supply_figures(middle, top):
    """The supply figures at the middle code, with the worst at the top code added as idd_top_ua.

    idd_ua becomes the worse of the two codes, and idd_middle_ua keeps the middle code's.
    """
    figures = dict(middle)
    figures["idd_middle_ua"] = middle["idd_ua"]
    figures["idd_top_ua"] = top["idd_ua"]
    figures["idd_ua"] = max(middle["idd_ua"], top["idd_ua"])
    return figures


def trim_dac_figures(plot):
    """Steps and range of the threshold current over the 64 trim codes, from a sweep of the code.

    Steps are in LSB, where the LSB is the mean step from code 0 to code 63. range_low_ua and
    range_high_ua are ith at codes 0 and 63 less ith at the middle code. Either sweep direction is
    read, and each step is named by the upper of its two codes.
    """
    codes = np.real(plot.scale)
    ith = np.real(plot[ITH_METER]) * 1e6
    order = np.argsort(codes)
    codes, ith = codes[order], ith[order]
    if len(codes) != TRIM_CODES or np.max(np.abs(codes - np.arange(TRIM_CODES))) > CODE_TOLERANCE:
        raise MeasureError(f"the sweep must hold each code from 0 to {TRIM_CODES - 1} once, "
                           f"found {len(codes)} points")
    if ith[TRIM_MIDDLE] <= 0:
        raise MeasureError(f"ith at code {TRIM_MIDDLE} is {ith[TRIM_MIDDLE]:.4g} uA, not a "
                           f"current into the core")
    lsb = (ith[-1] - ith[0]) / (TRIM_CODES - 1)
    if lsb <= 0:
        raise MeasureError("ith does not rise from code 0 to the top code")
    steps = np.diff(ith) / lsb
    return {
        "ith_middle_ua": float(ith[TRIM_MIDDLE]),
        "lsb_na": float(lsb * 1e3),
        "step_min_lsb": float(np.min(steps)),
        "step_min_code": int(np.argmin(steps)) + 1,
        "step_max_lsb": float(np.max(steps)),
        "step_max_code": int(np.argmax(steps)) + 1,
        "range_low_ua": float(ith[0] - ith[TRIM_MIDDLE]),
        "range_high_ua": float(ith[-1] - ith[TRIM_MIDDLE]),
    }


def pin_step_figures(plot):
    """Headroom, overshoot and settling of the isns pin after a rising step of the source.

    The source copy on iwave must step up once and then down once. The pin's final level is its
    mean over the last FINAL_SPAN before the fall, and settling is the time from the 50 % point
    of the rising step until the pin last leaves a band of SETTLE_BAND of its step around that
    level. The headroom is the least distance from the pin up to vdd over the whole run.
    """
    time = plot.scale
    pin = np.real(plot["v(isns)"])
    supply = np.real(plot["v(vdd)"])
    wave = plot["v(iwave)"]
    steps = waves.crossings(time, wave, (np.max(wave) + np.min(wave)) / 2)
    if [sense for _, sense in steps] != [1, -1]:
        raise MeasureError(f"the pin step bench needs one rising and then one falling source step, "
                           f"found {len(steps)} steps")
    rise, fall = steps[0][0], steps[1][0]
    held = fall - EDGE_GUARD
    if held - FINAL_SPAN <= rise or rise - EDGE_GUARD < time[0]:
        raise MeasureError("the source levels are too short to find the pin's levels")

    # STEP OF THE PIN
    initial = float(np.interp(rise - EDGE_GUARD, time, pin))
    final = waves.window_mean(time, pin, held - FINAL_SPAN, held)
    step = final - initial
    if step <= 0:
        raise MeasureError(f"the pin did not rise with the source ({initial:.4g} to {final:.4g} V)")

    # OVERSHOOT AND SETTLING
    high = (time >= rise) & (time <= held)
    peak = float(np.max(pin[high]))
    outside = high & (np.abs(pin - final) > SETTLE_BAND * step)
    settled = time[outside][-1] if np.any(outside) else rise

    return {
        "pin_initial_v": initial,
        "pin_final_v": final,
        "pin_peak_v": peak,
        "pin_overshoot_pct": max(peak - final, 0.0) / step * 100,
        "pin_settle_ns": (settled - rise) * 1e9,
        "pin_headroom_v": float(np.min(supply - pin)),
    }


def _judged(plot):
    """Time, out and vdd from the first sample with vdd at RAMP_FLOOR or above."""
    time = np.real(plot.scale)
    out = np.real(plot["v(out)"])
    supply = np.real(plot["v(vdd)"])
    judged = np.nonzero(supply >= RAMP_FLOOR)[0]
    if len(judged) == 0:
        raise MeasureError(f"vdd never reaches {RAMP_FLOOR} V")
    start = judged[0]
    return time[start:], out[start:], supply[start:]


def false_high_samples(plot):
    """Samples of out above v(vdd)/2 once vdd has reached RAMP_FLOOR."""
    _, out, supply = _judged(plot)
    return int(np.count_nonzero(out > supply / 2))


def release_supply(plot):
    """vdd at the last rise of out through v(vdd)/2, which must leave out high to the end."""
    time, out, supply = _judged(plot)
    margin = out - supply / 2
    if margin[-1] <= 0:
        raise MeasureError("out is low at the end of the run")
    rises = [where for where, sense in waves.crossings(time, margin, 0.0) if sense > 0]
    if not rises:
        raise MeasureError(f"out is high from vdd = {RAMP_FLOOR} V on, so no rise is seen")
    return float(np.interp(rises[-1], time, supply))


def powerup_figures(below, above):
    return {"false_high": false_high_samples(below), "release_vdd_v": release_supply(above)}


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


def _holds(time, wave, level):
    """Sample spans (first, last) in which the source copy is held within HOLD_TOLERANCE_UA of
    level for at least MIN_HOLD, so that a ramp passing through the level is not taken."""
    near = np.abs(wave - level) < HOLD_TOLERANCE_UA
    spans, index = [], 0
    while index < len(near):
        if not near[index]:
            index += 1
            continue
        first = index
        while index < len(near) and near[index] and abs(wave[index] - wave[first]) < 1e-6:
            index += 1
        if time[index - 1] - time[first] >= MIN_HOLD:
            spans.append((first, index - 1))
        index = max(index, first + 1)
    return spans


def _excursions(time, supply, first, last):
    """Supply excursions inside samples first..last as (start, ramp) in seconds.

    An excursion starts at the last sample at the hold's own supply level and its ramp lasts
    until the supply first reaches its far level.
    """
    base = supply[first]
    away = np.abs(supply[first:last + 1] - base) > SUPPLY_TOLERANCE
    found, index = [], 0
    while index < len(away):
        if not away[index]:
            index += 1
            continue
        start = first + max(index - 1, 0)
        end = index
        while end < len(away) and away[end]:
            end += 1
        segment = supply[first + index:first + end]
        extreme = segment[np.argmax(np.abs(segment - base))]
        reached = first + index + int(np.argmax(np.abs(segment - extreme) < SUPPLY_TOLERANCE))
        found.append((time[start], time[reached] - time[start]))
        index = end
    return found


def supply_step_figures(plot, trips):
    """False output edges while vdd steps with the sense current held just inside a trip.

    trips are the sweeps' trips in the source copy's unit (uA). Each hold of the source copy at
    HOLD_INSIDE_UA inside a trip must be reached from the side that it keeps: from below for the
    rising trip, with out low, and from above for the falling trip, with out high. Every edge of
    out against v(vdd)/2 from the start of a supply excursion to the start of the next one, or
    the end of the hold, counts as false. Slow and fast ramps are counted apart, and each hold
    needs at least one of each.
    """
    time = np.real(plot.scale)
    wave = np.real(plot["v(iwave)"])
    supply = np.real(plot["v(supply)"])
    decision = np.real(plot["v(out)"]) - np.real(plot["v(vdd)"]) / 2
    edges = waves.crossings(time, decision, 0.0)
    counts = {"slow": 0, "fast": 0}
    for name, level, sense in (("rising", trips.up - HOLD_INSIDE_UA, -1),
                               ("falling", trips.down + HOLD_INSIDE_UA, 1)):
        spans = _holds(time, wave, level)
        if not spans:
            raise MeasureError(f"the sense source is never held within {HOLD_TOLERANCE_UA:g} uA "
                               f"of {level:.4g} uA, {HOLD_INSIDE_UA:g} uA inside the {name} trip")
        speeds = set()
        for first, last in spans:
            if first == 0 or np.sign(wave[first - 1] - wave[first]) != sense:
                raise MeasureError(f"the hold inside the {name} trip at {time[first]:.6g} s is "
                                   f"not reached from {'below' if sense < 0 else 'above'}")
            excursions = _excursions(time, supply, first, last)
            if not excursions:
                continue
            start = excursions[0][0]
            if np.sign(np.interp(start, time, decision)) != sense:
                raise MeasureError(f"out is {'high' if sense < 0 else 'low'} before the supply "
                                   f"steps at {start:.6g} s, inside the {name} trip")
            ends = [begin for begin, _ in excursions[1:]] + [time[last]]
            for (begin, ramp), end in zip(excursions, ends):
                speed = "slow" if ramp > SLOW_EDGE else "fast"
                speeds.add(speed)
                counts[speed] += sum(1 for where, _ in edges if begin <= where < end)
        for speed in ("slow", "fast"):
            if speed not in speeds:
                raise MeasureError(f"no {speed} supply step inside the {name} trip")
    return {
        "trip_up_ua": trips.up,
        "trip_down_ua": trips.down,
        "false_edges": counts["slow"],
        "false_edges_10ns": counts["fast"],
    }


def time_above(time, first, second, start, stop):
    """Time from start to stop in which first and second are both above zero, each taken as
    linear between samples."""
    time = np.real(np.asarray(time, dtype=float))
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s outside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    spans = []
    for wave in (first, second):
        values = np.interp(points, time, np.real(wave))
        before, after = values[:-1], values[1:]
        with np.errstate(divide="ignore", invalid="ignore"):
            cross = np.where(before != after, before / (before - after), 0.0)
        low = np.where(before > 0, 0.0, np.where(after > 0, cross, 1.0))
        high = np.where(after > 0, 1.0, np.where(before > 0, cross, 0.0))
        spans.append((low, high))
    (low_a, high_a), (low_b, high_b) = spans
    share = np.clip(np.minimum(high_a, high_b) - np.maximum(low_a, low_b), 0.0, 1.0)
    return float(np.sum(share * np.diff(points)))


def supply_parts(time, supply):
    """The supply's excursions below its level after the first power-up, as (start, end).

    The level is the highest supply in the run, and an excursion lasts while the supply is more
    than SUPPLY_TOLERANCE below it.
    """
    level = float(np.max(supply))
    edges = waves.crossings(time, supply, level - SUPPLY_TOLERANCE)
    if edges and edges[0][1] > 0:
        edges = edges[1:]
    if len(edges) % 2 or any(sense != (-1 if index % 2 == 0 else 1)
                             for index, (_, sense) in enumerate(edges)):
        raise MeasureError("the supply does not end at its level after every excursion")
    return [(edges[index][0], edges[index + 1][0]) for index in range(0, len(edges), 2)]


def brownout_figures(plot):
    """False highs through a dip and a power-down with the sense current below the trips, and
    the recovery after a dip with it above.

    The supply must leave its level exactly BROWNOUT_PARTS times: a dip, a power-down below
    RAMP_FLOOR with its power-up, and a dip again after the source copy has stepped up.
    false_high_ns is the time of out above v(vdd)/2 with vdd above RAMP_FLOOR, from the start
    of the first dip to the source's step. recovery_us runs from the end of the last dip to the
    last rise of out, which must stay high to the end, and is zero if out never fell.
    """
    time = np.real(plot.scale)
    out = np.real(plot["v(out)"])
    vdd = np.real(plot["v(vdd)"])
    supply = np.real(plot["v(supply)"])
    wave = np.real(plot["v(iwave)"])

    # PARTS
    parts = supply_parts(time, supply)
    if len(parts) != BROWNOUT_PARTS:
        raise MeasureError(f"expected {BROWNOUT_PARTS} supply excursions, found {len(parts)}")
    (dip_start, dip_end), (down_start, down_end), (last_start, last_end) = parts
    inside = (time >= down_start) & (time <= down_end)
    if np.min(supply[inside]) >= RAMP_FLOOR:
        raise MeasureError(f"the second supply excursion stays above {RAMP_FLOOR} V, so it is no "
                           f"power-down")

    # SOURCE STEP
    below, above = np.interp([dip_start, last_start], time, wave)
    if above <= below:
        raise MeasureError(f"the sense source does not rise before the last dip ({below:.4g} then "
                           f"{above:.4g})")
    steps = waves.crossings(time, wave, (below + above) / 2)
    if len(steps) != 1 or not down_end < steps[0][0] < last_start:
        raise MeasureError("the sense source must step up once, between the power-up and the "
                           "last dip")
    step = steps[0][0]

    # FALSE HIGHS
    margin = out - vdd / 2
    powered = vdd - RAMP_FLOOR
    dip_ns = time_above(time, margin, powered, dip_start, down_start) * 1e9
    down_ns = time_above(time, margin, powered, down_start, step) * 1e9

    # RECOVERY
    if margin[-1] <= 0:
        raise MeasureError("out is low at the end of the run")
    after = time >= last_end
    rises = [where for where, sense in waves.crossings(time[after], margin[after], 0.0) if sense > 0]
    recovery = rises[-1] - last_end if rises else 0.0

    return {
        "false_high_dip_ns": dip_ns,
        "false_high_down_ns": down_ns,
        "false_high_ns": dip_ns + down_ns,
        "recovery_us": recovery * 1e6,
    }


def supply_step_trips(folder, vdd):
    """Trips of the bench's own up and down sweeps, in the source copy's unit (uA)."""
    found = trip.from_raw(folder / "up.raw", folder / "down.raw", "v(out)", vdd / 2, (6e-6, 14e-6))
    return trip.Trips(up=found.up * 1e6, down=found.down * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the transient benches")
    parser.add_argument("bench", choices=("delay", "supply", "ripple", "pin_step", "supply_step", "powerup",
                                              "brownout", "trim_dac"))
    parser.add_argument("--stop", type=float, help="planned stop time of each run (s)")
    parser.add_argument("--level", nargs=3, type=float, action="append", metavar=("UA", "START", "STOP"),
                        default=[], help="supply: a held sense current and its averaging window")
    parser.add_argument("--cycle", nargs=3, type=float, metavar=("PEAK_UA", "START", "STOP"),
                        help="supply: the peak and the span of one buck cycle")
    parser.add_argument("--top-code", action="store_true",
                        help="supply: also read supply_top.raw, the run at the top trim code")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    if args.bench != "trim_dac" and args.stop is None:
        parser.error(f"{args.bench} needs --stop")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    try:
        if args.bench == "delay":
            figures = delay_figures(raw.read_one(folder / "delay.raw", stop=args.stop), vdd)
        elif args.bench == "supply":
            levels = {}
            for current, start, stop in args.level:
                if current in levels:
                    raise MeasureError(f"sense current {current:g} uA given twice")
                levels[current] = (start, stop)
            cycle = tuple(args.cycle) if args.cycle else None
            figures = supply_figures(raw.read_one(folder / "supply.raw", stop=args.stop), levels, cycle)
            if args.top_code:
                top = supply_figures(raw.read_one(folder / "supply_top.raw", stop=args.stop), levels, cycle)
                figures = trim_supply_figures(figures, top)
        elif args.bench == "supply_step":
            plot = raw.read_one(folder / "step.raw", stop=args.stop)
            figures = supply_step_figures(plot, supply_step_trips(folder, vdd))
        elif args.bench == "pin_step":
            figures = pin_step_figures(raw.read_one(folder / "pin_step.raw", stop=args.stop))
        elif args.bench == "powerup":
            figures = powerup_figures(raw.read_one(folder / "below.raw", stop=args.stop),
                                      raw.read_one(folder / "above.raw", stop=args.stop))
        elif args.bench == "brownout":
            figures = brownout_figures(raw.read_one(folder / "brownout.raw", stop=args.stop))
        elif args.bench == "trim_dac":
            figures = trim_dac_figures(raw.read_one(folder / "trim_dac.raw"))
        else:
            figures = ripple_figures(raw.read_one(folder / "quiet.raw", stop=args.stop),
                                     raw.read_one(folder / "rippled.raw", stop=args.stop), vdd)
    except (raw.RawError, waves.WaveError, trip.TripError, MeasureError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

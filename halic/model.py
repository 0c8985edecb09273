"""Model of the HALIC core's trips, hysteresis, delay and jitter, from block runs at one corner."""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import asdict, dataclass, fields
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

from halic import raw, spice, trip, waves

NOMINAL_THRESHOLD = 10e-6
SOURCE_RESISTANCE = 10e6         # sense source of every bench
DELAY_LOW = 8e-6                 # delay bench levels
DELAY_HIGH = 12e-6
OVERDRIVES_UA = (0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 5.0, 7.0, 10.0, 15.0, 20.0)
NOISE_LOW_HZ = 1e6               # the buck cycle; slower noise shifts the trip from cycle to cycle
JITTER_NOTE = ("note: jitter_estimate_ps is an estimate from .noise (input-referred noise "
               "current over the latch bandwidth, divided by the overdrive slew)")


class ModelError(RuntimeError):
    pass


@dataclass
class Parameters:
    corner: str
    ith: float                   # threshold mirror output into b, A
    k_sense_up: float            # Mn3 over Mn1 at the voltages of each fold
    k_sense_down: float
    k_threshold_up: float        # Mn4 over Mn2
    k_threshold_down: float
    share_up: float              # share current over k_threshold ith
    share_down: float
    alpha_up: float              # c cross device over the d load at the load's rising-fold bias
    alpha_down: float            # d cross device over the c load at the load's falling-fold bias
    gm_up: float                 # cross device at the node about to fall, over its fold offsets, S
    gm_down: float
    gds_up: float
    gds_down: float
    fold_up: float               # c above d at the rising fold, V
    fold_down: float             # d above c at the falling fold, V
    ceiling_up: float            # load's ceiling above the cross device's at each fold, V
    ceiling_down: float
    off_up: float                # alpha times the other cross device less the falling load, A
    off_down: float
    pin_up: float                # isns pin at each trip, V
    pin_down: float
    tau_a: float                 # settling of the mirror input after a step, s
    lag_a: float                 # dead time of the regulated input before it settles, s
    node_c: float                # latch node capacitances, F
    node_d: float
    swing_up: float              # c above d held at the delay bench's low level, V
    swing_down: float            # d above c held at its high level
    stage_up: float              # steering stage, output gate and buffer after each decision, s
    stage_down: float
    noise: float                 # input-referred rms noise current over the latch bandwidth, A
    latch_bandwidth: float       # Hz

    def check(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name == "corner":
                if not isinstance(value, str) or not value:
                    raise ModelError("parameter corner must be a corner name")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {item.name} is not a finite number: {value!r}")
        for name in ("ith", "k_sense_up", "k_sense_down", "k_threshold_up", "k_threshold_down",
                     "alpha_up", "alpha_down", "tau_a", "node_c", "node_d", "swing_up", "swing_down",
                     "noise", "latch_bandwidth"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive, not {getattr(self, name)!r}")
        for name in ("share_up", "share_down"):
            if not 0 <= getattr(self, name) < 1:
                raise ModelError(f"{name} {getattr(self, name)!r} is outside 0 to 1")
        return self


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: garbled parameter file ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("parameters"), dict):
        raise ModelError(f"{path}: no parameters in the file")
    given = data["parameters"]
    names = {item.name for item in fields(Parameters)}
    missing = sorted(names - set(given))
    unknown = sorted(set(given) - names)
    if missing or unknown:
        raise ModelError(f"{path}: parameters missing {missing}, unknown {unknown}")
    check_runs(path, data.get("runs"))
    return Parameters(**given).check()


# block runs a parameter file must come from, each with the latch nodes held
RUNS = ("latch_table", "fold_point", "ratio", "input", "stage", "noise")


def check_runs(path, runs):
    if not isinstance(runs, dict):
        raise ModelError(f"{path}: no record of the block runs, so the parameters may come from "
                         "a run through the folds")
    for name in RUNS:
        record = runs.get(name)
        if not isinstance(record, dict) or record.get("latch") != "held":
            raise ModelError(f"{path}: the {name} run is not recorded with the latch held")


# TRIPS AND HYSTERESIS

def ideal_trips(ith, alpha, share):
    """Rising and falling trips of the ideal share latch."""
    up = ith + (alpha - 1) * (1 - share) * ith
    down = ith - (1 - 1 / alpha) * (1 - share) * ith
    return up, down


def ideal_hysteresis(ith, alpha, share):
    return (alpha - 1 / alpha) * (1 - share) * ith


def cross_loss(gm, gds, fold, ceiling):
    """Current the cross device falls short of alpha times the load it is compared with.

    At the fold its drain sits fold volts above the load's, and its source ceiling volts below,
    so it loses gds on its drain-source voltage and gm on its gate-source voltage.
    """
    return gds * (fold + ceiling) + gm * ceiling


def latch_trip(ith, gain, reference_gain, share, alpha, loss, off, rising):
    """One trip of the share latch from its mirror ratios at that fold.

    Rising, the sense side must carry alpha times the threshold side less the loss. Falling,
    the threshold side must carry alpha times the sense side less the loss. Near the fold the
    devices that a held state turns off still conduct, and off is the current that this takes
    from the side about to fall.
    """
    shared = share * reference_gain * ith
    latch = reference_gain * ith - shared
    if rising:
        return (shared + alpha * latch - loss - off) / gain
    return (shared + (latch + loss + off) / alpha) / gain


def core_trips(p):
    """Trips in the current into node a, with the gds term and the ceilings' degeneration."""
    loss_up = cross_loss(p.gm_up, p.gds_up, p.fold_up, p.ceiling_up)
    loss_down = cross_loss(p.gm_down, p.gds_down, p.fold_down, p.ceiling_down)
    up = latch_trip(p.ith, p.k_sense_up, p.k_threshold_up, p.share_up, p.alpha_up, loss_up,
                    p.off_up, True)
    down = latch_trip(p.ith, p.k_sense_down, p.k_threshold_down, p.share_down, p.alpha_down,
                      loss_down, p.off_down, False)
    return up, down


def source_trips(p):
    """Trips referred to the sense source's own current, which also feeds its 10 MOhm."""
    up, down = core_trips(p)
    return up + p.pin_up / SOURCE_RESISTANCE, down + p.pin_down / SOURCE_RESISTANCE


def hysteresis(p):
    up, down = source_trips(p)
    return up - down


def gds_term(p):
    """Hysteresis lost to the cross devices' output conductance at c and d."""
    return (p.gds_up * (p.fold_up + p.ceiling_up) / p.k_sense_up
            + p.gds_down * (p.fold_down + p.ceiling_down) / (p.alpha_down * p.k_sense_down))


def trip_error(p):
    up, down = source_trips(p)
    return (up + down) / 2 - NOMINAL_THRESHOLD


# FOLDS
# With c held, the threshold side's balance gives d, and the sense side's balance gives the
# current into node a that holds the latch there. Along that branch the current rises to the
# rising fold, falls through the unstable states to the falling fold and then rises again.

FOLD_STEP = 1e-3                 # spacing of c along the branch, V


@dataclass
class Fold:
    sense: float                 # current into node a, A
    c: float
    d: float


class Branch:
    """Solutions of the latch with c held, on any latch that gives its currents against c and d.

    The latch must offer c_range, d_range and sense_range, source_c(c, d) and source_d(c, d)
    (currents its devices source into each node), pull_c(c, sense) (the sense side's pull with
    sense into node a) and pull_d(d) (the threshold side's pull).
    """

    def __init__(self, latch):
        self.latch = latch
        low, high = latch.c_range
        c = np.arange(high, low, -FOLD_STEP)
        sense = np.array([self.sense(value) for value in c])
        keep = np.isfinite(sense)
        if keep.sum() < 3:
            raise ModelError("the latch balances at no held c")
        self.c, self.current = c[keep], sense[keep]
        self._folds = None

    def d(self, c):
        """d at which the latch current into d meets the threshold side's pull."""
        latch = self.latch

        def balance(d):
            return latch.source_d(c, d) - latch.pull_d(d)

        low, high = latch.d_range
        at_low, at_high = balance(low), balance(high)
        if not (math.isfinite(at_low) and math.isfinite(at_high)) or at_low * at_high > 0:
            return math.nan
        return optimize.brentq(balance, low, high, xtol=1e-10)

    def sense(self, c):
        """Current into node a that holds the latch with c held, where the sense side's pull
        meets the latch current into c."""
        d = self.d(c)
        if math.isnan(d):
            return math.nan
        latch = self.latch
        target = latch.source_c(c, d)

        def balance(sense):
            return latch.pull_c(c, sense) - target

        low, high = latch.sense_range
        if balance(low) * balance(high) > 0:
            return math.nan
        return optimize.brentq(balance, low, high, xtol=1e-16)

    def slope(self, c, step=FOLD_STEP / 10):
        return (self.sense(c + step) - self.sense(c - step)) / (2 * step)

    def fold(self, index):
        """The root of the branch's slope next to one of its samples."""
        low = self.c[min(index + 2, len(self.c) - 1)]
        high = self.c[max(index - 2, 0)]
        try:
            c = optimize.brentq(self.slope, low, high, xtol=1e-9)
        except ValueError:
            c = float(self.c[index])
        return Fold(self.sense(c), c, self.d(c))

    def folds(self):
        """Rising and falling folds. A latch with no fold has one trip, where c meets d."""
        if self._folds is None:
            self._folds = self.find_folds()
        return self._folds

    def find_folds(self):
        rises = np.diff(self.current) > 0
        peaks = [index for index in range(1, len(rises)) if rises[index - 1] and not rises[index]]
        if peaks:
            troughs = [index for index in range(peaks[0] + 1, len(rises))
                       if not rises[index - 1] and rises[index]]
            if troughs:
                return self.fold(peaks[0]), self.fold(troughs[0])
        apart = np.array([c - self.d(c) for c in self.c])
        crossing = np.nonzero(np.sign(apart[1:]) != np.sign(apart[:-1]))[0]
        if not len(crossing):
            raise ModelError("the latch has no fold and c never meets d")
        index = int(crossing[0])
        c = optimize.brentq(lambda value: value - self.d(value), self.c[index + 1], self.c[index])
        meeting = Fold(self.sense(c), c, self.d(c))
        return meeting, meeting

    def held(self, level, upper):
        """Latch nodes held with level into node a: above the rising fold (out low) or below
        the falling fold (out high)."""
        rising, falling = self.folds()
        if upper:
            inside = self.c > rising.c
        else:
            inside = self.c < falling.c
        c, current = self.c[inside], self.current[inside]
        side = np.nonzero(np.sign(current[1:] - level) != np.sign(current[:-1] - level))[0]
        if not len(side):
            raise ModelError(f"the latch holds no state at {level * 1e6:.3f} uA within the held range")
        index = int(side[0])
        c = optimize.brentq(lambda value: self.sense(value) - level, c[index + 1], c[index])
        return c, self.d(c)


# DELAY

def latch_charge(x, gain, overdrive, tau):
    """Charge that k dI [x - tau (1 - exp(-x / tau))] puts on a latch node by x after the trip."""
    return gain * overdrive * (x - tau * (1 - math.exp(-x / tau)))


def latch_time(gain, overdrive, tau, charge):
    if overdrive <= 0:
        return math.inf
    upper = tau + charge / (gain * overdrive)
    while latch_charge(upper, gain, overdrive, tau) < charge:
        upper *= 2
    return optimize.brentq(lambda x: latch_charge(x, gain, overdrive, tau) - charge, 0.0, upper,
                           xtol=1e-15)


def step_delay(p, start, final):
    """Source 50 % point to out for a step from start to final, either direction."""
    up, down = source_trips(p)
    if final > start:
        trip_level, overdrive = up, final - up
        charge = p.node_c * p.swing_up
    else:
        trip_level, overdrive = down, down - final
        charge = p.node_d * p.swing_down
    if overdrive <= 0:
        return math.inf
    reach = (trip_level - start) / (final - start)
    to_trip = p.lag_a - p.tau_a * math.log(1 - reach) if reach > 0 else 0.0
    gain, stage = (p.k_sense_up, p.stage_up) if final > start else (p.k_sense_down, p.stage_down)
    return to_trip + latch_time(gain, overdrive, p.tau_a, charge) + stage


def delay_curve(p, overdrives_ua=OVERDRIVES_UA):
    """Rising delay against the overdrive past the rising trip, from the delay bench's low level."""
    up, _ = source_trips(p)
    return [(overdrive, step_delay(p, DELAY_LOW, up + overdrive * 1e-6))
            for overdrive in overdrives_ua]


def bench_delay(p):
    """Worst of the delay bench's 8 to 12 uA and 12 to 8 uA steps."""
    return max(step_delay(p, DELAY_LOW, DELAY_HIGH), step_delay(p, DELAY_HIGH, DELAY_LOW))


# JITTER ESTIMATE

def jitter_estimate(p, final=DELAY_HIGH):
    """rms trip jitter: input noise current over the slew of the source current at the trip.

    After a step the current into the mirror settles as dI exp(-t / tau_a), so it passes the
    trip at (final - trip) / tau_a.
    """
    up, _ = source_trips(p)
    slew = (final - up) / p.tau_a
    if slew <= 0:
        return math.inf
    return p.noise / slew


def noise_rms(frequency, input_density, output_density, corner):
    """rms input noise current seen through one pole at corner, from NOISE_LOW_HZ up.

    The output noise at the mirror node is integrated and referred back by the transimpedance
    at the low end, because the input-referred density rises above the input's own bandwidth
    where the latch no longer sees it.
    """
    frequency = np.asarray(frequency, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    output_density = np.asarray(output_density, dtype=float)
    inside = frequency >= NOISE_LOW_HZ
    if inside.sum() < 2:
        raise ModelError("the noise run has no points above 1 MHz")
    first = int(np.argmax(inside))
    if input_density[first] <= 0:
        raise ModelError("the noise run gives no input-referred density")
    transimpedance = output_density[first] / input_density[first]
    weighted = output_density[inside] ** 2 / (1 + (frequency[inside] / corner) ** 2)
    band = frequency[inside]
    power = np.sum((weighted[1:] + weighted[:-1]) * np.diff(band)) / 2
    return math.sqrt(power) / transimpedance


def figures(p):
    up, down = source_trips(p)
    return {
        "trip_up_model_ua": up * 1e6,
        "trip_down_model_ua": down * 1e6,
        "trip_error_model_ua": trip_error(p) * 1e6,
        "hyst_model_ua": hysteresis(p) * 1e6,
        "hyst_ideal_ua": ideal_hysteresis(p.ith, math.sqrt(p.alpha_up * p.alpha_down),
                                          (p.share_up + p.share_down) / 2) * 1e6,
        "hyst_gds_ua": gds_term(p) * 1e6,
        "delay_2ua_estimate_ns": bench_delay(p) * 1e9,
        "jitter_estimate_ps": jitter_estimate(p) * 1e12,
    }


# EXTRACTED CORE
# Devices are renumbered by extraction, so each group is found by its gate and its channel nets.

GROUPS = {
    "mn1": ("nmos", "a1", {"a1", "vss"}),
    "mn3": ("nmos", "a1", {"sa", "vss"}),
    "mn2": ("nmos", "b", {"b", "vss"}),
    "mn4": ("nmos", "b", {"sb", "vss"}),
    "share_c": ("pmos", "p", {"sa", "vdd"}),
    "share_d": ("pmos", "p", {"sb", "vdd"}),
    "cascode_c": ("nmos", "vcas", {"c", "sa"}),
    "cascode_d": ("nmos", "vcas", {"d", "sb"}),
    "load_c": ("pmos", "c", {"c", "tc"}),
    "load_d": ("pmos", "d", {"d", "td"}),
    "cross_c": ("pmos", "d", {"c", "tc"}),
    "cross_d": ("pmos", "c", {"d", "td"}),
    "ceiling_c": ("pmos", "pc", {"tc", "vdd"}),
    "ceiling_d": ("pmos", "pc", {"td", "vdd"}),
    "steering_c": ("pmos", "c", {"f", "tc"}),
    "steering_d": ("pmos", "d", {"s", "td"}),
}
PROBES = ("ids", "gm", "gds", "cgg", "cdd")


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    line: str


def ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word for word in words[2:] if "=" not in word]
    raise ModelError(f"no subcircuit {name} in the netlist")


def subcircuit(text, name):
    """Element lines of one subcircuit, continuation lines joined."""
    lines = []
    inside = False
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        words = stripped.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower() == ".ends":
            return lines
        if inside:
            if stripped.startswith("+") and lines:
                lines[-1] += " " + stripped[1:]
            else:
                lines.append(stripped)
    raise ModelError(f"no subcircuit {name} in the netlist")


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ModelError(f"unreadable value {text!r}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise ModelError(f"unknown unit in {text!r}")
    return float(match.group(1)) * scale[suffix]


def devices(lines):
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        model = words[5].lower()
        if model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        sizes = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        found.append(Device(words[0].lower(), model[-4:], words[1].lower(), words[2].lower(),
                            words[3].lower(), value(sizes.get("w", "0")), value(sizes.get("l", "0")),
                            line))
    return found


def groups(found):
    sorted_groups = {}
    for role, (kind, gate, channel) in GROUPS.items():
        members = [device for device in found if device.kind == kind and device.gate == gate
                   and {device.drain, device.source} == channel]
        if not members:
            raise ModelError(f"no {role} device ({kind}, gate {gate}, channel {sorted(channel)}) "
                             "in halic_core")
        sorted_groups[role] = members
    return sorted_groups


def wire_capacitance(lines, node):
    total = 0.0
    for line in lines:
        words = line.split()
        if (words[0][0].lower() == "c" and len(words) >= 4
                and node in (words[1].lower(), words[2].lower())):
            total += value(words[3])
    return total


def probe(device, parameter, instance="xcore"):
    return f"@n.{instance}.{device.name}.nsg13_lv_{device.kind}[{parameter}]"


def vector(device, parameter):
    name = probe(device, parameter)
    return f"i({name})" if parameter == "ids" else name


# OPEN CORE
# The latch nodes c and d become pins of a copy of the extracted core, so that every block run
# holds them with sources and none closes the latch. The cascode drains get pins of their own,
# which splits each node into its feed (mirror, share source and cascode) and its latch side.

OPEN_PINS = ("c", "d", "c_feed", "d_feed")


def open_core(text, found):
    cascodes = {device.name: node for node in ("c", "d") for device in found[f"cascode_{node}"]}
    body = []
    for line in subcircuit(text, "halic_core"):
        words = line.split()
        node = cascodes.get(words[0].lower())
        if node:
            words = ([words[0]] + [f"{node}_feed" if word.lower() == node else word for word in words[1:5]]
                     + words[5:])
        body.append(" ".join(words))
    pins = " ".join(ports(text, "halic_core") + list(OPEN_PINS))
    return "\n".join([f".subckt halic_core_open {pins}"] + body + [".ends halic_core_open", ""])


def held_nets(lines):
    """Nets that voltage sources tie to ground, directly or through other sources."""
    sources = [line.split()[1:3] for line in lines if line[:1].lower() == "v" and len(line.split()) > 2]
    held = {"0", "gnd"}
    grown = True
    while grown:
        grown = False
        for plus, minus in sources:
            plus, minus = plus.lower(), minus.lower()
            if (plus in held) != (minus in held):
                held |= {plus, minus}
                grown = True
    return held


def latch_open(deck):
    """True when the deck instances no whole core and holds every open core's latch nodes."""
    lines = []
    inside = False
    for line in deck.splitlines():
        line = line.strip()
        word = line.split()[0].lower() if line else ""
        if word == ".subckt":
            inside = True
        elif word == ".ends":
            inside = False
        elif line and not inside and not line.startswith(("*", ".")):
            lines.append(line)
    held = held_nets(lines)
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if line[:1].lower() != "x" or len(words) < 2:
            continue
        cell = words[-1].lower()
        if cell == "halic_core" or cell == "halic":
            return False
        if cell == "halic_core_open":
            nets = [word.lower() for word in words[-1 - len(OPEN_PINS):-1]]
            if not all(net in held for net in nets):
                return False
    return True


# BLOCK RUNS

TABLE_LOW = 0.25                 # lowest held latch node, V
TABLE_STEP = 0.01
TABLE_LEVEL = 10e-6              # sense source while the latch nodes are held


class Context:
    def __init__(self, folder, header, netlist, root, corner, vdd):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.root = Path(root)
        self.corner = corner
        self.vdd = vdd
        text = self.netlist.read_text()
        self.core_lines = subcircuit(text, "halic_core")
        self.groups = groups(devices(self.core_lines))
        self.open_core = open_core(text, self.groups)
        for cell in ("halic_thr", "halic_tsw", "halic_obuf"):
            subcircuit(text, cell)
        self.runs = {}

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], os.getcwd(), os.environ["SIGNOFF_CORNER"],
                       float(os.environ["SIGNOFF_VDD"]))
        except KeyError as error:
            raise ModelError(f"{error.args[0]} is not set: the bench runs inside signoff") from None

    def top(self, title):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n{self.open_core}"

    def simulate(self, name, deck):
        folder = self.folder / name
        try:
            spice.run(deck, folder, timeout=1200, init=False)
        except spice.SpiceError as error:
            raise ModelError(str(error)) from None
        return folder

    def run(self, name, deck):
        """A block run of the model, refused if it could close the latch."""
        if not latch_open(deck):
            raise ModelError(f"the {name} run would close the latch")
        folder = self.simulate(name, deck)
        self.runs[name] = {"deck": str(folder / "run.sp"), "latch": "held"}
        return folder


BLOCK_ENVIRONMENT = """vsupply vdd 0 {vdd}
iiref iref 0 2.5u
riref iref 0 50meg
ciref iref 0 0.2p
xthr vdd 0 iref vdd 0 0 0 0 0 ith halic_thr
vmeter_ith ith b 0
risns isns 0 10meg
cisns isns 0 0.2p
ritest itest 0 100meg
citest itest 0 5p
vtm tm 0 0
xtsw vdd 0 isns itest tm a halic_tsw
vhold hold 0 0
cload cmp 0 5f
"""

# The latch and feed sides of each node meet in one driven net, through meters.
SPLIT_CORE = """xcore vdd 0 a b hold cmp c d c_feed d_feed halic_core_open
vc c_drive 0 {c}
vd d_drive 0 {d}
vmeter_c c_drive c 0
vmeter_d d_drive d 0
vmeter_c_feed c_drive c_feed 0
vmeter_d_feed d_drive d_feed 0
"""
HELD_CORE = "xcore vdd 0 a b hold cmp c d c d halic_core_open\n"

FEED_ROLES = ("mn1", "mn3", "mn2", "mn4", "share_c", "share_d")
METERS = ("i(vmeter_c)", "i(vmeter_d)", "i(vmeter_c_feed)", "i(vmeter_d_feed)")


FEED_LEVELS = (6e-6, 7e-6, 8e-6, 9e-6, 10e-6, 11e-6, 12e-6, 13e-6, 14e-6)   # sense source, A


def table_deck(context):
    high = context.vdd
    saved = ["v(c)", "v(d)", "v(isns)", "v(xcore.tc)", "v(xcore.td)", *METERS]
    saved += [probe(device, "ids") for device in context.groups["mn1"]]
    lines = [context.top("HALIC model: latch and feed currents with c and d held").rstrip(),
             BLOCK_ENVIRONMENT.format(vdd=context.vdd) + SPLIT_CORE.format(c=high, d=high),
             f"isweep 0 isns dc {TABLE_LEVEL}", ".control", "save " + " ".join(saved),
             f"dc vc {TABLE_LOW} {high} {TABLE_STEP} vd {TABLE_LOW} {high} {TABLE_STEP}",
             "write table.raw"]
    for index, level in enumerate(FEED_LEVELS):
        lines += [f"alter isweep {level:.9g}", f"dc vc {TABLE_LOW} {high} {TABLE_STEP}", f"write feed{index}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def group_sum(plot, members, parameter, index=None):
    total = sum(np.abs(np.real(plot[vector(device, parameter)])) for device in members)
    return total if index is None else float(total[index])


class Tables:
    """Latch and feed currents over the held grid of c and d, as splines.

    source_c and source_d are the currents the latch side sources into each node, pull_c and
    pull_d what the sense and threshold sides pull from them, against the held node voltage
    and, for the sense side, the current into node a.
    """

    def __init__(self, c, d, source_c, source_d, pull_d, sense, pull_c, tc, td):
        self.c_range = (float(c[0]), float(c[-1]))
        self.d_range = (float(d[0]), float(d[-1]))
        self.sense_range = (float(sense[0]), float(sense[-1]))
        self._source_c = interpolate.RectBivariateSpline(c, d, source_c)
        self._source_d = interpolate.RectBivariateSpline(c, d, source_d)
        self._pull_c = interpolate.RectBivariateSpline(c, sense, pull_c)
        self._tc = interpolate.RectBivariateSpline(c, d, tc)
        self._td = interpolate.RectBivariateSpline(c, d, td)
        self._pull_d = interpolate.CubicSpline(d, pull_d)

    def source_c(self, c, d):
        return float(self._source_c.ev(c, d))

    def source_d(self, c, d):
        return float(self._source_d.ev(c, d))

    def pull_c(self, c, sense):
        return float(self._pull_c.ev(c, sense))

    def pull_d(self, d):
        return float(self._pull_d(d))

    def ceilings(self, c, d):
        return float(self._tc.ev(c, d)), float(self._td.ev(c, d))


def read_tables(context, folder):
    plot = raw.read_one(folder / "table.raw")
    c = np.unique(np.round(np.real(plot["v(c)"]), 9))
    d = np.unique(np.round(np.real(plot["v(d)"]), 9))
    if len(c) * len(d) != len(plot) or len(c) < 4 or len(d) < 4:
        raise ModelError(f"the latch table holds {len(plot)} points, not a grid of c and d")

    # ngspice steps the first source inside the second, so rows are d and columns c
    def grid(values):
        return np.real(np.asarray(values)).reshape(len(d), len(c)).T

    sense, pull_c = [], []
    for index in range(len(FEED_LEVELS)):
        feed = raw.read_one(folder / f"feed{index}.raw")
        if len(feed) != len(c):
            raise ModelError(f"feed sweep {index} holds {len(feed)} points, not {len(c)}")
        sense.append(float(np.mean(group_sum(feed, context.groups["mn1"], "ids"))))
        pull_c.append(np.real(feed["i(vmeter_c_feed)"]))
    if np.any(np.diff(sense) <= 0):
        raise ModelError("the sense mirror's input does not rise with the source")
    tables = Tables(c, d, -grid(plot["i(vmeter_c)"]), -grid(plot["i(vmeter_d)"]),
                    grid(plot["i(vmeter_d_feed)"])[0], np.array(sense), np.array(pull_c).T,
                    grid(plot["v(xcore.tc)"]), grid(plot["v(xcore.td)"]))
    pin = float(np.real(plot["v(isns)"][0]))
    return tables, pin


def solve(context):
    """Folds and held states of the latch, from the run with c and d held."""
    tables, pin = read_tables(context, context.run("latch_table", table_deck(context)))
    branch = Branch(tables)
    rising, falling = branch.folds()
    found = {}
    for name, fold, falling_node in (("up", rising, "c"), ("down", falling, "d")):
        tc, td = tables.ceilings(fold.c, fold.d)
        found[name] = dict(sense=fold.sense, volts=dict(c=fold.c, d=fold.d, tc=tc, td=td),
                           fold=fold.c - fold.d if falling_node == "c" else fold.d - fold.c,
                           ceiling=td - tc if falling_node == "c" else tc - td)
    return branch, found, pin


def point_deck(context, folds, pin):
    saved = ["v(isns)", "i(vmeter_ith)", *METERS]
    saved += [probe(device, parameter) for members in context.groups.values()
              for device in members for parameter in PROBES]
    lines = [context.top("HALIC model: core blocks at the predicted folds, c and d held").rstrip(),
             BLOCK_ENVIRONMENT.format(vdd=context.vdd) + SPLIT_CORE.format(c=context.vdd, d=context.vdd),
             "isweep 0 isns dc 10u", ".control", "save " + " ".join(saved)]
    for name, fold in folds.items():
        volts = fold["volts"]
        lines += [f"alter vc {volts['c']:.9g}", f"alter vd {volts['d']:.9g}",
                  f"alter isweep {fold['sense'] + pin / SOURCE_RESISTANCE:.9g}", "op", f"write {name}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def node_capacitance(plot, groups_at, lines, node):
    gates = {"c": ("load_c", "cross_d", "steering_c"), "d": ("load_d", "cross_c", "steering_d")}[node]
    drains = {"c": ("load_c", "cross_c", "cascode_c"), "d": ("load_d", "cross_d", "cascode_d")}[node]
    total = wire_capacitance(lines, node)
    total += sum(group_sum(plot, groups_at[role], "cgg", 0) for role in gates)
    total += sum(group_sum(plot, groups_at[role], "cdd", 0) for role in drains)
    return total


def point_parameters(context, folds, pin):
    """Mirror ratios, share, threshold current and pin at each fold the model predicts."""
    folder = context.run("fold_point", point_deck(context, folds, pin))
    g = context.groups
    found = {}
    for name in folds:
        plot = raw.read_one(folder / f"{name}.raw")
        ith = abs(float(np.real(plot["i(vmeter_ith)"][0])))
        sense = group_sum(plot, g["mn3"], "ids", 0) / group_sum(plot, g["mn1"], "ids", 0)
        threshold = group_sum(plot, g["mn4"], "ids", 0) / group_sum(plot, g["mn2"], "ids", 0)
        shared = (group_sum(plot, g["share_c"], "ids", 0) + group_sum(plot, g["share_d"], "ids", 0)) / 2
        found[name] = dict(ith=ith, k_sense=sense, k_threshold=threshold, share=shared / (threshold * ith),
                           pin=float(np.real(plot["v(isns)"][0])),
                           node=node_capacitance(plot, g, context.core_lines, "c" if name == "up" else "d"),
                           gm_load=group_sum(plot, g["load_d"], "gm", 0))
    return found


FOLDS = {
    # fold: (node about to fall, other node, cross device, load compared with it)
    "up": ("c", "d", "cross_c", "load_d"),
    "down": ("d", "c", "cross_d", "load_c"),
}
COPIES = ("load", "equal", "drain", "actual", "off_load", "off_cross")


def ratio_deck(context, points):
    """Latch devices copied from the core and biased at the predicted fold voltages.

    load, equal: the compared load and the cross device at the load's bias. drain, actual: the
    cross device with its own drain voltage, then with its own source too. off_load, off_cross:
    the falling node's load and the other node's cross device, which a fold leaves conducting.
    """
    lines = [f"HALIC model: latch devices at the predicted fold voltages\n.include {context.header}",
             f"vsupply vdd 0 {context.vdd}"]
    for fold, point in points.items():
        falling, other, cross, load = FOLDS[fold]
        volts = point["volts"]
        t_falling, t_other = volts["t" + falling], volts["t" + other]
        v_falling, v_other = volts[falling], volts[other]
        copies = [("load", load, t_other, v_other, v_other),
                  ("equal", cross, t_other, v_other, v_other),
                  ("drain", cross, t_other, v_other, v_falling),
                  ("actual", cross, t_falling, v_other, v_falling),
                  ("off_load", f"load_{falling}", t_falling, v_falling, v_falling),
                  ("off_cross", f"cross_{other}", t_other, v_falling, v_other)]
        for label, role, source, gate, drain in copies:
            tag = f"{fold}_{label}"
            lines += [f"vs_{tag} s_{tag} 0 {source:.9g}", f"vg_{tag} g_{tag} 0 {gate:.9g}",
                      f"vd_{tag} d_{tag} 0 {drain:.9g}"]
            channel = {"c": f"d_{tag}", "d": f"d_{tag}", "tc": f"s_{tag}", "td": f"s_{tag}", "vdd": "vdd"}
            for device in context.groups[role]:
                words = device.line.split()
                terminals = [f"g_{tag}" if index == 1 else channel[word.lower()]
                             for index, word in enumerate(words[1:5])]
                lines.append(" ".join([f"x{tag}_{device.name}"] + terminals + words[5:]))
    lines += [".control", "op"]
    lines += [f"print i(vd_{fold}_{label})" for fold in points for label in COPIES]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ratios(context, points):
    """alpha, the secant gds and gm of the cross device over its fold offsets, and the off side."""
    folder = context.run("ratio", ratio_deck(context, points))
    log = (folder / "run.log").read_text()
    found = {}
    for fold, point in points.items():
        current = {}
        for label in COPIES:
            match = re.search(rf"i\(vd_{fold}_{label}\)\s*=\s*([-+0-9.eE]+)", log)
            if not match:
                raise ModelError(f"the ratio run printed no current for the {fold} {label} copy")
            current[label] = abs(float(match.group(1)))
        if current["load"] == 0:
            raise ModelError(f"the {fold} load carries no current at its fold bias")
        alpha = current["equal"] / current["load"]
        drain_offset = point["fold"] + point["ceiling"]
        gds = (current["equal"] - current["drain"]) / drain_offset if drain_offset else 0.0
        gm = (current["drain"] - current["actual"]) / point["ceiling"] if point["ceiling"] else 0.0
        found[fold] = dict(alpha=alpha, gds=gds, gm=gm,
                           off=alpha * current["off_cross"] - current["off_load"])
    return found


def stdcells():
    try:
        library = spice.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    except spice.SpiceError as error:
        raise ModelError(str(error)) from None
    if not library.is_file():
        raise ModelError(f"no sg13g2 standard-cell netlist at {library}")
    return library


INPUT_STOP = 200e-9
INPUT_SOURCE = "pwl(0 8u 20n 8u 21n 10u 200n 10u)"


def input_deck(context, state):
    mirror = [probe(device, "ids") for device in context.groups["mn1"]]
    return (context.top("HALIC model: input settling after a sense step, c and d held")
            + BLOCK_ENVIRONMENT.format(vdd=context.vdd) + HELD_CORE
            + f"vc c 0 {state[0]:.9g}\nvd d 0 {state[1]:.9g}\n"
            + f"isweep 0 isns {INPUT_SOURCE}\n"
            + ".control\nsave " + " ".join(mirror) + "\n"
            + f"tran 50p {INPUT_STOP}\nwrite input.raw\n.endc\n.end\n")


def settling(time, current, start, stop):
    """Time constant and dead time of the mirror input current after a step at start.

    An exponential with a dead time is fitted, since the regulated input's loop takes about
    a nanosecond to turn before the mirror current moves.
    """
    inside = (time >= start) & (time <= stop)
    t = (time[inside] - start) * 1e9
    i = current[inside] * 1e6
    first, last = i[0], i[-1]
    if abs(last - first) < 1e-3:
        raise ModelError("the mirror input did not move after the 8 to 10 uA step")

    def curve(x, tau, lag):
        return first + (last - first) * (1 - np.exp(-np.maximum(x - lag, 0) / tau))

    try:
        (tau, lag), _ = optimize.curve_fit(curve, t, i, p0=(5.0, 1.0),
                                           bounds=((0.01, 0.0), (1000.0, 50.0)))
    except (RuntimeError, ValueError) as error:
        raise ModelError(f"no exponential fits the mirror input settling: {error}") from None
    return float(tau) * 1e-9, float(lag) * 1e-9


def input_parameters(context, state):
    folder = context.run("input", input_deck(context, state))
    plot = raw.read_one(folder / "input.raw", stop=INPUT_STOP)
    time = np.real(plot.scale)
    current = sum(np.abs(np.real(plot[vector(device, "ids")])) for device in context.groups["mn1"])
    tau, lag = settling(time, current, 20.5e-9, 199e-9)
    return dict(tau_a=tau, lag_a=lag)


STAGE_SETTLE = 40e-9             # held time before and after each edge


def edge_source(start, end, rise, fall):
    """Held at start, to end over rise, back over fall."""
    back = 2 * STAGE_SETTLE + rise
    return (f"pwl(0 {start:.9g} {STAGE_SETTLE:.9g} {start:.9g} {STAGE_SETTLE + rise:.9g} {end:.9g} "
            f"{back:.9g} {end:.9g} {back + fall:.9g} {start:.9g})")


def stage_stop(rise, fall):
    return 3 * STAGE_SETTLE + rise + fall


def stage_deck(context, low_state, high_state, rise, fall):
    """Steering stage, output gate and buffer with c and d driven through the latch's edges."""
    (c_low, d_low), (c_high, d_high) = low_state, high_state
    return (context.top("HALIC model: steering stage and buffer, c and d driven").rstrip() + "\n"
            + f".include {stdcells()}\n"
            + BLOCK_ENVIRONMENT.format(vdd=context.vdd) + HELD_CORE
            + f"vc c 0 {edge_source(c_low, c_high, rise, fall)}\n"
            + f"vd d 0 {edge_source(d_low, d_high, rise, fall)}\n"
            + "isweep 0 isns dc 10u\n"
            + "xobuf vdd 0 cmp tm out tout halic_obuf\nxout_load out_b out vdd 0 sg13g2_inv_1\n"
            + "cout_wire out 0 5f\nctout_pad tout 0 5p\n"
            + ".control\nsave v(out) v(c) v(d)\n"
            + f"tran 50p {stage_stop(rise, fall):.9g}\nwrite stage.raw\n.endc\n.end\n")


def stage_delays(time, c, d, out, vdd):
    """Latch decision (c crossing d) to out crossing vdd/2, for the rising and the falling output."""
    decisions = waves.crossings(time, c - d, 0.0)
    edges = waves.crossings(time, out, vdd / 2)
    delays = {}
    for where, sense in decisions:
        after = [edge for edge, edge_sense in edges if edge > where and edge_sense == -sense]
        if after:
            delays.setdefault("up" if sense < 0 else "down", after[0] - where)
    if len(delays) < 2:
        raise ModelError("the stage run shows out rising or falling after no decision")
    return delays["up"], delays["down"]


def stage_parameters(context, low_state, high_state, rise, fall):
    folder = context.run("stage", stage_deck(context, low_state, high_state, rise, fall))
    plot = raw.read_one(folder / "stage.raw", stop=stage_stop(rise, fall))
    up, down = stage_delays(np.real(plot.scale), np.real(plot["v(c)"]), np.real(plot["v(d)"]),
                            np.real(plot["v(out)"]), context.vdd)
    return dict(stage_up=up, stage_down=down)


def noise_deck(context, level, state):
    return (context.top("HALIC model: input-referred noise of the sense path, c and d held")
            + BLOCK_ENVIRONMENT.format(vdd=context.vdd) + HELD_CORE
            + f"vc c 0 {state[0]:.9g}\nvd d 0 {state[1]:.9g}\n"
            + f"isweep 0 isns dc {level:.9g} ac 1\n"
            + ".control\nnoise v(xcore.a1) isweep dec 20 1k 100g\n"
            + "setplot noise1\nwrite noise.raw all\n.endc\n.end\n")


def noise_parameters(context, level, state, bandwidth):
    folder = context.run("noise", noise_deck(context, level, state))
    plot = raw.read_one(folder / "noise.raw")
    frequency = np.real(plot.scale)
    density = np.abs(np.real(plot["inoise_spectrum"]))
    output = np.abs(np.real(plot["onoise_spectrum"]))
    return dict(noise=float(noise_rms(frequency, density, output, bandwidth)), latch_bandwidth=bandwidth)


# WHOLE-CIRCUIT HYSTERESIS
# dc_trip's own sweep, for the comparison only. The model never reads it.

def dc_trip_deck(context):
    deck = (context.root / "benches/dc_trip.sp").read_text()
    lines = deck.splitlines()
    cells = f".include {context.root}/cells/halic.spice"
    body = []
    for line in lines[1:]:
        if line.strip().lower().startswith(".include") and "cells/halic.spice" in line:
            body += [f".include {context.header}", f".include {context.netlist}",
                     f".include {stdcells()}", cells]
        else:
            body.append(line.replace("$ROOT", str(context.root)))
    return "\n".join([lines[0]] + body) + "\n"


def transistor_hysteresis(context):
    folder = context.simulate("dc_trip", dc_trip_deck(context))
    return trip.from_raw(folder / "up.raw", folder / "down.raw", "v(out)", context.vdd / 2,
                         (6e-6, 14e-6))


# BENCH

def edge_time(p, rising):
    """Time the latch takes to swap its nodes once c meets d, at the bench's 2 uA step.

    The nodes are taken to move at the rate the charge budget reaches when c meets d.
    """
    up, down = source_trips(p)
    if rising:
        gain, overdrive, node, swing = p.k_sense_up, DELAY_HIGH - up, p.node_c, p.swing_up
    else:
        gain, overdrive, node, swing = p.k_sense_down, down - DELAY_LOW, p.node_d, p.swing_down
    x = latch_time(gain, overdrive, p.tau_a, node * swing)
    rate = gain * overdrive * (1 - math.exp(-x / p.tau_a)) / node
    return (p.swing_up + p.swing_down) / rate


def parameters(context):
    branch, found, pin = solve(context)
    point = point_parameters(context, found, pin)
    latch = ratios(context, found)

    # held states at the delay bench's levels
    low_state = branch.held(DELAY_LOW - pin / SOURCE_RESISTANCE, upper=True)
    high_state = branch.held(DELAY_HIGH - pin / SOURCE_RESISTANCE, upper=False)
    measured = dict(
        ith=point["up"]["ith"],
        k_sense_up=point["up"]["k_sense"], k_sense_down=point["down"]["k_sense"],
        k_threshold_up=point["up"]["k_threshold"], k_threshold_down=point["down"]["k_threshold"],
        share_up=point["up"]["share"], share_down=point["down"]["share"],
        alpha_up=latch["up"]["alpha"], alpha_down=latch["down"]["alpha"],
        gm_up=latch["up"]["gm"], gm_down=latch["down"]["gm"],
        gds_up=latch["up"]["gds"], gds_down=latch["down"]["gds"],
        off_up=latch["up"]["off"], off_down=latch["down"]["off"],
        fold_up=found["up"]["fold"], fold_down=found["down"]["fold"],
        ceiling_up=found["up"]["ceiling"], ceiling_down=found["down"]["ceiling"],
        pin_up=point["up"]["pin"], pin_down=point["down"]["pin"],
        node_c=point["up"]["node"], node_d=point["down"]["node"],
        swing_up=low_state[0] - low_state[1], swing_down=high_state[1] - high_state[0],
    )
    measured.update(input_parameters(context, low_state))
    draft = Parameters(corner=context.corner, stage_up=0.0, stage_down=0.0, noise=1.0,
                       latch_bandwidth=1.0, **measured).check()
    measured.update(stage_parameters(context, low_state, high_state, edge_time(draft, True),
                                     edge_time(draft, False)))

    bandwidth = point["up"]["gm_load"] / (2 * math.pi * measured["node_c"])
    _, down = source_trips(draft)
    level = down - 0.5e-6
    measured.update(noise_parameters(context, level,
                                     branch.held(level - pin / SOURCE_RESISTANCE, upper=True), bandwidth))
    solution = {name: dict(sense_ua=fold["sense"] * 1e6, **fold["volts"]) for name, fold in found.items()}
    return Parameters(corner=context.corner, **measured).check(), solution


def write_file(path, p, runs, folds=None, extra=None):
    data = {"parameters": asdict(p),
            "runs": runs,
            "delay_curve": [{"overdrive_past_trip_ua": overdrive, "delay_ns": delay * 1e9}
                            for overdrive, delay in delay_curve(p)],
            "figures": figures(p)}
    if folds:
        data["folds"] = folds
    if extra:
        data["transistors"] = extra
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def print_figures(values):
    for name, number in values.items():
        print(f"{name} = {number:.5g}")
    print(JITTER_NOTE)


def bench():
    context = Context.from_environment()
    p, folds = parameters(context)
    values = figures(p)
    runs = dict(context.runs)
    try:
        found = transistor_hysteresis(context)
    except trip.TripError as error:
        # The run finished but its sweeps give no trips, so the comparison figures are left
        # out and the agreement row fails as not measured, while the model's own stand.
        write_file(context.folder / "model.json", p, runs, folds)
        print_figures(values)
        print(f"model: dc_trip gave no trips ({error}), so hyst_tran_ua and hyst_err_pct are "
              "not given", file=sys.stderr)
        return 0
    tran = found.hysteresis * 1e6
    values["hyst_tran_ua"] = tran
    values["hyst_err_pct"] = abs(values["hyst_model_ua"] - tran) / abs(tran) * 100 if tran else math.inf
    values["trip_error_tran_ua"] = ((found.up + found.down) / 2 - NOMINAL_THRESHOLD) * 1e6
    write_file(context.folder / "model.json", p, runs, folds,
               {"trip_up_ua": found.up * 1e6, "trip_down_ua": found.down * 1e6, "hyst_ua": tran})
    print_figures(values)
    return 0


def predict(path):
    p = load(path)
    print_figures(figures(p))
    for overdrive, delay in delay_curve(p):
        print(f"overdrive {overdrive:g} uA past the rising trip: {delay * 1e9:.2f} ns (estimate)")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="HALIC core model")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="block simulations at the signoff corner, then the model")
    reading = commands.add_parser("predict", help="predictions from a parameter file")
    reading.add_argument("file")
    args = parser.parse_args(argv)
    try:
        return bench() if args.command == "bench" else predict(args.file)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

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
from scipy import optimize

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
    return Parameters(**given).check()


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


# BLOCK DECKS

SWEEP = (7e-6, 13e-6, 2e-9)      # sense source, A; wide enough for a latch ratio far off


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
        for cell in ("halic_thr", "halic_tsw", "halic_obuf"):
            subcircuit(text, cell)

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], os.getcwd(), os.environ["SIGNOFF_CORNER"],
                       float(os.environ["SIGNOFF_VDD"]))
        except KeyError as error:
            raise ModelError(f"{error.args[0]} is not set: the bench runs inside signoff") from None

    def top(self, title):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n"

    def run(self, name, deck):
        folder = self.folder / name
        try:
            spice.run(deck, folder, timeout=1200, init=False)
        except spice.SpiceError as error:
            raise ModelError(str(error)) from None
        return folder


BLOCK_ENVIRONMENT = """vsupply vdd 0 {vdd}
iiref iref 0 2.5u
riref iref 0 50meg
ciref iref 0 0.2p
xthr vdd 0 iref ith halic_thr
vmeter_ith ith b 0
risns isns 0 10meg
cisns isns 0 0.2p
ritest itest 0 100meg
citest itest 0 5p
vtm tm 0 0
xtsw vdd 0 isns itest tm a halic_tsw
vhold hold 0 0
xcore vdd 0 a b hold cmp halic_core
"""


def operating_deck(context):
    low, high, step = SWEEP
    saved = ["v(isns)", "i(vmeter_ith)", "v(xcore.c)", "v(xcore.d)", "v(xcore.tc)", "v(xcore.td)"]
    saved += [probe(device, parameter) for members in context.groups.values()
              for device in members for parameter in PROBES]
    return (context.top("HALIC model: threshold, switch and core through both folds")
            + BLOCK_ENVIRONMENT.format(vdd=context.vdd)
            + "isweep 0 isns 7u\ncload cmp 0 5f\n"
            + ".control\nsave " + " ".join(saved) + "\n"
            + f"dc isweep {low} {high} {step}\nwrite up.raw\n"
            + f"dc isweep {high} {low} {-step}\nwrite down.raw\n"
            + ".endc\n.end\n")


def group_sum(plot, members, parameter, index):
    return float(sum(abs(plot[vector(device, parameter)][index]) for device in members))


FLIP = 0.1                       # least jump of c - d between sweep points that is a flip, V


def fold_index(plot):
    """Last point before the latch flips, the largest jump of c - d in the sweep.

    A latch with no hysteresis (alpha 1 or below) moves smoothly, and its last point before
    c crosses d stands in for the fold.
    """
    difference = np.real(plot["v(xcore.c)"] - plot["v(xcore.d)"])
    crossings = np.nonzero(np.sign(difference[1:]) != np.sign(difference[:-1]))[0]
    if not len(crossings):
        raise ModelError("c never crosses d within the sweep")
    jumps = np.abs(np.diff(difference))
    index = int(np.argmax(jumps))
    if jumps[index] >= FLIP and index in crossings:
        return index
    return int(crossings[0])


def node_capacitance(plot, groups_at, lines, node, index):
    gates = {"c": ("load_c", "cross_d", "steering_c"), "d": ("load_d", "cross_c", "steering_d")}[node]
    drains = {"c": ("load_c", "cross_c", "cascode_c"), "d": ("load_d", "cross_d", "cascode_d")}[node]
    total = wire_capacitance(lines, node)
    total += sum(group_sum(plot, groups_at[role], "cgg", index) for role in gates)
    total += sum(group_sum(plot, groups_at[role], "cdd", index) for role in drains)
    return total


def voltage(plot, node, index):
    return float(np.real(plot[f"v(xcore.{node})"][index]))


FOLDS = {
    # fold: (node about to fall, other node, cross device, load compared with it)
    "up": ("c", "d", "cross_c", "load_d"),
    "down": ("d", "c", "cross_d", "load_c"),
}


def fold_point(plot, groups_at, fold):
    falling, other, cross, load = FOLDS[fold]
    index = fold_index(plot)
    difference = np.real(plot[f"v(xcore.{falling})"] - plot[f"v(xcore.{other})"])
    order = 1 if fold == "up" else -1
    held = DELAY_LOW if fold == "up" else DELAY_HIGH
    return index, dict(
        gm=group_sum(plot, groups_at[cross], "gm", index),
        gds=group_sum(plot, groups_at[cross], "gds", index),
        fold=float(difference[index]),
        ceiling=voltage(plot, "t" + other, index) - voltage(plot, "t" + falling, index),
        swing=float(np.interp(held, np.real(plot.scale)[::order], difference[::order])),
        volts={node: voltage(plot, node, index) for node in ("c", "d", "tc", "td")},
    )


COPIES = ("load", "equal", "drain", "actual", "off_load", "off_cross")


def ratio_deck(context, points):
    """Latch devices copied from the core and biased at the fold voltages.

    load, equal: the compared load and the cross device at the load's bias. drain, actual: the
    cross device with its own drain voltage, then with its own source too. off_load, off_cross:
    the falling node's load and the other node's cross device, which a fold leaves conducting.
    """
    lines = [context.top("HALIC model: latch devices at the fold voltages").rstrip(),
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
            lines += [f"vs_{tag} s_{tag} 0 {source}", f"vg_{tag} g_{tag} 0 {gate}",
                      f"vd_{tag} d_{tag} 0 {drain}"]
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
        gds = (current["equal"] - current["drain"]) / drain_offset if drain_offset else point["gds"]
        gm = (current["drain"] - current["actual"]) / point["ceiling"] if point["ceiling"] else point["gm"]
        found[fold] = dict(alpha=alpha, gds=gds, gm=gm,
                           off=alpha * current["off_cross"] - current["off_load"])
    return found


def operating_parameters(context):
    folder = context.run("operating", operating_deck(context))
    low, high, _ = SWEEP
    up = raw.read_one(folder / "up.raw", stop=high)
    down = raw.read_one(folder / "down.raw", stop=low)
    g = context.groups
    at_up, rising = fold_point(up, g, "up")
    at_down, falling = fold_point(down, g, "down")

    ith = abs(float(np.real(up["i(vmeter_ith)"][at_up])))
    mirrors = {}
    for fold, plot, index in (("up", up, at_up), ("down", down, at_down)):
        sense = group_sum(plot, g["mn3"], "ids", index) / group_sum(plot, g["mn1"], "ids", index)
        threshold = group_sum(plot, g["mn4"], "ids", index) / group_sum(plot, g["mn2"], "ids", index)
        shared = (group_sum(plot, g["share_c"], "ids", index)
                  + group_sum(plot, g["share_d"], "ids", index)) / 2
        mirrors.update({f"k_sense_{fold}": sense, f"k_threshold_{fold}": threshold,
                        f"share_{fold}": shared / (threshold * ith)})

    latch = ratios(context, {"up": rising, "down": falling})
    return dict(
        ith=ith, **mirrors,
        alpha_up=latch["up"]["alpha"], alpha_down=latch["down"]["alpha"],
        gm_up=latch["up"]["gm"], gm_down=latch["down"]["gm"],
        gds_up=latch["up"]["gds"], gds_down=latch["down"]["gds"],
        off_up=latch["up"]["off"], off_down=latch["down"]["off"],
        fold_up=rising["fold"], fold_down=falling["fold"],
        ceiling_up=rising["ceiling"], ceiling_down=falling["ceiling"],
        pin_up=float(np.real(up["v(isns)"][at_up])), pin_down=float(np.real(down["v(isns)"][at_down])),
        node_c=node_capacitance(up, g, context.core_lines, "c", at_up),
        node_d=node_capacitance(down, g, context.core_lines, "d", at_down),
        swing_up=rising["swing"], swing_down=falling["swing"],
        gm_load=group_sum(up, g["load_d"], "gm", at_up),
        trip_up_core=float(np.real(up.scale[at_up])), trip_down_core=float(np.real(down.scale[at_down])),
    )


def stdcells():
    try:
        library = spice.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    except spice.SpiceError as error:
        raise ModelError(str(error)) from None
    if not library.is_file():
        raise ModelError(f"no sg13g2 standard-cell netlist at {library}")
    return library


STEP_STOP = 1200e-9
STEP_SOURCE = "pwl(0 8u 100n 8u 101n 10u 400n 10u 401n 8u 600n 8u 601n 12u 900n 12u 901n 8u)"


def step_deck(context):
    mirror = [probe(device, "ids") for device in context.groups["mn1"]]
    return (context.top("HALIC model: input settling and output stages after sense steps")
            + f".include {stdcells()}\n"
            + BLOCK_ENVIRONMENT.format(vdd=context.vdd)
            + f"isweep 0 isns {STEP_SOURCE}\n"
            + "xobuf vdd 0 cmp tm out tout halic_obuf\nxout_load out_b out vdd 0 sg13g2_inv_1\n"
            + "cout_wire out 0 5f\nctout_pad tout 0 5p\n"
            + ".control\nsave v(out) v(xcore.c) v(xcore.d) " + " ".join(mirror) + "\n"
            + f"tran 20p {STEP_STOP}\nwrite step.raw\n.endc\n.end\n")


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
        raise ModelError("the step run shows out rising or falling after no decision")
    return delays["up"], delays["down"]


def step_parameters(context):
    folder = context.run("step", step_deck(context))
    plot = raw.read_one(folder / "step.raw", stop=STEP_STOP)
    time = np.real(plot.scale)
    current = sum(np.abs(np.real(plot[vector(device, "ids")])) for device in context.groups["mn1"])
    tau, lag = settling(time, current, 100.5e-9, 399e-9)
    up, down = stage_delays(time, np.real(plot["v(xcore.c)"]), np.real(plot["v(xcore.d)"]),
                            np.real(plot["v(out)"]), context.vdd)
    return dict(tau_a=tau, lag_a=lag, stage_up=up, stage_down=down)


def noise_deck(context, level):
    return (context.top("HALIC model: input-referred noise of the sense path")
            + BLOCK_ENVIRONMENT.format(vdd=context.vdd)
            + f"isweep 0 isns dc {level} ac 1\n"
            + ".control\nnoise v(xcore.a1) isweep dec 20 1k 100g\n"
            + "setplot noise1\nwrite noise.raw all\n.endc\n.end\n")


def noise_parameters(context, below_trip, bandwidth):
    """rms input noise, with the source biased below the falling trip so that one state exists."""
    folder = context.run("noise", noise_deck(context, below_trip))
    plot = raw.read_one(folder / "noise.raw")
    frequency = np.real(plot.scale)
    density = np.abs(np.real(plot["inoise_spectrum"]))
    output = np.abs(np.real(plot["onoise_spectrum"]))
    return dict(noise=noise_rms(frequency, density, output, bandwidth), latch_bandwidth=bandwidth)


# WHOLE-CIRCUIT HYSTERESIS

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
    folder = context.run("dc_trip", dc_trip_deck(context))
    return trip.from_raw(folder / "up.raw", folder / "down.raw", "v(out)", context.vdd / 2,
                         (6e-6, 14e-6))


# BENCH

def parameters(context):
    measured = operating_parameters(context)
    measured.update(step_parameters(context))
    bandwidth = measured["gm_load"] / (2 * math.pi * measured["node_c"])
    below = measured["trip_down_core"] - 0.5e-6
    measured.update(noise_parameters(context, below, bandwidth))
    names = {item.name for item in fields(Parameters)}
    chosen = {name: measured[name] for name in names - {"corner"}}
    return Parameters(corner=context.corner, **chosen).check()


def write_file(path, p, extra=None):
    data = {"parameters": asdict(p),
            "delay_curve": [{"overdrive_past_trip_ua": overdrive, "delay_ns": delay * 1e9}
                            for overdrive, delay in delay_curve(p)],
            "figures": figures(p)}
    if extra:
        data["transistors"] = extra
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


def print_figures(values):
    for name, number in values.items():
        print(f"{name} = {number:.5g}")
    print(JITTER_NOTE)


def bench():
    context = Context.from_environment()
    p = parameters(context)
    values = figures(p)
    try:
        found = transistor_hysteresis(context)
    except trip.TripError as error:
        # The run finished but its sweeps give no trips, so the comparison figures are left
        # out and the agreement row fails as not measured, while the model's own stand.
        write_file(context.folder / "model.json", p)
        print_figures(values)
        print(f"model: dc_trip gave no trips ({error}), so hyst_tran_ua and hyst_err_pct are "
              "not given", file=sys.stderr)
        return 0
    tran = found.hysteresis * 1e6
    values["hyst_tran_ua"] = tran
    values["hyst_err_pct"] = abs(values["hyst_model_ua"] - tran) / abs(tran) * 100 if tran else math.inf
    write_file(context.folder / "model.json", p, {"trip_up_ua": found.up * 1e6,
                                                 "trip_down_ua": found.down * 1e6,
                                                 "hyst_ua": tran})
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

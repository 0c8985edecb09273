import argparse
import os
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
GRID = 0.005

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
NWELL = (31, 0)

# RULES USED IN THE DRAWING (um)
CONTACT = 0.16
CONTACT_SPACE = 0.18
CONTACT_IN_ACTIV = 0.07
CONTACT_TO_GATE = 0.11
POLY_ENDCAP = 0.18
PAD_GAP = 0.22                 # gate pad above the channel, clear of Cnt.e
METAL1_WIDTH = 0.26            # contact plus 0.05 on each side
VIA = 0.19
TRACK = 0.20                   # Metal2 track width
TRACK_PITCH = 1.0
SPINE_PITCH = 1.0
DEVICE_GAP = 0.42
WELL_OVER_ACTIV = 0.40         # NW.c is 0.31
PSD_OVER_ACTIV = 0.30
TAP = 0.30                     # tap Activ width, one contact column
RING = 0.30

DUMMY = "dummy"


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def contact_column(cell, x, y0, y1):
    """Contacts centred on x between y0 and y1 (Activ edges), spread evenly."""
    span = y1 - y0 - 2 * CONTACT_IN_ACTIV
    count = max(1, int((span - CONTACT) // (CONTACT + CONTACT_SPACE)) + 1)
    pitch = (span - CONTACT) / (count - 1) if count > 1 else 0.0
    start = y0 + CONTACT_IN_ACTIV if count > 1 else (y0 + y1 - CONTACT) / 2
    for index in range(count):
        bottom = snap(start + index * pitch)
        rect(cell, CONT, x - CONTACT / 2, bottom, x + CONTACT / 2, bottom + CONTACT)
    return start, start + (count - 1) * pitch + CONTACT


def via(cell, x, y):
    rect(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


# NETLIST

def read_devices(path, subckt):
    devices, ports, inside = {}, [], False
    for line in Path(path).read_text().splitlines():
        words = line.split("*")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1] == subckt:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 6 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            values = dict(re.match(r"(\w+)=([\d.]+)u$", word).groups() for word in words[6:])
            devices[words[0]] = dict(drain=words[1], gate=words[2], source=words[3], bulk=words[4],
                                     kind=words[5][-4:], w=float(values["w"]), l=float(values["l"]))
    return ports, devices


# DEVICES

class Row:
    def __init__(self, kind, bulk, units):
        self.kind, self.bulk, self.units = kind, bulk, units


def unit_width(device):
    return device["l"] + 2 * (CONTACT_IN_ACTIV + CONTACT + CONTACT_TO_GATE)


def draw_unit(cell, device, x, y, terminals):
    """One transistor with its Activ from (x, y); terminals gets (x, side, net) for routing."""
    end = CONTACT_IN_ACTIV + CONTACT + CONTACT_TO_GATE
    width, height = unit_width(device), device["w"]
    rect(cell, ACTIV, x, y, x + width, y + height)

    for column, net in ((x + CONTACT_IN_ACTIV + CONTACT / 2, device["source"]),
                        (x + width - CONTACT_IN_ACTIV - CONTACT / 2, device["drain"])):
        _, top = contact_column(cell, column, y, y + height)
        terminals.append((column, "sd", net, top + 0.05))

    gate_left, gate_right = x + end, x + end + device["l"]
    centre = (gate_left + gate_right) / 2
    pad_half = max(device["l"], CONTACT + 0.14) / 2
    pad_bottom = y + height + PAD_GAP
    rect(cell, GATPOLY, gate_left, y - POLY_ENDCAP, gate_right, pad_bottom)
    rect(cell, GATPOLY, centre - pad_half, pad_bottom, centre + pad_half, pad_bottom + 0.30)
    rect(cell, CONT, centre - CONTACT / 2, pad_bottom + 0.07, centre + CONTACT / 2, pad_bottom + 0.23)
    terminals.append((centre, "gate", device["gate"], pad_bottom + 0.02))


def draw_tap(cell, x, y, height, kind, terminals, bulk):
    rect(cell, ACTIV, x, y, x + TAP, y + height)
    _, top = contact_column(cell, x + TAP / 2, y, y + height)
    if kind == "nmos":
        rect(cell, PSD, x - 0.1, y - 0.1, x + TAP + 0.1, y + height + 0.1)
    terminals.append((x + TAP / 2, "sd", bulk, top + 0.05))


def draw_row(cell, row, devices, x, y):
    """Units side by side with a tap at each end; returns the terminals and the row's extent."""
    sized = [name for name in row.units if name != DUMMY]
    template = devices[sized[0]]
    height = max(devices[name]["w"] for name in sized)
    terminals = []
    cursor = x
    draw_tap(cell, cursor, y, height, row.kind, terminals, row.bulk)
    cursor += TAP + 0.6
    first = cursor
    for name in row.units:
        device = devices[name] if name != DUMMY else dict(template, drain=row.bulk, gate=row.bulk,
                                                          source=row.bulk)
        draw_unit(cell, device, cursor, y, terminals)
        cursor += unit_width(device) + DEVICE_GAP
    last = cursor - DEVICE_GAP
    draw_tap(cell, last + 0.6, y, height, row.kind, terminals, row.bulk)
    right = last + 0.6 + TAP
    if row.kind == "pmos":
        rect(cell, PSD, first - PSD_OVER_ACTIV, y - PSD_OVER_ACTIV, last + PSD_OVER_ACTIV,
             y + height + PSD_OVER_ACTIV)
        rect(cell, NWELL, x - WELL_OVER_ACTIV, y - WELL_OVER_ACTIV, right + WELL_OVER_ACTIV,
             y + height + PAD_GAP + 0.30 + WELL_OVER_ACTIV)
    return terminals, height, right


# ROUTING
# Each row sends its sources and drains down to Metal2 tracks below it and its gates up to tracks
# above it. A net in more than one channel gets a vertical Metal1 spine left of the rows.

def channel_nets(terminals, side):
    nets = []
    for _, where, net, _ in terminals:
        if where == side and net not in nets:
            nets.append(net)
    return nets


def build(rows, devices, ports, name="halic_core"):
    cell = gdstk.Cell(name)
    plans = []
    for row in rows:
        probe = []
        for unit in row.units:
            if unit != DUMMY:
                probe.append((0, "gate", devices[unit]["gate"], 0))
                probe.append((0, "sd", devices[unit]["source"], 0))
                probe.append((0, "sd", devices[unit]["drain"], 0))
        if DUMMY in row.units:
            probe.append((0, "gate", row.bulk, 0))
        probe.append((0, "sd", row.bulk, 0))
        plans.append((channel_nets(probe, "gate"), channel_nets(probe, "sd")))

    channels_of = {}
    for index, (gates, sds) in enumerate(plans):
        for net in gates:
            channels_of.setdefault(net, []).append((index, "gate"))
        for net in sds:
            channels_of.setdefault(net, []).append((index, "sd"))
    spines = [net for net, found in channels_of.items() if len(found) > 1]
    spine_x = {net: 0.4 + index * SPINE_PITCH for index, net in enumerate(spines)}
    rows_x = 0.4 + len(spines) * SPINE_PITCH + 0.6

    tracks = {}                                  # (row, side, net) -> y
    wires = {}                                   # (row, side, net) -> [x, ...]
    cursor = 0.0
    for index, (row, (gates, sds)) in enumerate(zip(rows, plans)):
        for position, net in enumerate(gates):
            tracks[(index, "gate", net)] = cursor - 0.4 - position * TRACK_PITCH
        cursor -= 0.4 + max(len(gates) - 1, 0) * TRACK_PITCH + 0.9
        height = max(devices[unit]["w"] for unit in row.units if unit != DUMMY)
        bottom = cursor - PAD_GAP - 0.30 - 0.5 - height
        terminals, height, _ = draw_row(cell, row, devices, rows_x, bottom)
        cursor = bottom - 0.8
        for position, net in enumerate(sds):
            tracks[(index, "sd", net)] = cursor - position * TRACK_PITCH
        cursor -= max(len(sds) - 1, 0) * TRACK_PITCH + 1.0
        for x, side, net, end in terminals:
            y = tracks[(index, side, net)]
            rect(cell, METAL1, x - METAL1_WIDTH / 2, min(end, y - VIA / 2 - 0.05),
                 x + METAL1_WIDTH / 2, max(end, y + VIA / 2 + 0.05))
            via(cell, x, y)
            wires.setdefault((index, side, net), []).append(x)

    for (index, side, net), xs in wires.items():
        y = tracks[(index, side, net)]
        left = spine_x.get(net, min(xs))
        right = max(xs)
        if right - left < 1.0:
            right = left + 1.0
        rect(cell, METAL2, left - 0.2, y - TRACK / 2, right + 0.2, y + TRACK / 2)
        if net in spine_x:
            via(cell, left, y)

    for net, x in spine_x.items():
        ys = [tracks[key] for key in tracks if key[2] == net]
        rect(cell, METAL1, x - METAL1_WIDTH / 2, min(ys) - 0.15, x + METAL1_WIDTH / 2, max(ys) + 0.15)

    # GUARD RING
    box = cell.bounding_box()
    (left, bottom), (right, top) = box
    left, bottom, right, top = left - 1.2, bottom - 1.2, right + 1.2, top + 1.2
    for x0, y0, x1, y1 in ((left, bottom, right, bottom + RING), (left, top - RING, right, top),
                           (left, bottom, left + RING, top), (right - RING, bottom, right, top)):
        rect(cell, ACTIV, x0, y0, x1, y1)
        rect(cell, PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        rect(cell, METAL1, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        if x1 - x0 > y1 - y0:
            for step in range(int((x1 - x0 - 0.5) // 0.5)):
                cx = x0 + 0.3 + step * 0.5
                rect(cell, CONT, cx, y0 + 0.07, cx + CONTACT, y0 + 0.07 + CONTACT)
        else:
            for step in range(int((y1 - y0 - 1.0) // 0.5)):
                cy = y0 + 0.55 + step * 0.5
                rect(cell, CONT, x0 + 0.07, cy, x0 + 0.07 + CONTACT, cy + CONTACT)
    vss_x = spine_x["vss"]
    vss_top = max(tracks[key] for key in tracks if key[2] == "vss")
    rect(cell, METAL1, vss_x - METAL1_WIDTH / 2, vss_top, vss_x + METAL1_WIDTH / 2, top - 0.1)

    # PORTS
    for net in ports:
        key = min((key for key in tracks if key[2] == net), key=lambda key: (key[0], key[1]))
        y = tracks[key]
        x = min(wires[key]) if net not in spine_x else spine_x[net]
        rect(cell, METAL2_PIN, x - 0.2, y - TRACK / 2, x + 0.6, y + TRACK / 2)
        cell.add(gdstk.Label(net, (snap(x + 0.2), snap(y)), layer=METAL2_TEXT[0],
                             texttype=METAL2_TEXT[1]))
    return cell


# PLACEMENT

def main(argv=None):
    parser = argparse.ArgumentParser(description="draw halic_core")
    parser.add_argument("--out", default=str(ROOT / "build/gds/halic_core.gds"))
    parser.add_argument("--png")
    args = parser.parse_args(argv)
    ports, devices = read_devices(ROOT / "cells/halic_core.spice", "halic_core")
    rows = [
        Row("pmos", "vdd", [DUMMY, "xmpca", "xmxda", "xmxca", "xmpda", "xmxcb", "xmxdb", "xmpdb",
                            "xmpcb", "xmxcc", "xmxdc", "xmpcc", "xmpdc", "xmxdd", "xmxcd", "xmpdd",
                            "xmxce", "xmxde", "xmpcd", DUMMY]),
        Row("pmos", "vdd", ["xmsc", "xmsd", "xmop1", "xmop2", "xmcg", "xmrl", "xmgp", "xmkp"]),
        Row("nmos", "vss", ["xmc3", "xmc4", "xmfa", "xmfb", "xmon1", "xmon2", "xmra", "xmby", "xmn5"]),
        Row("pmos", "vdd", [DUMMY, "xmsca", "xmsda", "xmsdb", "xmsp", "xmscb", "xmscc", "xmsdc",
                            DUMMY]),
        Row("nmos", "vss", [DUMMY, "xmn3a", "xmn4a", "xmn1a", "xmn2a", "xmn4b", "xmn3b", DUMMY]),
        Row("nmos", "vss", [DUMMY, "xmn4c", "xmn3c", "xmn2b", "xmn1b", "xmn3d", "xmn4d", DUMMY]),
        Row("nmos", "vss", ["xmgb", "xmce", "xmkn"]),
        Row("pmos", "vdd", ["xmcp", "xmtc", "xmtd"]),
    ]
    placed = [unit for row in rows for unit in row.units if unit != DUMMY]
    missing = sorted(set(devices) - set(placed))
    if missing or len(placed) != len(set(placed)):
        raise SystemExit(f"placement does not match the schematic: missing {missing}")
    library = gdstk.Library("halic", unit=1e-6, precision=1e-9)
    library.add(build(rows, devices, ports))
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.out)
    print(f"wrote {args.out}")
    if args.png:
        picture(args.out, args.png)


def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, 900, 700)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()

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
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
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
TRACK_PITCH = 0.8
FAST_PITCH = 1.4               # fast nets side by side
SEGMENT_GAP = 1.0              # between segments sharing a track
COLUMN_SPACE = 1.0
GATE_CLEAR = 0.4               # gate pad to the first gate track
SD_CLEAR = 0.4                 # Activ to the first source/drain track
CHANNEL_GAP = 1.0
DEVICE_GAP = 0.32
WELL_OVER_ACTIV = 0.40         # NW.c is 0.31
PSD_OVER_ACTIV = 0.30
TAP = 0.30                     # tap Activ width, one contact column
TAP_HEIGHT = 0.45              # Act.d area
RING = 0.30

DUMMY = "dummy"
FAST = ("c", "d", "s", "sa", "a1", "g", "f", "sb", "a")     # most delay per fF first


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


def via2(cell, x, y):
    rect(cell, VIA2, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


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
    def __init__(self, kind, bulk, units, flip=False, up=(), down=(), abut=False, join=False):
        self.kind, self.bulk, self.units, self.flip = kind, bulk, units, flip
        self.join = join                         # shares one channel with the row above
        self.up, self.down = up, down            # nets routed across the row
        self.abut = abut                         # neighbours share a diffusion where they can


EDGE = CONTACT_IN_ACTIV + CONTACT + CONTACT_TO_GATE       # Activ end to the first gate
SHARED = CONTACT + 2 * CONTACT_TO_GATE                   # Activ between abutted gates


def islands(units):
    """Units (name, device) grouped on shared Activ as (device, mirrored) lists.

    Each unit may be mirrored (drain on the left). The orientations are chosen for the fewest
    breaks, then for fast nets off the island ends, where a diffusion is not shared. Only units of
    the same width share a diffusion.
    """
    def left(device, mirrored):
        return device["drain" if mirrored else "source"]

    def right(device, mirrored):
        return device["source" if mirrored else "drain"]

    def exposed(net):
        return 0.01 * (len(FAST) - FAST.index(net)) if net in FAST else 0.0

    def cost(before, previous, device, mirrored):
        if right(before, previous) == left(device, mirrored) and before["w"] == device["w"]:
            return 0.0
        return 1 + exposed(right(before, previous)) + exposed(left(device, mirrored))

    if not units:
        return []
    first, last = units[0][1], units[-1][1]
    best = [{mirrored: (exposed(left(first, mirrored)), None) for mirrored in (False, True)}]
    for (_, before), (_, device) in zip(units, units[1:]):
        best.append({})
        for mirrored in (False, True):
            best[-1][mirrored] = min((count + cost(before, previous, device, mirrored), previous)
                                     for previous, (count, _) in best[-2].items())
    mirrored = min(best[-1], key=lambda key: best[-1][key][0] + exposed(right(last, key)))
    choice = [mirrored]
    for step in reversed(best[1:]):
        mirrored = step[mirrored][1]
        choice.insert(0, mirrored)

    groups, edge = [], None
    for (_, device), mirrored in zip(units, choice):
        if groups and edge == left(device, mirrored) and groups[-1][-1][0]["w"] == device["w"]:
            groups[-1].append((device, mirrored))
        else:
            groups.append([(device, mirrored)])
        edge = right(device, mirrored)
    return groups


def island_width(members):
    return sum(device["l"] for device, _ in members) + 2 * EDGE + (len(members) - 1) * SHARED


def draw_island(cell, members, x, y, terminals, row):
    """Units on one Activ from (x, y); terminals gets (x, side, net, end) for routing.

    Gates go up and sources and drains down, except the nets in row.up and row.down. A stub then
    passes the gate contact or crosses the Activ, which leaves room only at gates of 0.5 um or
    more.
    """
    height = members[0][0]["w"]
    rect(cell, ACTIV, x, y, x + island_width(members), y + height)
    pad_bottom = y + height + PAD_GAP

    # GATES
    first, mirrored = members[0]
    columns = [(x + CONTACT_IN_ACTIV + CONTACT / 2, first["drain" if mirrored else "source"])]
    gates, cursor = [], x + EDGE
    for device, mirrored in members:
        centre = cursor + device["l"] / 2
        pad_half = max(device["l"], CONTACT + 0.14) / 2
        rect(cell, GATPOLY, cursor, y - POLY_ENDCAP, cursor + device["l"], pad_bottom)
        rect(cell, GATPOLY, centre - pad_half, pad_bottom, centre + pad_half, pad_bottom + 0.30)
        rect(cell, CONT, centre - CONTACT / 2, pad_bottom + 0.07, centre + CONTACT / 2,
             pad_bottom + 0.23)
        dummy = device["gate"] == device["source"] == device["drain"]
        gates.append((centre, device["gate"], dummy))
        cursor += device["l"]
        columns.append((cursor + CONTACT_TO_GATE + CONTACT / 2,
                        device["source" if mirrored else "drain"]))
        cursor += SHARED

    # SOURCES AND DRAINS
    for index, (column, net) in enumerate(columns):
        bottom, top = contact_column(cell, column, y, y + height)
        # Metal1 only as wide as the contacts along a wide Activ, to keep neighbours apart
        half = CONTACT / 2 if top - bottom > 1.0 else METAL1_WIDTH / 2
        rect(cell, METAL1, column - half, bottom - 0.05, column + half, top + 0.05)
        tied = [(centre, dummy) for centre, gate, dummy in gates[max(index - 1, 0):index + 1]
                if gate == net]
        if tied:
            # diode drains and dummy gates strapped over the Activ
            rect(cell, METAL1, column - METAL1_WIDTH / 2, top - 0.05, column + METAL1_WIDTH / 2,
                 pad_bottom + 0.28)
            for centre, _ in tied:
                rect(cell, METAL1, min(centre, column) - METAL1_WIDTH / 2, pad_bottom + 0.02,
                     max(centre, column) + METAL1_WIDTH / 2, pad_bottom + 0.28)
        if not all(dummy for _, dummy in tied):
            continue
        if net in row.up:
            terminals.append((column, "up", net, top - 0.05))
        else:
            terminals.append((column, "down", net, bottom + 0.05))

    for centre, net, dummy in gates:
        if dummy:
            continue
        if net not in row.down:
            terminals.append((centre, "up", net, pad_bottom + 0.02))
        else:
            terminals.append((centre, "down", net, pad_bottom + 0.28))


def draw_tap(cell, x, y, height, kind, terminals, bulk):
    height = max(height, TAP_HEIGHT)
    rect(cell, ACTIV, x, y, x + TAP, y + height)
    _, top = contact_column(cell, x + TAP / 2, y, y + height)
    if kind == "nmos":
        rect(cell, PSD, x - 0.1, y - 0.1, x + TAP + 0.1, y + height + 0.1)
    terminals.append((x + TAP / 2, "down", bulk, top + 0.05))


def fingers(name, devices):
    """A device, or name/n for one drawn as n fingers of equal width."""
    base, _, count = name.partition("/")
    count = int(count or 1)
    return [(base, dict(devices[base], w=snap(devices[base]["w"] / count)))] * count


def draw_row(cell, row, devices, x, y):
    """Units side by side with a tap at each end; returns the terminals and the row's extent."""
    units = [unit for name in row.units if isinstance(name, str) and name != DUMMY
             for unit in fingers(name, devices)]
    height = max(device["w"] for _, device in units)
    dummy = dict(units[0][1], drain=row.bulk, gate=row.bulk, source=row.bulk)

    # GROUPS BETWEEN SPACERS
    runs, spaces = [[]], [0.0]
    for name in row.units:
        if isinstance(name, str):
            runs[-1] += [(name, dummy)] if name == DUMMY else fingers(name, devices)
        else:
            runs.append([])
            spaces.append(name)

    terminals = []
    draw_tap(cell, x, y, height, row.kind, terminals, row.bulk)
    cursor = first = x + TAP + 0.6
    for run, space in zip(runs, spaces):
        cursor += space
        for members in islands(run) if row.abut else [[(device, False)] for _, device in run]:
            draw_island(cell, members, cursor, y, terminals, row)
            cursor += island_width(members) + DEVICE_GAP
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
# Every terminal has a Metal1 stub to a Metal2 track in the channel above or below its row. A net
# on more than one channel is joined by a Metal3 column placed inside its own span, and each track
# segment spans only its own net's terminals.

def pack(items, weight):
    """Segments (net, left, right) on as few tracks as possible, counted from the row outward.

    The heaviest nets take the inner tracks (weight counts a net's stubs, and one more or one
    less if its column leaves the channel across the row or away from it).
    """
    def priority(item):
        return (-weight[item[0]], FAST.index(item[0]) if item[0] in FAST else len(FAST), item[1])

    tracks = []
    for item in sorted(items, key=priority):
        for track in tracks:
            if all(item[1] > other[2] + SEGMENT_GAP or item[2] < other[1] - SEGMENT_GAP
                   for other in track):
                track.append(item)
                break
        else:
            tracks.append([item])
    return tracks


def offsets(tracks):
    """Distance of each track from the first, wider where a fast segment has a neighbour."""
    result, position = [], 0.0
    for index, track in enumerate(tracks):
        if index:
            close = any((one[0] in FAST or two[0] in FAST) and one[1] < two[2] and two[1] < one[2]
                        for one in tracks[index - 1] for two in track)
            position += FAST_PITCH if close else TRACK_PITCH
        result.append(position)
    return result


def place_columns(order, stubs):
    """x of the Metal3 column of every net found on more than one channel."""
    columns, reach = {}, {}
    shared = [net for net in {net for nets in stubs.values() for net in nets}
              if sum(net in stubs.get(key, {}) for key in order) > 1 or net == "vss"]
    shared.sort(key=lambda net: (FAST.index(net) if net in FAST else len(FAST), net))
    for net in shared:
        keys = [key for key in order if net in stubs.get(key, {})]
        first, last = order.index(keys[0]), order.index(keys[-1])
        xs = sorted({x for key in keys for x in stubs[key][net]})
        candidates = sorted({snap(x + 0.25 * step) for x in xs for step in range(-40, 41)})

        def stretch(x):
            return sum(max(0.0, min(stubs[key][net]) - x, x - max(stubs[key][net])) for key in keys)

        for x in sorted(candidates, key=stretch):
            if all(abs(x - columns[other]) >= COLUMN_SPACE or reach[other][1] < first
                   or reach[other][0] > last for other in columns):
                break
        else:
            raise SystemExit(f"no room for the column of {net}")
        columns[net], reach[net] = x, (first, last)
    return columns


def check_joined(upper, lower, key, channel_of, levels, index):
    """Stubs from the two rows of a joined channel must pass each other."""
    for x, side, net, _ in upper:
        if channel_of.get((index - 1, side)) != key:
            continue
        for other_x, other_side, other_net, _ in lower:
            if (channel_of[(index, other_side)] == key and net != other_net
                    and abs(x - other_x) < METAL1_WIDTH + 0.18
                    and levels[(key, net)] - levels[(key, other_net)] < VIA + 0.28):
                raise SystemExit(f"stubs of {net} and {other_net} meet at x = {x:.2f} between "
                                 f"rows {index - 1} and {index}; move a row with a spacer")


def build(rows, devices, ports, name="halic_core"):
    cell = gdstk.Cell(name)

    # ROWS AT THE ORIGIN
    # Channels are keyed by their row and side, top to bottom. A joined row has no channel above
    # it and uses the one below the row before.
    drawn, order, stubs, channel_of = [], [], {}, {}
    for index, row in enumerate(rows):
        scratch = gdstk.Cell(f"row{index}")
        terminals, height, _ = draw_row(scratch, row, devices, 0.0, 0.0)
        drawn.append((scratch, terminals, height))
        top, bottom = ("down", "up") if row.flip else ("up", "down")
        if row.join:
            channel_of[(index, top)] = order[-1]
        else:
            order.append((index, top))
            channel_of[(index, top)] = (index, top)
        order.append((index, bottom))
        channel_of[(index, bottom)] = (index, bottom)
        for x, side, net, _ in terminals:
            stubs.setdefault(channel_of[(index, side)], {}).setdefault(net, []).append(x)
    columns = place_columns(order, stubs)

    # TRACKS
    channels = {}
    for key, nets in stubs.items():
        rank = order.index(key)
        away = -1 if key[1] == ("down" if rows[key[0]].flip else "up") else 1
        weight, items = {}, []
        for net, xs in nets.items():
            xs = xs + ([columns[net]] if net in columns else [])
            left, right = min(xs) - 0.2, max(xs) + 0.2
            items.append((net, left, max(right, left + 1.0)))
            others = [(order.index(other) - rank) * away for other in order
                      if other != key and net in stubs.get(other, {})]
            weight[net] = len(nets[net])
            if others and min(others) > 0:
                weight[net] -= 1
            if others and max(others) < 0:
                weight[net] += 1
            if net not in FAST:
                weight[net] /= 4
        tracks = pack(items, weight)
        channels[key] = list(zip(tracks, offsets(tracks)))

    # ROWS STACKED FROM THE TOP
    segments, levels = [], {}                    # (net, left, right, y); (channel, net) -> y
    cursor = 0.0
    for index, (row, (scratch, terminals, height)) in enumerate(zip(rows, drawn)):
        sign = -1.0 if row.flip else 1.0
        pads = height + PAD_GAP + 0.30
        top, clear_top, bottom, clear_bottom = ((0.0, SD_CLEAR, -pads, GATE_CLEAR) if row.flip
                                                else (pads, GATE_CLEAR, 0.0, SD_CLEAR))
        above = channel_of[(index, "down" if row.flip else "up")]
        if row.join:
            edge = min(levels[(above, net)] for net in stubs[above]) - clear_top
        else:
            span = max((offset for _, offset in channels.get(above, [])), default=0.0)
            for tracks, offset in channels.get(above, []):
                for net, *_ in tracks:
                    levels[(above, net)] = cursor - span + offset
            edge = cursor - span - clear_top
        origin = edge - top
        below = channel_of[(index, "up" if row.flip else "down")]
        for tracks, offset in channels.get(below, []):
            for net, *_ in tracks:
                levels[(below, net)] = origin + bottom - clear_bottom - offset
        cursor = min(levels[(below, net)] for net in stubs.get(below, {})) - CHANNEL_GAP

        for polygon in scratch.polygons:
            polygon = polygon.copy()
            if row.flip:
                polygon.mirror((0, 0), (1, 0))
            polygon.translate(0, origin)
            cell.add(polygon)
        for x, side, net, end in terminals:
            y = levels[(channel_of[(index, side)], net)]
            end = origin + sign * end
            rect(cell, METAL1, x - METAL1_WIDTH / 2, min(end, y - VIA / 2 - 0.05),
                 x + METAL1_WIDTH / 2, max(end, y + VIA / 2 + 0.05))
            via(cell, x, y)
        if row.join:
            check_joined(drawn[index - 1][1], terminals, above, channel_of, levels, index)

    for key, tracks in channels.items():
        for track, _ in tracks:
            for net, left, right in track:
                y = levels[(key, net)]
                rect(cell, METAL2, left, y - TRACK / 2, right, y + TRACK / 2)
                segments.append((net, left, right, y))

    # GUARD RING
    (left, bottom), (right, top) = cell.bounding_box()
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

    # COLUMNS
    # The vss column runs on down to the ring, which is the only tie of the ring to the rows.
    for net, x in columns.items():
        ys = [y for other, _, _, y in segments if other == net]
        low = bottom + RING / 2 if net == "vss" else min(ys)
        rect(cell, METAL3, x - TRACK / 2, low - VIA / 2 - 0.05, x + TRACK / 2,
             max(ys) + VIA / 2 + 0.05)
        for y in ys:
            via2(cell, x, y)
    x = columns["vss"]
    rect(cell, METAL2, x - 0.2, bottom + RING / 2 - 0.2, x + 0.2, bottom + RING / 2 + 0.2)
    via(cell, x, bottom + RING / 2)
    via2(cell, x, bottom + RING / 2)

    # PORTS
    for net in ports:
        _, left, right, y = next(segment for segment in segments if segment[0] == net)
        rect(cell, METAL2_PIN, left, y - TRACK / 2, left + 0.6, y + TRACK / 2)
        cell.add(gdstk.Label(net, (snap(left + 0.3), snap(y)), layer=METAL2_TEXT[0],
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
        Row("pmos", "vdd", [DUMMY, "xmpca", "xmxca", "xmpda", "xmxda", "xmxdb", "xmpdb", "xmxcb",
                            "xmpcb", "xmxcc", "xmxdc", "xmpdc", "xmxdd", "xmpcc", "xmxcd", "xmxce",
                            "xmpcd", "xmxde", "xmpdd", DUMMY], up=("d",), down=("c",), abut=True),
        Row("pmos", "vdd", ["xmsc", 8.0, "xmsd", "xmop2", "xmop1"], flip=True, up=("f", "s")),
        Row("nmos", "vss", ["xmc3", "xmfa", 4.0, "xmfb", "xmc4", "xmon1", "xmon2"],
            up=("c", "d", "s")),
        Row("pmos", "vdd", [DUMMY, "xmsca", "xmsda", "xmsdb", "xmsp", "xmscb", "xmscc", "xmsdc",
                            DUMMY], abut=True),
        Row("nmos", "vss", [DUMMY, "xmn4a", "xmn3a", "xmn1a", "xmn3b", "xmn2a", "xmn4b", DUMMY],
            flip=True, abut=True),
        Row("nmos", "vss", ["xmby/3", 2.0, DUMMY, "xmn4d", "xmn2b", "xmn3d", "xmn1b", "xmn3c",
                            "xmn4c", "xmn5", DUMMY], abut=True, join=True),
        Row("pmos", "vdd", ["xmrl", "xmcg/4", "xmkp"], flip=True, abut=True),
        Row("nmos", "vss", ["xmra", "xmce"], flip=True),
        Row("nmos", "vss", ["xmkn"]),
        Row("pmos", "vdd", ["xmcp", "xmtc", "xmtd"]),
    ]
    placed = [unit.partition("/")[0] for row in rows for unit in row.units
              if isinstance(unit, str) and unit != DUMMY]
    missing = sorted(set(devices) - set(placed))
    unknown = sorted(set(placed) - set(devices))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if missing or unknown or twice:
        raise SystemExit(f"placement does not match the schematic: missing {missing}, "
                         f"not in the schematic {unknown}, placed twice {twice}")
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

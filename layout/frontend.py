#!/usr/bin/env python3
import argparse
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from netlist import flatten, read_subcircuits  # noqa: E402
import floorplan  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = "arlem_frontend"
CELLS = ["cells/arlem_frontend.spice", "cells/arlem_ota.spice", "cells/arlem_dac.spice"]

NWELL, TAP = (64, 20), (65, 44)
LICON, LI, MCON = (66, 44), (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20)
NSDM, PSDM, CAPM = (93, 44), (94, 20), (89, 44)
LABEL = {"m2": ((69, 5), (69, 16)), "m3": ((70, 5), (70, 16))}

TRACK_PITCH, TRACK_WIDTH = 0.8, 0.32
SPINE_PITCH, SPINE_WIDTH = 1.2, 0.4
STUB_WIDTH = 0.26
ROW_X0 = 4.0
TAP_STRIP = (-1.2, -0.7)
RING_WIDTH = 0.5
RING_GAP = 3.0
TALL_UM = 10.0

# a spine keeps 1.2 um from any bottom plate and 1.34 um from any top plate
MIM_KEEPOUT = 1.6


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# kit devices

def entry_key(kind, payload, devices, plates_down=False):
    if kind == "res":
        return ("res", round(payload[0][0], 3), len(payload))
    device = devices[payload if isinstance(payload, str) else payload[0]]
    p = device.params
    if kind == "fet":
        return ("fet", device.model, round(p["w"], 3), round(p["l"], 3))
    return ("mim", round(p["w"], 3), round(p["l"], 3), plates_down)


def small_mim(w, l):
    """A MIM capacitor under the generator's 2 um minimum, drawn as the generator draws its 2 um one."""
    cell = gdstk.Cell(f"arlem_mim_{w}x{l}".replace(".", "p"))
    rect(cell, CAPM, -w / 2, -l / 2, w / 2, l / 2)
    rect(cell, MET3, -w / 2 - 0.2, -l / 2 - 0.2, w / 2 + 1.66, l / 2 + 0.2)
    rect(cell, MET4, -w / 2 + 0.195, -l / 2 + 0.195, w / 2 - 0.195, l / 2 - 0.195)
    for x in (-0.2, 0.2):
        for y in (-0.2, 0.2):
            square(cell, VIA3, x, y, 0.2)
    rect(cell, MET4, w / 2 + 1.16, -l / 2 - 0.14, w / 2 + 1.64, l / 2 + 0.14)
    y = -l / 2
    while y + 0.2 <= l / 2:
        square(cell, VIA3, w / 2 + 1.4, y + 0.1, 0.2)
        y += 0.4
    return cell


def strip_top_plate(cell, down):
    """Keeps one row of the generator's via3 cuts, at the top of the capm or at its bottom, under a
    metal4 strip, in place of the metal4 sheet over the whole capm. Magic counts metal4 over
    metal3 as wiring capacitance even where the capm lies between them, so the sheet extracts as
    about 0.088 fF/um2 between the plates that does not exist."""
    (cx0, cy0, cx1, cy1), = boxes(cell, CAPM)
    inside = lambda b: cx0 <= b[0] and b[2] <= cx1 and cy0 <= b[1] and b[3] <= cy1  # noqa: E731
    cuts = [b for b in boxes(cell, VIA3) if inside(b)]
    edge = min(b[1] for b in cuts) if down else max(b[3] for b in cuts)
    keep = [b for b in cuts if (b[1] == edge if down else b[3] == edge)]
    sheet = max(boxes(cell, MET4), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    out = gdstk.Cell(cell.name + ("_bottom" if down else "_top"))
    for polygon in cell.polygons:
        box = tuple(v for corner in polygon.bounding_box() for v in corner)
        if (polygon.layer, polygon.datatype) == MET4 and box == sheet:
            continue
        if (polygon.layer, polygon.datatype) == VIA3 and inside(box) and box not in keep:
            continue
        out.add(polygon.copy())
    for label in cell.labels:
        out.add(label.copy())
    low, high = (sheet[1], edge + 0.2 + 0.1) if down else (edge - 0.2 - 0.1, sheet[3])
    rect(out, MET4, sheet[0], low, sheet[2], high)
    return out


def generate(keys, work):
    """Writes every kit device once through Magic's generators and reads them back by position."""
    script = ["load devices"]
    drawn = {}
    for index, key in enumerate(keys):
        script.append(f"box {index * 200}um 0um {index * 200}um 0um")
        if key[0] == "mim" and min(key[1:3]) < 2.0:
            drawn[key] = small_mim(*key[1:3])
        elif key[0] == "fet":
            _, model, w, l = key
            script.append(f"magic::gencell sky130::{model} d{index} w {w} l {l} nf 1 guard 0 topc 0 botc 1")
        elif key[0] == "res":
            _, l, nx = key
            script.append(f"magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 d{index} l {l} nx {nx} guard 0")
        else:
            _, w, l, _ = key
            script.append(f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 d{index} w {w} l {l}")
    script += ["select top cell", f"gds write {work / 'devices.gds'}", "quit -noprompt"]
    (work / "devices.tcl").write_text("\n".join(script) + "\n")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    with open(work / "devices.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(work / "devices.tcl")],
                       cwd=work, stdout=log, stderr=subprocess.STDOUT, check=True)
    library = gdstk.read_gds(str(work / "devices.gds"))
    top = next(c for c in library.top_level() if c.name == "devices")
    found = dict(drawn)
    for reference in top.references:
        key = keys[int((reference.origin[0] + 50) // 200)]
        found[key] = strip_top_plate(reference.cell, key[3]) if key[0] == "mim" else reference.cell
    missing = [k for k in keys if k not in found]
    if missing:
        raise SystemExit(f"magic generated no cell for {missing}")
    return found


def boxes(cell, layer):
    return [tuple(v for corner in p.bounding_box() for v in corner)
            for p in cell.get_polygons(layer=layer[0], datatype=layer[1])]


@dataclass
class Pin:
    net: str
    x: float
    y: float
    up: bool
    layer: str = "m1"
    width: float = STUB_WIDTH
    pad: bool = False


def fet_pins(cell, nets):
    metal = boxes(cell, MET1)
    gate = min(metal, key=lambda b: b[1] + b[3])
    left, right = sorted((b for b in metal if b is not gate), key=lambda b: b[0])
    drain, g, source = nets[:3]
    return [Pin(drain, (left[0] + left[2]) / 2, left[3], True),
            Pin(source, (right[0] + right[2]) / 2, right[3], True),
            Pin(g, (gate[0] + gate[2]) / 2, gate[1], False)]


def res_pins(cell, segments):
    """segments: (top net, bottom net) of every strip, left to right."""
    pads = sorted(boxes(cell, MET1), key=lambda b: (round(b[0], 2), b[1]))
    pins = []
    for index, (top_net, bottom_net) in enumerate(segments):
        bottom, top = pads[2 * index], pads[2 * index + 1]
        pins.append(Pin(top_net, (top[0] + top[2]) / 2, top[3], True))
        pins.append(Pin(bottom_net, (bottom[0] + bottom[2]) / 2, bottom[1], False))
    return pins


def mim_pins(cell, nets, flip, down):
    """The top plate leaves left of its centre, or right of it in a flipped row, so that two rows
    facing one channel never put their plate stubs on one line. With down, it leaves from the
    middle of its bottom edge, on the side of the bottom plate."""
    (cx0, _, cx1, _), = boxes(cell, CAPM)
    metal = boxes(cell, MET4)
    strip = next(b for b in metal if b[0] > cx1)
    plate = next(b for b in metal if b[0] < cx1)
    if down:
        top = Pin(nets[0], (plate[0] + plate[2]) / 2, plate[1], False, "m4", 1.0)
    else:
        offset = min(3.0, (plate[2] - plate[0]) / 4) * (1 if flip else -1)
        top = Pin(nets[0], (plate[0] + plate[2]) / 2 + offset, plate[3], True, "m4", 1.0)
    return [top, Pin(nets[1], (strip[0] + strip[2]) / 2, strip[1], False, "m4", strip[2] - strip[0])]


# rows and channels

@dataclass
class Placed:
    cell: object
    kind: str
    x: float
    x0: float
    x1: float
    height: float
    pins: list
    name: str = ""
    mirror: bool = False


@dataclass
class Row:
    entries: list
    nwell: bool = False
    tap_net: str = ""
    flip: bool = False
    ring: str = ""
    lane: float = 4.0
    aligned: bool = False
    spread: bool = False
    plates_down: bool = False
    mirror_from: int = -1
    axis: float = 0.0
    centre_on: list = None
    over: list = None
    placed: list = field(default_factory=list)
    taps: list = field(default_factory=list)
    width: float = 0.0
    height: float = 0.0
    y: float = 0.0
    below: int = -1
    above: int = -1

    @property
    def margin(self):
        return 2.0 if any(kind == "mim" for kind, _ in self.entries) else 1.0


@dataclass
class Channel:
    up: list = field(default_factory=list)
    down: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    count: int = 0
    y: float = 0.0
    margin: float = 1.0

    def height(self, margin_above):
        return self.margin + margin_above + TRACK_PITCH * max(self.count - 1, 0)


@dataclass
class Spine:
    net: str
    low: int
    high: int
    x: float = 0.0


def gap(row, left, right):
    if row.nwell and max(left.height, right.height) > TALL_UM:
        return 2.2
    if "mim" in (left.kind, right.kind):
        return row.lane
    return 2.0 if left.kind == "res" else 1.0


def place_rows(rows, devices, cells):
    for row in rows:
        for index, (kind, payload) in enumerate(row.entries):
            cell = cells[entry_key(kind, payload, devices, row.plates_down)]
            name = ""
            if kind == "res":
                pins = res_pins(cell, [(top, bottom) for _, top, bottom in payload])
            elif kind == "mim":
                pins = mim_pins(cell, payload[1], row.flip, row.plates_down)
                name = payload[0] if list(payload[1]) == list(devices[payload[0]].nets) else ""
            else:
                pins = fet_pins(cell, devices[payload].nets if isinstance(payload, str) else payload[1])
                name = payload if isinstance(payload, str) else ""
            (x0, y0), (x1, y1) = cell.bounding_box()
            mirror = 0 <= row.mirror_from <= index
            for pin in pins:
                if mirror:
                    pin.x = x0 + x1 - pin.x
                if row.flip:
                    pin.y, pin.up = y1 - pin.y, not pin.up
                else:
                    pin.y = pin.y - y0
            row.placed.append(Placed(cell, kind, 0.0, x0, x1, y1 - y0, pins, name, mirror))

    groups = []
    for row in rows:
        if row.aligned:
            groups[-1].append(row)
        else:
            groups.append([row])
    width = 0.0
    for group in groups:
        line_up(group, width if group[0].spread else 0.0)
        width = group[0].width
    # rows placed over devices of other rows, each once the rows that it refers to are in place
    owner = {p.name: row for row in rows for p in row.placed if p.name}
    pending = [row for row in rows if row.centre_on or row.over]
    while pending:
        refers = lambda row: (row.centre_on or []) + [n for names in row.over or [] for n in names or []]  # noqa: E731
        ready = [row for row in pending if not any(owner[n] in pending for n in refers(row))]
        if not ready:
            raise SystemExit("rows are placed over each other in a loop")
        for row in ready:
            where = {p.name: (p.x0 + p.x1) / 2 for r in rows for p in r.placed if p.name}
            if row.centre_on:
                middle = sum(where[n] for n in row.centre_on) / len(row.centre_on)
                shift(row.placed, middle - row_middle(row))
            for placed, names in zip(row.placed, row.over or []):
                if names:
                    shift([placed], sum(where[n] for n in names) / len(names) - (placed.x0 + placed.x1) / 2)
        pending = [row for row in pending if row not in ready]
    for row in rows:
        row.width = max(row.width, max(p.x1 for p in row.placed))
        if row.mirror_from > 0:
            row.axis = snap(row_middle(row))
    for row in rows:
        if row.tap_net:
            row.placed.append(Placed(None, "tap", 0.0, 0.0, 0.0, 0.0,
                                     [Pin(row.tap_net, ROW_X0 - 1.2, sum(TAP_STRIP) / 2, False, pad=True)]))


def row_middle(row):
    """The mirror line of a row with a mirrored half, between the middles of the two columns
    beside it, or else the middle of the row."""
    if row.mirror_from > 0:
        left, right = row.placed[row.mirror_from - 1], row.placed[row.mirror_from]
        return (left.x0 + left.x1 + right.x0 + right.x1) / 4
    return (row.placed[0].x0 + row.placed[-1].x1) / 2


def shift(placed, dx):
    dx = snap(dx)
    for p in placed:
        p.x, p.x0, p.x1 = snap(p.x + dx), snap(p.x0 + dx), snap(p.x1 + dx)
        for pin in p.pins:
            pin.x = snap(pin.x + dx)


def line_up(group, spread):
    """Places the devices of one row, or of rows whose devices share columns, left to right, or
    each in the middle of its own share of the width given."""
    count = len(group[0].placed)
    if any(len(row.placed) != count for row in group):
        raise SystemExit("aligned rows must hold as many devices as each other")
    x = ROW_X0
    for index in range(count):
        column = [row.placed[index] for row in group]
        width = max(p.x1 - p.x0 for p in column)
        if spread:
            x = max(x, ROW_X0 + spread * (index + 0.5) / count - width / 2)
        tall = [row for row in group if row.nwell and
                max(p.height for p in row.placed[max(index - 1, 0):index + 1]) > TALL_UM]
        if index:
            space = max(gap(row, row.placed[index - 1], row.placed[index]) for row in group)
            for row in tall:
                row.taps.append(x + space / 2)
            x += space
        else:
            for row in tall:
                row.taps.append(x - 1.1)
        for row, placed in zip(group, column):
            offset = snap(x + (width - (placed.x1 - placed.x0)) / 2 - placed.x0)
            placed.x, placed.x0, placed.x1 = offset, offset + placed.x0, offset + placed.x1
            for pin in placed.pins:
                pin.x = snap(pin.x + offset)
            row.height = max(row.height, placed.height)
        x += width
    end = x
    for row in group:
        if row.nwell and row.placed[-1].height > TALL_UM:
            row.taps.append(x + 1.1)
            end = x + 2.2
    for row in group:
        row.width = end


def stack(rows, ring_net):
    """Gives every row its channels, splitting them where the guard ring passes."""
    channels = [Channel()]
    for index, row in enumerate(rows):
        if row.ring == "start" and index > 0:
            channels.append(Channel())
        row.below = len(channels) - 1
        channels.append(Channel())
        row.above = len(channels) - 1
        if row.ring == "end":
            channels.append(Channel())
    for row in rows:
        for placed in row.placed:
            for pin in placed.pins:
                (channels[row.above].up if pin.up else channels[row.below].down).append(pin)
    for row in rows:
        if row.ring == "start":
            channels[row.below].up.append(Pin(ring_net, 1.0, 0.0, True, pad=True))
    return channels


def place_spines(rows, channels):
    """Runs every net that leaves its channel up a met3 spine near its pins, clear of the capacitors."""
    found = {}
    for number, channel in enumerate(channels):
        for pin in channel.up + channel.down:
            found.setdefault(pin.net, (set(), []))
            found[pin.net][0].add(number)
            found[pin.net][1].append(pin.x)
    spines = [Spine(net, min(c), max(c)) for net, (c, _) in found.items() if len(c) > 1]
    spines.sort(key=lambda s: (s.net not in floorplan.FIRST, s.high - s.low, s.net))
    right = max(r.width for r in rows) + 30.0
    axis = next((r.axis for r in rows if r.mirror_from > 0 and r.tap_net), None)
    done = []
    for spine in spines:
        blocked = []
        for row in rows:
            mims = [p for p in row.placed if p.kind == "mim"]
            if spine.low <= row.below and row.above <= spine.high:
                blocked += [(p.x0 - MIM_KEEPOUT, p.x1 + MIM_KEEPOUT) for p in mims]
            elif row.above == spine.low or row.below == spine.high:
                blocked += [(pin.x - 0.8, pin.x + 0.8) for p in mims for pin in p.pins]
        xs = sorted(found[spine.net][1])
        wanted = xs[len(xs) // 2]
        others = [s.x for s in done if not (s.high < spine.low or spine.high < s.low)]
        # no other spine runs right beside a virtual ground
        guarded = [s.x for s in done if s.net in floorplan.FIRST
                   and not (s.high < spine.low or spine.high < s.low)]
        if spine.net not in floorplan.FIRST:
            others += [x + side * SPINE_PITCH for x in guarded for side in (-1, 1)]
        candidates = [snap(0.6 + 0.1 * k) for k in range(int((right - 0.6) / 0.1))]
        candidates.sort(key=lambda x: abs(x - wanted))
        free = lambda x: (x >= 0.6 and all(not (a < x < b) for a, b in blocked)  # noqa: E731
                          and all(abs(x - o) >= SPINE_PITCH for o in others))
        twin = floorplan.partner(spine.net)
        placed_twin = next((s for s in done if s.net == twin), None)
        if placed_twin is not None and axis is not None:
            candidates.insert(0, snap(2 * axis - placed_twin.x))
        if spine.net in floorplan.FIRST and axis is not None:
            candidates.insert(0, snap(axis + floorplan.FIRST[spine.net]))
        for x in candidates:
            if free(x):
                spine.x = x
                break
        else:
            raise SystemExit(f"no room for the spine of {spine.net}")
        done.append(spine)
    return {s.net: s for s in done}


def meets(low, high):
    if low.layer != high.layer or low.net == high.net:
        return False
    clearance = (low.width + high.width) / 2 + (0.3 if low.layer == "m4" else 0.14) + 0.05
    return abs(low.x - high.x) < clearance


def order_shared(channel, nets):
    """Nets reached from both sides, ordered so that no stub from below passes one from above."""
    after = {net: set() for net in nets}
    for low in channel.up:
        for high in channel.down:
            if low.net in nets and high.net in nets and meets(low, high):
                after[low.net].add(high.net)
    order, left = [], sorted(nets)
    while left:
        free = [n for n in left if not any(n in after[m] for m in left)]
        if not free:
            raise SystemExit(f"stubs of {left} cross each other both ways")
        order.append(free[0])
        left.remove(free[0])
    return order, after


def assign_tracks(channels, spines):
    for channel in channels:
        spans = {}
        for pin in channel.up + channel.down:
            low, high = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(low, pin.x), max(high, pin.x))
        for net, spine in spines.items():
            if net in spans:
                low, high = spans[net]
                spans[net] = (min(low, spine.x), max(high, spine.x))
        up_nets = {p.net for p in channel.up}
        down_nets = {p.net for p in channel.down}
        track = 0
        for number, group in enumerate([sorted(up_nets - down_nets), order_shared(channel, up_nets & down_nets),
                                        sorted(down_nets - up_nets)]):
            if number == 1:
                # each net goes on the lowest track above the nets whose stubs it must clear,
                # sharing it with nets whose spans lie apart
                order, after = group
                local = {}
                for net in order:
                    low, high = spans[net]
                    slot = max([local[m] + 1 for m in local if net in after[m]] + [0])
                    while any(local[m] == slot and not (spans[m][1] + 1.0 < low or high + 1.0 < spans[m][0])
                              for m in local):
                        slot += 1
                    local[net] = slot
                    channel.tracks[net] = (track + slot, low, high)
                track += max(local.values()) + 1 if local else 0
                continue
            ends = []
            for net in sorted(group, key=lambda n: spans[n][0]):
                low, high = spans[net]
                for index, end in enumerate(ends):
                    if end + 1.0 < low:
                        ends[index] = high
                        channel.tracks[net] = (track + index, low, high)
                        break
                else:
                    channel.tracks[net] = (track + len(ends), low, high)
                    ends.append(high)
            track += len(ends)
        channel.count = track
        for low in channel.up:
            for high in channel.down:
                if meets(low, high) and channel.tracks[low.net][0] >= channel.tracks[high.net][0]:
                    raise SystemExit(f"stub of {low.net} at x {low.x} meets {high.net} at x {high.x}")


def stack_heights(rows, channels):
    y = 0.0
    ring = {}
    for index, row in enumerate(rows):
        below = channels[row.below]
        if row.ring == "start":
            if index > 0:
                previous = channels[rows[index - 1].above]
                y = previous.y + previous.height(1.0)
            ring["bottom"] = y + RING_GAP / 2
            y += RING_GAP
        if index == 0 or row.ring == "start":
            below.y = y
            y += below.height(row.margin)
        elif rows[index - 1].ring != "end":
            y = below.y + below.height(row.margin)
        if row.tap_net:
            y += -TAP_STRIP[0] + 0.6
        row.y = snap(y)
        y = row.y + row.height
        above = channels[row.above]
        above.y, above.margin = y, row.margin
        if row.ring == "end" or index == len(rows) - 1:
            y += above.height(1.0)
        if row.ring == "end":
            ring["top"] = y + RING_GAP / 2
            y += RING_GAP
            after = channels[row.above + 1]
            after.y = y
            y += after.height(rows[index + 1].margin)
    return ring


def layout(args):
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    subcircuits = read_subcircuits([ROOT / p for p in CELLS])
    devices, ideal = flatten(subcircuits, TOP)
    devices = {d.name: d for d in devices}
    ports = subcircuits[TOP]["ports"]
    rows = floorplan.rows(devices, Row)

    keys = []
    for row in rows:
        for kind, payload in row.entries:
            key = entry_key(kind, payload, devices, row.plates_down)
            if key not in keys:
                keys.append(key)
    cells = generate(keys, work)

    place_rows(rows, devices, cells)
    channels = stack(rows, "VSS")
    spines = place_spines(rows, channels)
    assign_tracks(channels, spines)
    ring = stack_heights(rows, channels)

    def track_y(channel, net):
        return snap(channel.y + channel.margin + TRACK_PITCH * channel.tracks[net][0])

    cell = gdstk.Cell(TOP)
    for row in rows:
        for placed in row.placed:
            if placed.cell is not None:
                (x0, y0), (x1, y1) = placed.cell.bounding_box()
                y = snap(row.y + y1 if row.flip else row.y - y0)
                if placed.mirror:
                    origin = (snap(placed.x + x0 + x1), y)
                    cell.add(gdstk.Reference(placed.cell, origin, rotation=math.pi, x_reflection=not row.flip))
                else:
                    cell.add(gdstk.Reference(placed.cell, (placed.x, y), x_reflection=row.flip))
            for pin in placed.pins:
                pin.y = snap(pin.y + row.y)
        draw_taps(cell, row)

    if ring:
        ring_rows = [r for r in rows if r.tap_net and ring["bottom"] < r.y < ring["top"]]
        right = max(r.width for r in ring_rows) + 2.5
        draw_ring(cell, 1.0, ring["bottom"], right, ring["top"])
        for row in rows:
            if row.ring == "start":
                channels[row.below].up[-1].y = snap(ring["bottom"])

    # stubs, vias and tracks
    for channel in channels:
        vias = {}
        for pin in channel.up + channel.down:
            ty = track_y(channel, pin.net)
            near = any(abs(pin.x - x) < 0.4 for x in vias.get(pin.net, []))
            vias.setdefault(pin.net, []).append(pin.x)
            if pin.pad:
                square(cell, MCON, pin.x, pin.y, 0.17)
                square(cell, MET1, pin.x, pin.y, 0.29)
            if pin.layer == "m1":
                rect(cell, MET1, pin.x - pin.width / 2, pin.y, pin.x + pin.width / 2,
                     ty + (0.16 if pin.up else -0.16))
                if not near:
                    square(cell, VIA1, pin.x, ty, 0.15)
            else:
                rect(cell, MET4, pin.x - pin.width / 2, pin.y, pin.x + pin.width / 2,
                     ty + (0.3 if pin.up else -0.3))
                square(cell, VIA3, pin.x, ty, 0.2)
                square(cell, MET3, pin.x, ty, 0.5)
                square(cell, VIA2, pin.x, ty, 0.2)
                square(cell, MET2, pin.x, ty, 0.4)
        # stubs of one net from both sides that end side by side are joined, to leave no notch
        for low in channel.up:
            for high in channel.down:
                if low.net == high.net and low.layer == high.layer == "m1" and abs(low.x - high.x) < 0.6:
                    ty = track_y(channel, low.net)
                    rect(cell, MET1, min(low.x, high.x) - STUB_WIDTH / 2, ty - 0.16,
                         max(low.x, high.x) + STUB_WIDTH / 2, ty + 0.16)
        for net, (_, low, high) in channel.tracks.items():
            ty = track_y(channel, net)
            rect(cell, MET2, low - 0.2, ty - TRACK_WIDTH / 2, high + 0.2, ty + TRACK_WIDTH / 2)

    for net, spine in spines.items():
        ys = [track_y(channels[n], net) for n in range(spine.low, spine.high + 1) if net in channels[n].tracks]
        for ty in ys:
            square(cell, VIA2, spine.x, ty, 0.2)
            square(cell, MET2, spine.x, ty, 0.4)
        rect(cell, MET3, spine.x - SPINE_WIDTH / 2, min(ys) - 0.2, spine.x + SPINE_WIDTH / 2, max(ys) + 0.2)

    # port labels, on the spine or else on the track
    for net in ports:
        if net in spines:
            x, y, layer = spines[net].x, max(track_y(channels[n], net) for n in
                                               range(spines[net].low, spines[net].high + 1)
                                               if net in channels[n].tracks), "m3"
            shape = (x - SPINE_WIDTH / 2, y - 0.2, x + SPINE_WIDTH / 2, y + 0.2)
        else:
            channel = next((c for c in channels if net in c.tracks), None)
            if channel is None:
                raise SystemExit(f"port {net} has no pin in the layout")
            _, low, high = channel.tracks[net]
            x, y, layer = (low + high) / 2, track_y(channel, net), "m2"
            shape = (x - 0.2, y - TRACK_WIDTH / 2, x + 0.2, y + TRACK_WIDTH / 2)
        text, pin = LABEL[layer]
        rect(cell, pin, *shape)
        cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=text[0], texttype=text[1]))

    out = gdstk.Library("written by layout/frontend.py", unit=1e-6, precision=1e-9)
    out.add(cell, *cell.dependencies(True))
    path = Path(args.gds)
    path.parent.mkdir(parents=True, exist_ok=True)
    out.write_gds(str(path))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{TOP}: {len(devices)} devices, {len(spines)} spines, {x1 - x0:.1f} x {y1 - y0:.1f} um, written to {path}")
    if ideal:
        print("not drawn, being ideal: " + " ".join(ideal))


def draw_taps(cell, row):
    if not row.tap_net:
        return
    x0, x1 = ROW_X0 - 1.6, row.width + 0.5
    y0, y1 = row.y + TAP_STRIP[0], row.y + TAP_STRIP[1]
    implant = NSDM if row.nwell else PSDM
    rect(cell, TAP, x0, y0, x1, y1)
    rect(cell, implant, x0 - 0.13, y0 - 0.13, x1 + 0.13, y1 + 0.13)
    rect(cell, LI, x0 - 0.08, y0 + 0.085, x1 + 0.08, y1 - 0.085)
    x = x0 + 0.2
    while x + 0.2 <= x1:
        square(cell, LICON, x + 0.085, (y0 + y1) / 2, 0.17)
        x += 1.0
    if not row.nwell:
        return

    # well taps between tall devices, for latch-up
    top = row.y + row.height - 0.5
    for x in row.taps:
        rect(cell, TAP, x - 0.2, y0, x + 0.2, top)
        rect(cell, implant, x - 0.33, y0 - 0.13, x + 0.33, top + 0.13)
        rect(cell, LI, x - 0.115, y0 + 0.085, x + 0.115, top - 0.085)
        licon = y1 + 0.4
        while licon + 0.3 < top:
            square(cell, LICON, x, licon + 0.085, 0.17)
            licon += 2.0
    wells = [row.y + b[3] - p.cell.bounding_box()[0][1]
             for p in row.placed if p.cell is not None for b in boxes(p.cell, NWELL)]
    rect(cell, NWELL, x0 - 0.4, y0 - 0.4, x1 + 0.4, max(wells + [top + 0.4]))


def draw_ring(cell, x0, y0, x1, y1):
    half = RING_WIDTH / 2
    bars = [(x0 - half, y0 - half, x1 + half, y0 + half), (x0 - half, y1 - half, x1 + half, y1 + half),
            (x0 - half, y0 - half, x0 + half, y1 + half), (x1 - half, y0 - half, x1 + half, y1 + half)]
    for a, b, c, d in bars:
        rect(cell, TAP, a, b, c, d)
        rect(cell, PSDM, a - 0.13, b - 0.13, c + 0.13, d + 0.13)
        rect(cell, LI, a + 0.085, b + 0.085, c - 0.085, d - 0.085)
        horizontal = c - a > d - b
        for step in range(int(((c - a) if horizontal else (d - b)) // 2.0) - 1):
            t = 1.0 + 2.0 * step
            if horizontal:
                square(cell, LICON, a + t, (b + d) / 2, 0.17)
            else:
                square(cell, LICON, (a + c) / 2, b + t, 0.17)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default=str(ROOT / "build/layout/arlem_frontend.gds"))
    parser.add_argument("--work", default=str(ROOT / "build/layout"))
    layout(parser.parse_args())


if __name__ == "__main__":
    main()

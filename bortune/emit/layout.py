"""Floorplan and routing of the reference block, written out as a Magic Tcl script.

Devices are drawn by the kit's Magic generator and placed in rows, pMOS rows in one n-well and
nMOS rows in the p-substrate. Each device brings its terminals out on met2 leads to met1
verticals in a side channel at its left, and the verticals drop onto met2 tracks in a channel
under the row. Nets that reach more than one channel, and the ports, run on met1 trunks at the
left edge. A p+ ring around the nMOS rows and an n+ ring around the pMOS rows are the only body
and well ties, and each ring meets its supply trunk along its left side.
"""

from dataclasses import dataclass, field

from bortune import reference
from bortune.emit.probe import FetShape, units
from bortune.kit import NFET, PFET, UNIT_UM as UNIT

PITCH = 100      # track, vertical and lead pitch (0.5 um)
WIRE = 40        # met1 and met2 wire width (0.2 um)
PAD = 64         # via1 landing pad on met1 and met2 (0.32 um)
VIA = 52         # via1 as Magic paints it (0.26 um)
MCON = 34        # li to met1 contact (0.17 um)
RING = 58        # tap diffusion width of a guard ring (0.29 um)
DEVICE_GAP = 80  # nearest vertical's centre to a device's edge
ROW_GAP = 120    # lowest track of a channel to the top of the row under it
RING_GAP = 240   # ring centre line to anything it surrounds
WELL_GAP = 400   # n-well edge to the p+ ring's diffusion
WELL_OVER = 36   # n-well beyond the n+ ring's diffusion
SUPPLY = {NFET: "VSS", PFET: "VDD"}


class LayoutError(RuntimeError):
    pass


@dataclass
class Lead:
    net: str
    stripes: list
    y: int = 0


@dataclass
class Item:
    name: str
    shape: FetShape
    gate: str
    leads: list
    strap: bool = False
    geometry: object = None
    x: int = 0
    y: int = 0
    verticals: list = field(default_factory=list)

    def at(self, rect):
        dx, dy = self.x - self.geometry.bbox[0], self.y - self.geometry.bbox[1]
        return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)

    @property
    def placed_bbox(self):
        return self.at(self.geometry.bbox)


@dataclass
class Vertical:
    net: str
    x: int
    top: int
    vias: list
    gate: bool = False
    track: bool = True


def fet_item(device, name=None):
    shape = FetShape(device.model, device.w / device.nf, device.l, device.nf)
    stripes = range(device.nf + 1)
    leads = [Lead(device.s, [k for k in stripes if k % 2 == 0]),
             Lead(device.d, [k for k in stripes if k % 2 == 1])]
    return Item(name or device.name, shape, device.g, leads)


def dummy_item(name, like):
    rail = SUPPLY[like.shape.model]
    shape = FetShape(like.shape.model, like.shape.finger_w, like.shape.l, 1)
    return Item(name, shape, rail, [Lead(rail, [0]), Lead(rail, [1])])


def chunk_item(name, segments):
    """A run of series stack segments drawn as one multi-finger device sharing diffusions."""
    first, last = segments[0], segments[-1]
    shape = FetShape(NFET, first.w, first.l, len(segments))
    leads = [Lead(first.d, [0]), Lead(last.s, [len(segments)])]
    return Item(name, shape, first.g, leads)


def floorplan(sizing, row_width_um=None):
    """Rows of items, top to bottom, each tagged with its well.

    Matched groups (the mirror, the sensing pair, each row of stack segments) keep a dummy at
    each end. Groups fill rows first-fit, in order, up to the width of the widest group.
    """
    devices = {d.name: d for d in reference.devices(sizing)}
    item = {name: fet_item(devices[name]) for name in reference.CORE}
    item["M4"].strap = True

    mirror = [dummy_item("DM4L", item["M4"]), item["M5"], item["M4"], item["M6"],
              dummy_item("DM4R", item["M4"])]
    pair = [dummy_item("DM3L", item["M3"]), item["M3"], item["M2"], dummy_item("DM3R", item["M3"])]
    groups = {"p": [mirror, [item["M6C"]], [item["M8"]]],
              "n": [pair, [item["M1"]], [item["M2C"]], [item["M7"]]]}
    widest = max(row_width(group) for well in groups.values() for group in well)
    if row_width_um:
        widest = units(row_width_um)

    segments = [d for d in reference.devices(sizing) if d.stack]
    pitch = units(segments[0].l) + 58
    per_row = max(1, (widest - 2 * (pitch + 3 * PITCH)) // (pitch + PITCH // 2))
    runs, run = [], []
    for segment in segments:
        if run and (len(run) == per_row or run[-1].stack != segment.stack):
            runs.append(run)
            run = []
        run.append(segment)
    runs.append(run)
    row, count = [], 0
    for chunk in runs:
        if row and count + len(chunk) > per_row:
            groups["n"].append(stack_group(row, len(groups["n"])))
            row, count = [], 0
        row.append(chunk)
        count += len(chunk)
    groups["n"].append(stack_group(row, len(groups["n"])))

    rows = []
    for well in ("p", "n"):
        filled = []
        for group in groups[well]:
            width = row_width(group)
            for row in filled:
                if row[0] + width <= widest:
                    row[0] += width
                    row[1].extend(group)
                    break
            else:
                filled.append([width, list(group)])
        rows += [(well, items) for _, items in filled]
    return rows


def stack_group(chunks, index):
    items = [chunk_item(f"{chunk[0].name}_{chunk[-1].name.rsplit('_', 1)[1]}", chunk)
             for chunk in chunks]
    like = chunk_item("like", chunks[0][:1])
    return [dummy_item(f"DR{index}L", like)] + items + [dummy_item(f"DR{index}R", like)]


def row_width(items):
    """Rough width of a row before probing, for choosing how many stack segments fit."""
    total = 0
    for item in items:
        shape = item.shape
        well = 72 if shape.model == PFET else 0
        verticals = len(vertical_nets(item)) + item.strap
        total += (verticals * PITCH + DEVICE_GAP + PAD // 2 + shape.nf * (units(shape.l) + 58)
                  + 58 + well + PITCH)
    return total


def vertical_nets(item):
    nets = [item.gate] if not item.strap else []
    for lead in item.leads:
        if lead.net not in nets:
            nets.append(lead.net)
    return nets


def place_row(items, x_start, y_bottom):
    """Places a row's items left to right; returns the row's right edge and top."""
    x, top = x_start, y_bottom
    for item in items:
        geometry = item.geometry
        nets = vertical_nets(item)
        count = len(nets) + (1 if item.strap else 0)
        nearest = x + (count - 1) * PITCH + PITCH // 2
        item.x = nearest + DEVICE_GAP + PAD // 2
        item.y = y_bottom
        stripe_top = item.at(geometry.stripes[0])[3]
        for level, lead in enumerate(item.leads):
            lead.y = stripe_top + PAD // 2 + 40 + level * PITCH
        gate_y = item.at(geometry.gate_pads[0])
        gate_y = (gate_y[1] + gate_y[3]) // 2
        xs = [nearest - k * PITCH for k in range(count)]
        item.verticals = []
        if item.strap:
            drain = [lead for lead in item.leads if lead.net == item.gate][0]
            item.verticals.append(Vertical(item.gate, xs.pop(0), drain.y, [drain.y],
                                           gate=True, track=False))
        for net in nets:
            ys = [lead.y for lead in item.leads if lead.net == net]
            is_gate = net == item.gate and not item.strap
            item.verticals.append(Vertical(net, xs.pop(0), max(ys + [gate_y]) if ys else gate_y,
                                           ys, gate=is_gate))
        x = item.placed_bbox[2] + PITCH
        top = max(top, max(lead.y for lead in item.leads) + PAD // 2, item.placed_bbox[3])
    return x, top


def pack_tracks(spans):
    """Left-edge packing of (net, x0, x1) spans onto tracks; returns {net: track index}."""
    ends, slot = [], {}
    for net, x0, x1 in sorted(spans, key=lambda span: (span[1], span[2], span[0])):
        for index, end in enumerate(ends):
            if end + PITCH <= x0:
                ends[index] = x1
                slot[net] = index
                break
        else:
            slot[net] = len(ends)
            ends.append(x1)
    return slot, len(ends)


@dataclass
class Layout:
    cell: str
    rows: list
    trunks: dict
    channels: list
    rings: dict
    well: tuple
    ports: dict
    rungs: dict
    bbox: tuple = None


def build(sizing, geometries, row_width_um=None):
    rows = floorplan(sizing, row_width_um)
    for _, items in rows:
        for item in items:
            item.geometry = geometries[item.shape.key]
    port_nets = list(reference.PORTS)

    # channel nets, to find which need trunks
    def row_nets(items):
        return {v for item in items for v in vertical_nets(item)}

    seen = {}
    for index, (_, items) in enumerate(rows):
        for net in row_nets(items):
            seen.setdefault(net, set()).add(index)
    trunk_nets = ["VSS", "VDD"] + sorted(n for n in seen if n not in ("VSS", "VDD")
                                         and (len(seen[n]) > 1 or n in port_nets))
    trunk_x = {net: index * PITCH for index, net in enumerate(trunk_nets)}
    x_rows = len(trunk_nets) * PITCH + RING_GAP

    # rows top to bottom, channels under each row
    channels, y, right = [], 0, 0
    placed = []
    for index, (well, items) in enumerate(rows):
        if index > 0 and well != rows[index - 1][0]:
            y -= 2 * RING_GAP + WELL_GAP + RING
        x_end, top = place_row(items, x_rows, 0)
        row_top = top
        # shift the row so that its top sits at y
        shift = y - row_top
        for item in items:
            item.y += shift
            for lead in item.leads:
                lead.y += shift
            for vertical in item.verticals:
                vertical.top += shift
                vertical.vias = [v + shift for v in vertical.vias]
        bottom = min(item.placed_bbox[1] for item in items)
        gate_low = min(item.at(item.geometry.gate_pads[0])[1] for item in items)
        bottom = min(bottom, gate_low)
        right = max(right, x_end)
        spans = {}
        for item in items:
            for vertical in item.verticals:
                if not vertical.track:
                    continue
                x0 = trunk_x.get(vertical.net, vertical.x)
                lo, hi = spans.get(vertical.net, (x0, vertical.x))
                spans[vertical.net] = (min(lo, x0, vertical.x), max(hi, vertical.x))
        slot, count = pack_tracks([(net, lo, hi) for net, (lo, hi) in spans.items()])
        first = bottom - ROW_GAP - PAD // 2
        track_y = {net: first - slot[net] * PITCH for net in slot}
        rung = first - (count - 1) * PITCH - PAD // 2 - ROW_GAP // 2
        channels.append({"spans": spans, "y": track_y, "well": well, "top": y, "rung": rung})
        placed.append((well, items))
        y = first - (count - 1) * PITCH - PAD // 2 - ROW_GAP
    # trunk extents
    trunks = {}
    for net in trunk_nets:
        ys = [channel["y"][net] for channel in channels if net in channel["y"]]
        if ys:
            trunks[net] = (trunk_x[net], min(ys), max(ys))

    # rings and well
    def region(well):
        tops = [c["top"] for c in channels if c["well"] == well]
        lows = [min(c["y"].values()) for c in channels if c["well"] == well]
        return max(tops), min(lows)

    n_top, n_low = region("p")
    p_top, p_low = region("n")
    ring_right = right + RING_GAP
    rings = {
        "p": (trunk_x["VSS"], p_low - RING_GAP, ring_right, p_top + RING_GAP),
        "n": (trunk_x["VDD"], n_low - RING_GAP, ring_right, n_top + RING_GAP),
    }
    nring = rings["n"]
    half = RING // 2 + WELL_OVER
    well = (nring[0] - half, nring[1] - half, nring[2] + half, nring[3] + half)
    if well[1] - (rings["p"][3] + RING // 2) < WELL_GAP:
        raise LayoutError("the n-well comes too close to the p+ ring")

    # the supply trunks run the whole height of their rings, where they tie them
    for net, well_name in (("VSS", "p"), ("VDD", "n")):
        x0, lo, hi = trunks.get(net, (trunk_x[net], rings[well_name][3], rings[well_name][3]))
        ring = rings[well_name]
        trunks[net] = (x0, min(lo, ring[1] + PITCH), max(hi, ring[3] - PITCH))
    ports = {net: trunks[net] for net in port_nets}
    rungs = {name: [c["rung"] for c in channels if c["well"] == side][:-1]
             for name, side in (("p", "n"), ("n", "p"))}
    layout = Layout(sizing.cell, placed, trunks, channels, rings, well, ports, rungs)
    x0 = min(well[0], rings["p"][0] - RING // 2, min(t[0] for t in trunks.values()) - PAD // 2)
    layout.bbox = (x0, rings["p"][1] - RING // 2, well[2], well[3])
    return layout


PROCS = r"""
proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc via12 {x y} {
    rect m1 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect m2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc fet {generator name x y bbox params} {
    box values $x $y $x $y
    magic::gencell sky130::$generator $name {*}$params
    select cell $name
    set placed [box values]
    if {$placed != $bbox} {
        puts "BORTUNE-ERROR: $name placed at $placed, expected $bbox"
    }
    select clear
}

# Ring of tap diffusion, contacts and li on the centre line x0 y0 x1 y1, with a rung across
# each channel so that no diffusion lies more than 15 um from a tap (LU.2, LU.3).
proc ring {tap contact x0 y0 x1 y1 rungs} {
    set sides [list $x0 $y0 $x1 $y0  $x0 $y1 $x1 $y1  $x0 $y0 $x0 $y1  $x1 $y0 $x1 $y1]
    foreach y $rungs {
        lappend sides $x0 $y $x1 $y
    }
    foreach {a b c d} $sides {
        rect $tap [expr {$a - 29}] [expr {$b - 29}] [expr {$c + 29}] [expr {$d + 29}]
        rect li [expr {$a - 17}] [expr {$b - 17}] [expr {$c + 17}] [expr {$d + 17}]
    }
    foreach y [concat $y0 $y1 $rungs] {
        rect $contact [expr {$x0 + 60}] [expr {$y - 17}] [expr {$x1 - 60}] [expr {$y + 17}]
    }
    set ys [lsort -integer [concat $y0 $y1 $rungs]]
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        rect $contact [expr {$x0 - 17}] [expr {$low + 60}] [expr {$x0 + 17}] [expr {$high - 60}]
        rect $contact [expr {$x1 - 17}] [expr {$low + 60}] [expr {$x1 + 17}] [expr {$high - 60}]
    }
}

proc guard_ring_p {x0 y0 x1 y1 rungs} {
    ring psd psc $x0 $y0 $x1 $y1 $rungs
}

proc guard_ring_n {x0 y0 x1 y1 rungs} {
    ring nsd nsc $x0 $y0 $x1 $y1 $rungs
}

# A ring meets its supply trunk through li-to-met1 contacts along the ring's left side.
proc ring_tie {x y0 y1} {
    for {set y $y0} {$y + 17 <= $y1} {incr y 400} {
        rect mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    }
}

# The drain-to-gate strap of a diode-connected device.
proc diode_strap {x y_gate y_drain} {
    rect m1 [expr {$x - 20}] $y_gate [expr {$x + 20}] $y_drain
    via12 $x $y_drain
}

proc port_label {name index x y layer} {
    box values [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
    label $name FreeSans 0.2 0 0 0 center $layer
    port make $index
    port use [expr {$name == "VREF" ? "signal" : ($name == "VSS" ? "ground" : "power")}]
    port class inout
}
"""


def tcl(layout, source):
    out = [f"# {layout.cell}.tcl: written by bortune emit from {source}; do not edit",
           "drc off", "snap internal", "suspendall",
           f"cellname rename (UNNAMED) {layout.cell}", f"load {layout.cell}"]
    out.append(PROCS.strip())

    out.append("\n# devices")
    for _, items in layout.rows:
        for item in items:
            bbox = " ".join(str(v) for v in item.placed_bbox)
            out.append(f"fet {item.shape.model} {item.name} "
                       f"{item.x} {item.y} {{{bbox}}} {{{item.shape.params()}}}")

    out.append("\n# leads, gate bars and side-channel verticals")
    for index, (_, items) in enumerate(layout.rows):
        channel = layout.channels[index]
        for item in items:
            out.extend(item_routes(item, channel))

    out.append("\n# channel tracks")
    for channel in layout.channels:
        for net, (x0, x1) in sorted(channel["spans"].items()):
            y = channel["y"][net]
            out.append(f"rect m2 {x0 - PAD // 2} {y - WIRE // 2} {x1 + PAD // 2} {y + WIRE // 2}")
            if net in layout.trunks:
                out.append(f"via12 {layout.trunks[net][0]} {y}")

    out.append("\n# trunks")
    for net, (x, y0, y1) in sorted(layout.trunks.items()):
        out.append(f"rect m1 {x - PAD // 2} {y0 - PAD // 2} {x + PAD // 2} {y1 + PAD // 2}")

    out.append("\n# guard rings and well")
    well = layout.well
    out.append(f"rect nwell {well[0]} {well[1]} {well[2]} {well[3]}")
    p, n = layout.rings["p"], layout.rings["n"]
    rungs = {side: " ".join(str(y) for y in layout.rungs[side]) for side in ("p", "n")}
    out.append(f"guard_ring_p {p[0]} {p[1]} {p[2]} {p[3]} {{{rungs['p']}}}")
    out.append(f"guard_ring_n {n[0]} {n[1]} {n[2]} {n[3]} {{{rungs['n']}}}")
    for net, ring in (("VSS", p), ("VDD", n)):
        x, y0, y1 = layout.trunks[net]
        out.append(f"ring_tie {x} {max(y0, ring[1] + 100)} {min(y1, ring[3] - 100)}")

    out.append("\n# ports")
    for index, net in enumerate(reference.PORTS, start=1):
        x, y0, y1 = layout.ports[net]
        out.append(f"port_label {net} {index} {x} {y1} m1")

    bbox = " ".join(str(v) for v in layout.bbox)
    out += ["\nresumeall", "select top cell",
            f"puts \"BORTUNE-BBOX [box values] planned {bbox}\"",
            "drc on", "cd build/mag", "writeall force",
            f"gds write ../gds/{layout.cell}.gds", "quit -noprompt"]
    return "\n".join(out) + "\n"


def item_routes(item, channel):
    out = []
    stripes = [item.at(rect) for rect in item.geometry.stripes]
    pads = [item.at(rect) for rect in item.geometry.gate_pads]
    bbox = item.placed_bbox

    # gate bar under the fingers, out to the nearest vertical
    gate_vertical = item.verticals[0]
    y0, y1 = pads[0][1], pads[0][3]
    out.append(f"rect m1 {gate_vertical.x - WIRE // 2} {y0} {pads[-1][2]} {y1}")

    # stripes up to their lead, lead out to its vertical
    for lead in item.leads:
        vertical = [v for v in item.verticals
                    if v.track and v.net == lead.net and lead.y in v.vias][0]
        for k in lead.stripes:
            sx0, _, sx1, stop = stripes[k]
            out.append(f"rect m1 {sx0} {stop} {sx1} {lead.y}")
            out.append(f"via12 {(sx0 + sx1) // 2} {lead.y}")
        far = max((sx0 + sx1) // 2 for sx0, _, sx1, _ in (stripes[k] for k in lead.stripes))
        out.append(f"rect m2 {vertical.x} {lead.y - WIRE // 2} {far} {lead.y + WIRE // 2}")

    for vertical in item.verticals:
        if not vertical.track:
            gate_y = (y0 + y1) // 2
            out.append(f"diode_strap {vertical.x} {gate_y} {vertical.top}")
            continue
        bottom = channel["y"][vertical.net]
        out.append(f"rect m1 {vertical.x - WIRE // 2} {bottom} {vertical.x + WIRE // 2} "
                   f"{vertical.top}")
        for y in vertical.vias + [bottom]:
            out.append(f"via12 {vertical.x} {y}")
    return out


WIDTH_STEPS = (1.0, 1.1, 1.2, 1.3, 1.4, 1.5, 1.6, 1.8, 2.0)


def widths(sizing):
    """Row widths the floorplan tries, in um, as multiples of the widest device group."""
    base = max(row_width(items) for _, items in floorplan(sizing)[:1]) * UNIT
    return [round(base * step, 1) for step in WIDTH_STEPS]


def shapes(sizing):
    seen = {}
    for width in widths(sizing):
        for _, items in floorplan(sizing, width):
            for item in items:
                seen[item.shape.key] = item.shape
    return [seen[key] for key in sorted(seen)]


def smallest(sizing, geometries):
    """The floorplan of least bounding box over the tried row widths."""
    best = None
    for width in widths(sizing):
        plan = build(sizing, geometries, width)
        area = (plan.bbox[2] - plan.bbox[0]) * (plan.bbox[3] - plan.bbox[1])
        if best is None or area < best[0]:
            best = (area, plan)
    return best[1]

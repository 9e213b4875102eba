"""Floorplan and routing of the reference block, written out as a Magic Tcl script.

Devices are drawn by the kit's Magic generator and placed in rows, pMOS rows in one n-well and
nMOS rows in the p-substrate. A matched group (with its dummies) sits at the least device
spacing. Source and drain stripes drop on met1 straight into a channel of met2 tracks under the
row; gates leave on met2 leads above the group to met1 verticals in a side channel at the group's
left, which drop onto the same tracks. Nets that reach more than one channel, and the ports, run
on met1 trunks at the left edge. A p+ ring around the nMOS rows and an n+ ring around the pMOS
rows are the only body and well ties, and each ring meets its supply trunk along its left side.
"""

from dataclasses import dataclass

from bortune import reference
from bortune.emit.probe import FetShape, units
from bortune.kit import NFET, PFET, UNIT_UM as UNIT

PITCH = 100      # track, vertical and lead pitch (0.5 um)
WIRE = 40        # met1 and met2 wire width (0.2 um)
PAD = 64         # via1 landing pad on met1 and met2 (0.32 um)
GROUP_GAP = 60   # between the cells of a matched group (0.3 um)
DEVICE_GAP = 80  # nearest vertical's pad to a group's first cell
ROW_GAP = 120    # lowest device edge of a row to its first track
CHANNEL_GAP = 60 # last track of a channel to the next row's highest lead
RING_GAP = 240   # ring centre line to anything it surrounds
WELL_GAP = 400   # n-well edge to the p+ ring's diffusion
RING = 58        # tap diffusion width of a guard ring (0.29 um)
WELL_OVER = 36   # n-well beyond the n+ ring's diffusion
SUPPLY = {NFET: "VSS", PFET: "VDD"}


@dataclass
class Lead:
    """Stripes of one net, each dropped on met1 to that net's track."""
    net: str
    stripes: list


@dataclass
class Item:
    name: str
    shape: FetShape
    gate: str
    leads: list
    strap: bool = False
    tie: bool = False
    geometry: object = None
    x: int = 0
    y: int = 0
    gate_y: int = 0
    riser_x: int = 0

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


def fet_item(device, name=None):
    shape = FetShape(device.model, device.w / device.nf, device.l, device.nf)
    stripes = range(device.nf + 1)
    leads = [Lead(device.s, [k for k in stripes if k % 2 == 0]),
             Lead(device.d, [k for k in stripes if k % 2 == 1])]
    return Item(name or device.name, shape, device.g, leads)


def dummy_item(name, like):
    rail = SUPPLY[like.shape.model]
    shape = FetShape(like.shape.model, like.shape.finger_w, like.shape.l, 1)
    return Item(name, shape, rail, [Lead(rail, [0, 1])], tie=True)


def chunk_item(name, segments):
    """A run of series stack segments drawn as one multi-finger device sharing diffusions."""
    first, last = segments[0], segments[-1]
    shape = FetShape(NFET, first.w, first.l, len(segments))
    leads = [Lead(first.d, [0]), Lead(last.s, [len(segments)])]
    return Item(name, shape, first.g, leads)


# matched groups in drawn order, each with the device whose fingers its end dummies copy
MATCHED = ((("M5", "M4", "M6"), "M4"), (("M3", "M2"), "M3"))


def floorplan(sizing, row_width_um=None):
    """Rows of groups of items, top to bottom, each row tagged with its well.

    Matched groups (the mirror, the sensing pair, each row of stack segments) keep a dummy at
    each end. Every other core device stands alone without dummies, the MOS capacitor MC too.
    Groups fill rows first-fit, in order, up to the width of the widest group.
    """
    devices = {d.name: d for d in reference.devices(sizing)}
    item = {name: fet_item(devices[name]) for name in reference.CORE}
    item["M4"].strap = True

    wells = {NFET: "n", PFET: "p"}
    groups, matched = {"p": [], "n": []}, set()
    for members, like in MATCHED:
        group = ([dummy_item(f"D{like}L", item[like])] + [item[name] for name in members]
                 + [dummy_item(f"D{like}R", item[like])])
        groups[wells[item[like].shape.model]].append(group)
        matched.update(members)
    for name in reference.CORE:
        if name not in matched:
            groups[wells[item[name].shape.model]].append([item[name]])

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
                    row[1].append(group)
                    break
            else:
                filled.append([width, [group]])
        rows += [(well, row_groups) for _, row_groups in filled]
    return rows


def stack_group(chunks, index):
    items = [chunk_item(f"{chunk[0].name}_{chunk[-1].name.rsplit('_', 1)[1]}", chunk)
             for chunk in chunks]
    like = chunk_item("like", chunks[0][:1])
    return [dummy_item(f"DR{index}L", like)] + items + [dummy_item(f"DR{index}R", like)]


def row_width(group):
    """Rough width of a group before probing, for filling rows."""
    total = (len(gate_nets(group)) * PITCH + DEVICE_GAP + PAD // 2 + PITCH
             + GROUP_GAP * (len(group) - 1))
    for item in group:
        shape = item.shape
        well = 72 if shape.model == PFET else 0
        total += shape.nf * (units(shape.l) + 58) + 58 + well
    return total


def gate_nets(group):
    """Gate nets that a group brings out on leads; straps and dummy ties stay local."""
    nets = []
    for item in group:
        if not (item.strap or item.tie) and item.gate not in nets:
            nets.append(item.gate)
    return nets


def place_row(groups, x_start, top):
    """Places a row's groups left to right with their cells' tops at top.

    Returns the side-channel verticals and the row's right edge and highest lead.
    """
    x, verticals, lead_top = x_start, [], top
    for group in groups:
        nets = gate_nets(group)
        xs = {net: x + PITCH // 2 + k * PITCH for k, net in enumerate(nets)}
        x = x + PITCH // 2 + max(len(nets) - 1, 0) * PITCH + PAD // 2 + DEVICE_GAP
        tops = {}
        for item in group:
            bbox = item.geometry.bbox
            item.x, item.y = x, top - (bbox[3] - bbox[1])
            x = item.placed_bbox[2] + GROUP_GAP
            pad = item.at(item.geometry.gate_pads[0])
            item.riser_x = pad[0] + PAD // 2
            if item.gate not in nets or item.strap or item.tie:
                continue
            bar_top = max(item.at(p)[3] for p in item.geometry.gate_pads)
            item.gate_y = bar_top + 110 + nets.index(item.gate) * PITCH
            tops[item.gate] = max(tops.get(item.gate, item.gate_y), item.gate_y)
            lead_top = max(lead_top, item.gate_y + PAD // 2)
        verticals.append({net: Vertical(net, xs[net], tops[net]) for net in nets})
        x += PITCH - GROUP_GAP
    return verticals, x, lead_top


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
    channels: list
    trunks: dict
    rings: dict
    well: tuple
    ports: dict
    rungs: dict
    bbox: tuple = None


def drops(item):
    """(net, x) of every stripe that drops to the channel."""
    out = []
    for lead in item.leads:
        for k in lead.stripes:
            stripe = item.at(item.geometry.stripes[k])
            out.append((lead.net, (stripe[0] + stripe[2]) // 2))
    return out


def build(sizing, geometries, row_width_um=None):
    rows = floorplan(sizing, row_width_um)
    for _, groups in rows:
        for group in groups:
            for item in group:
                item.geometry = geometries[item.shape.key]
    port_nets = list(reference.PORTS)

    # nets of each row's channel, to find which need trunks
    seen = {}
    for index, (_, groups) in enumerate(rows):
        for group in groups:
            nets = gate_nets(group) + [net for item in group for net, _ in drops(item)]
            for net in nets:
                seen.setdefault(net, set()).add(index)
    trunk_nets = ["VSS", "VDD"] + sorted(n for n in seen if n not in ("VSS", "VDD")
                                         and (len(seen[n]) > 1 or n in port_nets))
    trunk_x = {net: index * PITCH for index, net in enumerate(trunk_nets)}
    x_rows = len(trunk_nets) * PITCH + RING_GAP

    # rows top to bottom, a channel under each row
    channels, y, right = [], 0, 0
    for index, (well, groups) in enumerate(rows):
        if index > 0 and well != rows[index - 1][0]:
            y -= 2 * RING_GAP + WELL_GAP + RING
        verticals, x_end, lead_top = place_row(groups, x_rows, 0)
        shift = y - lead_top
        items = [item for group in groups for item in group]
        for item in items:
            item.y += shift
            item.gate_y += shift
        for vertical in (v for group in verticals for v in group.values()):
            vertical.top += shift
        bottom = min(item.placed_bbox[1] for item in items)
        right = max(right, x_end)
        spans = {}
        points = [(v.net, v.x) for group in verticals for v in group.values()]
        points += [d for item in items for d in drops(item)]
        for net, x in points:
            x0 = trunk_x.get(net, x)
            lo, hi = spans.get(net, (x0, x))
            spans[net] = (min(lo, x0, x), max(hi, x))
        slot, count = pack_tracks([(net, lo, hi) for net, (lo, hi) in spans.items()])
        first = bottom - ROW_GAP - PAD // 2
        track_y = {net: first - slot[net] * PITCH for net in slot}
        last = first - (count - 1) * PITCH
        channels.append({"spans": spans, "y": track_y, "well": well, "top": y,
                         "rung": last - PAD // 2 - CHANNEL_GAP // 2, "groups": groups,
                         "verticals": verticals})
        y = last - PAD // 2 - CHANNEL_GAP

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

    # the supply trunks run the whole height of their rings, where they tie them
    for net, side in (("VSS", "p"), ("VDD", "n")):
        ring = rings[side]
        x0, lo, hi = trunks.get(net, (trunk_x[net], ring[3], ring[3]))
        trunks[net] = (x0, min(lo, ring[1] + PITCH), max(hi, ring[3] - PITCH))
    ports = {net: trunks[net] for net in port_nets}
    rungs = {name: [c["rung"] for c in channels if c["well"] == side][:-1]
             for name, side in (("p", "n"), ("n", "p"))}
    layout = Layout(sizing.cell, channels, trunks, rings, well, ports, rungs)
    x0 = min(well[0], rings["p"][0] - RING // 2, min(t[0] for t in trunks.values()) - PAD // 2)
    layout.bbox = (x0, rings["p"][1] - RING // 2, well[2], well[3])
    return layout


PROCS = "bortune/emit/layout.tcl"



def tcl(layout, source):
    out = [f"# {layout.cell}.tcl: written by bortune emit from {source}; do not edit",
           "drc off", "snap internal", "suspendall",
           f"cellname rename (UNNAMED) {layout.cell}", f"load {layout.cell}"]
    out.append(f"source {PROCS}")

    out.append("\n# devices")
    for channel in layout.channels:
        for group in channel["groups"]:
            for item in group:
                bbox = " ".join(str(v) for v in item.placed_bbox)
                out.append(f"fet {item.shape.model} {item.name} {item.x} {item.y} {{{bbox}}} "
                           f"{{{item.shape.params()}}}")

    out.append("\n# gate bars and leads, stripe drops, side-channel verticals")
    for channel in layout.channels:
        for group, verticals in zip(channel["groups"], channel["verticals"]):
            for item in group:
                out.extend(item_routes(item, channel, verticals))
        for vertical in (v for group in channel["verticals"] for v in group.values()):
            bottom = channel["y"][vertical.net]
            out.append(f"rect m1 {vertical.x - WIRE // 2} {bottom} {vertical.x + WIRE // 2} "
                       f"{vertical.top}")
            out.append(f"via12 {vertical.x} {bottom}")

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
            "drc on", "if {![info exists bortune_out]} {set bortune_out build}",
            "cd $bortune_out/mag", "writeall force",
            f"gds write ../gds/{layout.cell}.gds", "quit -noprompt"]
    return "\n".join(out) + "\n"


def item_routes(item, channel, verticals):
    out = []
    pads = [item.at(rect) for rect in item.geometry.gate_pads]
    bar = (pads[0][0], min(p[1] for p in pads), pads[-1][2], max(p[3] for p in pads))

    # gate bar over the fingers' contacts; a strap or tie lands on it over its stripe, with
    # its pad lifted so that it keeps met1 spacing to the stripe's end below
    if item.strap or item.tie:
        drain = [lead for lead in item.leads if lead.net == item.gate][0]
        stripe = item.at(item.geometry.stripes[drain.stripes[0]])
        x = (stripe[0] + stripe[2]) // 2
        bar = (min(bar[0], x - PAD // 2), bar[1], max(bar[2], x + PAD // 2), bar[3])
        out.append(f"rect m1 {bar[0]} {bar[1]} {bar[2]} {bar[3]}")
        lifted = bar[3] + PAD // 2 - 23
        if item.strap:
            out.append(f"diode_strap {x} {lifted} {stripe[1] - 60}")
        else:
            out.append(f"tie_gate {x} {lifted} {stripe[1] - 60}")
    else:
        out.append(f"rect m1 {bar[0]} {bar[1]} {bar[2]} {bar[3]}")
        vertical = verticals[item.gate]
        out.append(f"rect m1 {item.riser_x - WIRE // 2} {bar[1]} {item.riser_x + WIRE // 2} "
                   f"{item.gate_y}")
        out.append(f"via12 {item.riser_x} {item.gate_y}")
        out.append(f"rect m2 {vertical.x} {item.gate_y - WIRE // 2} {item.riser_x} "
                   f"{item.gate_y + WIRE // 2}")
        out.append(f"via12 {vertical.x} {item.gate_y}")

    # stripes dropped to their tracks
    for lead in item.leads:
        track = channel["y"][lead.net]
        for k in lead.stripes:
            stripe = item.at(item.geometry.stripes[k])
            out.append(f"rect m1 {stripe[0]} {track} {stripe[2]} {stripe[1]}")
            out.append(f"via12 {(stripe[0] + stripe[2]) // 2} {track}")
    return out


# 1.0 to 2.0 in steps of 0.02, fine enough to find each width at which a stack row takes one
# segment more
WIDTH_STEPS = tuple(1 + k / 50 for k in range(51))


def widths(sizing):
    """Row widths the floorplan tries, in um, as multiples of the widest device group."""
    base = max(row_width(group) for _, groups in floorplan(sizing) for group in groups) * UNIT
    return [round(base * step, 1) for step in WIDTH_STEPS]


def shapes(sizing):
    seen = {}
    for width in widths(sizing):
        for _, groups in floorplan(sizing, width):
            for item in (item for group in groups for item in group):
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

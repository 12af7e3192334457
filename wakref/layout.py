# ------------------------------------------------------------------------------
# layout.py  Magic script of vref from the design file
# ------------------------------------------------------------------------------

import collections
import dataclasses

from . import WakrefError
from . import design as designs
from .design import GAP, TAP


class LayoutError(WakrefError):
    pass


# ------------------------------------------------------------------------------
# Drawing rules, um
# ------------------------------------------------------------------------------

CONTACT      = 0.17    # licon and mcon
CONTACT_EDGE = 0.06    # diffusion around a tap contact
POLY_END     = 0.15    # poly past the diffusion, far side
BUS_GAP      = 0.30    # diffusion to poly bus
BUS          = 0.50    # poly bus height
STUB         = 0.32    # metal1 stub width
PAD          = 0.32    # metal1 and metal2 around a via1
VIA          = 0.26    # via1
TRACK        = 0.32    # metal2 track height
PITCH        = 0.48    # metal2 track pitch
CHANNEL_GAP  = 0.30    # bus to first track, last track to next row
ISLAND_GAP   = 0.80    # diffusion to diffusion in a row
SPINE_PITCH  = 0.60    # metal1 spines left of the rows
SPINE_CLEAR  = 4.00    # last spine to the rows
RING         = 0.60    # guard ring width
RING_CLEAR   = 1.50    # rows to ring
WELL_EDGE    = 0.60    # n-well past the n+ ring
REGION_GAP   = 3.00    # p+ ring to n-well
MIM_PITCH    = 24.0    # capacitor tiles

TYPES = {
    "sky130_fd_pr__nfet_01v8_lvt": ("nfetlvt", "n"),
    "sky130_fd_pr__nfet_01v8":     ("nfet", "n"),
    "sky130_fd_pr__pfet_01v8_lvt": ("pfetlvt", "p"),
    "sky130_fd_pr__pfet_01v8":     ("pfet", "p"),
    "sky130_fd_pr__pfet_01v8_hvt": ("pfethvt", "p"),
}

# ------------------------------------------------------------------------------
# Floor plan, rows from the bottom of each region
# ------------------------------------------------------------------------------

NMOS_ROWS = ["dummy", "load", "core", "trim", "dummy"]
PMOS_ROWS = ["dummy", "mirror", "inverters", "pullup", "dummy"]
STACKS    = ["M3A", "M4A", "M4B", "M4C", "M3B"]
BRANCHES  = ["MP1", "MP2", "MP3", "MPO"]

# Row-end dummies in the PMOS array have 1 um gates. Dummies as long as the
# 20 um mirror units would make a row of two stacks about 40 um wider than the
# NMOS rows and put the cell over its area limit. The end islands still see a
# neighbouring diffusion at ISLAND_GAP, and the common centroid of the mirror
# spreads what remains of the end effect equally over the branches.
PMOS_END_L = 1.0


def group(circuit, entry):
    """The rows of one entry of the floor plan, as lists of strip names."""
    names = [strip.name for strip in circuit.strips]
    pick = lambda *prefixes: [name for name in names if name.startswith(prefixes)]
    if entry == "load":
        # M1C and M2C fill the shortest row of the load
        rows = [[name] for name in names if name.startswith("MV")]
        shortest = min(rows, key=lambda row: circuit.strip(row[0]).gates)
        shortest += pick("M1C_", "M2C_")
        return rows
    if entry == "core":
        return core_rows(circuit)
    if entry == "trim":
        return [pick("SW") + pick("INVN") + pick("SUPD", "SUI1", "SUI2", "SUI3", "SURS", "SUC")]
    if entry == "mirror":
        return mirror_rows(circuit)
    if entry == "inverters":
        return [pick("INVP") + pick("SUSW", "SUIS")]
    if entry == "pullup":
        # copy and pull-up stacks in rows no wider than the mirror's
        width = max(strips_width(circuit, row) for row in mirror_rows(circuit))
        return fill(circuit, pick("SUQ"), width) + fill(circuit, pick("SUPU"), width)
    raise ValueError(entry)


def mirror_rows(circuit):
    """Mirror stacks two to a row, each branch point-symmetric about the middle of the block.

    The branches are dealt from the outside in, so MP1 takes the outer rows
    and the output stacks the middle ones. An odd stack left in a branch goes
    to the middle of the sequence."""
    names = [strip.name for strip in circuit.strips]
    front, middle, back = [], [], []
    for branch in BRANCHES:
        stacks = [name for name in names if name.startswith(f"{branch}_")]
        for index in range(0, len(stacks) - 1, 2):
            front.append(stacks[index])
            back.append(stacks[index + 1])
        if len(stacks) % 2:
            middle.append(stacks[-1])
    sequence = front + middle + back[::-1]
    return [sequence[index:index + 2] for index in range(0, len(sequence), 2)]


def fill(circuit, names, width):
    """Islands in order, in rows no wider than width; an island wider than that has a row of its own."""
    rows = []
    for name in names:
        if rows and strips_width(circuit, rows[-1] + [name]) <= width:
            rows[-1].append(name)
        else:
            rows.append([name])
    return rows


def strips_width(circuit, names):
    return sum(island_length(circuit.strip(name)) for name in names) + nm(ISLAND_GAP) * (len(names) - 1)


def core_rows(circuit):
    """M3 halves and M4 thirds in five rows, then the M2 pairs and M1, each to the row with fewest gates.

    M1 goes to the middle of its row, near the common centroid of the M2
    units around it."""
    names = [strip.name for strip in circuit.strips]
    rows = [[stack] for stack in STACKS if stack in names]
    gates = [circuit.strip(row[0]).gates for row in rows]
    for name in (name for name in names if name.startswith("M2_")):
        index = gates.index(min(gates))
        rows[index].append(name)
        gates[index] += circuit.strip(name).gates
    for name in (name for name in names if name.startswith("M1_")):
        index = gates.index(min(gates))
        row = rows[index]
        row.insert(1 + (len(row) - 1) // 2, name)
        gates[index] += circuit.strip(name).gates
    return rows


def nm(value):
    """Round to Magic's 5 nm grid, in nm."""
    return int(round(value * 200)) * 5


@dataclasses.dataclass
class Stub:
    x: int
    y: int
    net: str


class Drawing:
    def __init__(self):
        self.lines = []
        self.gates = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.lines.append(f"box {x1 / 1000:g}um {y1 / 1000:g}um {x2 / 1000:g}um {y2 / 1000:g}um")
        self.lines.append(f"paint {layer}")

    def label(self, text, layer, x1, y1, x2, y2, port=True):
        self.lines.append(f"box {x1 / 1000:g}um {y1 / 1000:g}um {x2 / 1000:g}um {y2 / 1000:g}um")
        self.lines.append(f"label {text} c {layer}")
        if port:
            self.lines.append("port make")

    def comment(self, text):
        self.lines.append("")
        self.lines.append(f"# {text}")


# ------------------------------------------------------------------------------
# Islands
# ------------------------------------------------------------------------------

def island_length(strip):
    gates = strip.gates
    gaps = sum(count - 1 for count in strip.counts)
    return nm(TAP * len(strip.nodes) + strip.l * gates + GAP * gaps)


def draw_island(drawing, strip, x0, y0):
    """Diffusion, gates, taps and the gate bus of one strip. Returns the stubs it needs."""
    gate_type, polarity = TYPES[strip.model]
    diff, contact = ("ndiff", "ndc") if polarity == "n" else ("pdiff", "pdc")
    w, l = nm(strip.w), nm(strip.l)
    length = island_length(strip)
    drawing.box(diff, x0, y0, x0 + length, y0 + w)

    # The uncontacted nodes between gates carry the netlist's names. Without
    # them the inner nodes of parallel mirror stacks, which netgen can swap,
    # come out of extraction named by their place.
    stubs, gates, x, gaps = [], [], x0, 0
    for index, count in enumerate(strip.counts):
        stubs.append(tap(drawing, contact, strip.nodes[index], x, y0, w))
        x += nm(TAP)
        for gate in range(count):
            if gate:
                gaps += 1
                drawing.label(f"{strip.name}_N{gaps}", diff, x, y0, x + nm(GAP), y0 + w, port=False)
                x += nm(GAP)
            gates.append(x)
            x += l
    stubs.append(tap(drawing, contact, strip.nodes[-1], x, y0, w))

    bus_bottom = y0 + w + nm(BUS_GAP)
    bus_top = bus_bottom + nm(BUS)
    if strip.name != "DUMMY":
        for index, gx in enumerate(gates):
            drawing.gates[f"{strip.name}_{index + 1}"] = ((gx + l / 2) / 1000, (y0 + w / 2) / 1000)
    for gx in gates:
        drawing.box(gate_type, gx, y0, gx + l, y0 + w)
        drawing.box("poly", gx, y0 - nm(POLY_END), gx + l, y0)
        drawing.box("poly", gx, y0 + w, gx + l, bus_bottom)
    drawing.box("poly", gates[0], bus_bottom, gates[-1] + l, bus_top)

    # gate contact over the middle of the first finger
    cx = gates[0] + l // 2
    half = nm(CONTACT) // 2
    cy = (bus_bottom + bus_top) // 2
    drawing.box("pc", cx - half, cy - half, cx + half, cy + half)
    drawing.box("li", cx - half - nm(0.08), cy - half, cx + half + nm(0.08), cy + half)
    drawing.box("li", cx - half, cy - half, cx + half, bus_top + nm(0.40))
    my = bus_top + nm(0.40) - nm(CONTACT)
    drawing.box("mcon", cx - half, my, cx + half, my + nm(CONTACT))
    stubs.append(Stub(cx, my - nm(0.06), strip.gate))
    return stubs


def tap(drawing, contact, net, x, y0, w):
    cx = x + nm(TAP) // 2
    half = nm(CONTACT) // 2
    bottom, top = y0 + nm(CONTACT_EDGE), y0 + w - nm(CONTACT_EDGE)
    drawing.box(contact, cx - half, bottom, cx + half, top)
    drawing.box("li", cx - half, bottom - nm(0.08), cx + half, top + nm(0.08))
    my = top + nm(0.08) - nm(CONTACT)
    drawing.box("mcon", cx - half, my, cx + half, my + nm(CONTACT))
    return Stub(cx, my - nm(0.06), net)


def dummy_strip(model, w, l, tie):
    return designs.Strip("DUMMY", model, w, l, tie, [tie, tie], [1], tie)


def end_dummy(strip, tie):
    l = strip.l if strip.polarity == "n" else min(strip.l, PMOS_END_L)
    return dummy_strip(strip.model, strip.w, l, tie)


# ------------------------------------------------------------------------------
# Rows and channels
# ------------------------------------------------------------------------------

def dummy_width(circuit):
    """Width that a dummy row fills, that of a full row of the load."""
    unit = circuit.design["unit"]
    return 17 * (nm(unit["l"]) + nm(GAP)) + 4 * nm(TAP)


@dataclasses.dataclass
class Row:
    strips: list
    y: int = 0
    height: int = 0
    stubs: list = dataclasses.field(default_factory=list)
    tracks: dict = dataclasses.field(default_factory=dict)


def plan_rows(circuit, plan, polarity, width_hint):
    tie = "VSS" if polarity == "n" else "VDD"
    unit = circuit.design["unit" if polarity == "n" else "pmos_unit"]
    rows = []
    for entry in plan:
        if entry == "dummy":
            count = max(1, width_hint // (nm(unit["l"]) + 2 * nm(TAP) + nm(ISLAND_GAP)))
            rows.append([dummy_strip(unit["model"], unit["w"], unit["l"], tie) for _ in range(count)])
        else:
            rows += [[circuit.strip(name) for name in names] for names in group(circuit, entry) if names]
    for index, strips in enumerate(rows):
        if strips[0].name != "DUMMY":
            rows[index] = [end_dummy(strips[0], tie)] + strips + [end_dummy(strips[-1], tie)]
    return [Row(strips) for strips in rows]


def check_plan(circuit, rows):
    """Stop on a strip that the floor plan leaves out or places twice, which LVS would only report as a mismatch."""
    placed = collections.Counter(strip.name for row in rows for strip in row.strips if strip.name != "DUMMY")
    wrong = [strip.name for strip in circuit.strips if placed[strip.name] != 1]
    if wrong:
        raise LayoutError(f"the floor plan does not place these strips exactly once: {', '.join(wrong)}")


def row_width(row):
    return sum(island_length(strip) for strip in row.strips) + nm(ISLAND_GAP) * (len(row.strips) - 1)


def draw_region(drawing, rows, x0, y0, kind, left, right):
    """Draw rows upwards from y0, each over a tap strip and under its routing channel. Returns the top."""
    y = y0
    for row in rows:
        row.y = y
        width = row_width(row)
        tap_strip(drawing, kind, left, y - nm(1.0), right, y - nm(0.5))
        x = x0
        tallest = max(nm(strip.w) for strip in row.strips)
        for strip in row.strips:
            row.stubs += draw_island(drawing, strip, x, y)
            x += island_length(strip) + nm(ISLAND_GAP)
        nets = sorted({stub.net for stub in row.stubs})
        first = y + tallest + nm(BUS_GAP) + nm(BUS) + nm(0.40) + nm(CHANNEL_GAP)
        row.tracks = {net: first + index * nm(PITCH) for index, net in enumerate(nets)}
        for stub in row.stubs:
            track = row.tracks[stub.net]
            drawing.box("m1", stub.x - nm(STUB) // 2, stub.y, stub.x + nm(STUB) // 2, track + nm(TRACK))
            via(drawing, stub.x, track + nm(TRACK) // 2)
        # the next tap strip must clear this row's gate contacts on local interconnect
        y = max(first + len(nets) * nm(PITCH) + nm(CHANNEL_GAP), first - nm(CHANNEL_GAP) + nm(1.30))
        row.height = y - row.y
        row.width = width
    return y


def via(drawing, x, y):
    """via1 with metal1 run out vertically and metal2 horizontally, as the rule asks in one direction."""
    half, pad, long = nm(VIA) // 2, nm(PAD) // 2, nm(PAD) // 2 + nm(0.06)
    drawing.box("m1", x - pad, y - long, x + pad, y + long)
    drawing.box("m2", x - long, y - pad, x + long, y + pad)
    drawing.box("via1", x - half, y - half, x + half, y + half)


def tap_strip(drawing, kind, x1, y1, x2, y2):
    """Tap strip under a row, so that no diffusion lies far from a tap."""
    diff, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    half = nm(CONTACT) // 2
    centre = (y1 + y2) // 2
    drawing.box(diff, x1, y1, x2, y2)
    drawing.box("li", x1, y1, x2, y2)
    drawing.box(contact, x1 + nm(0.3), centre - half, x2 - nm(0.3), centre + half)


def ring(drawing, kind, x1, y1, x2, y2):
    """Substrate or well tap ring with its contact and local interconnect."""
    diff, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    width = nm(RING)
    half = nm(CONTACT) // 2
    for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                               (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        drawing.box(diff, bx1, by1, bx2, by2)
    centre = width // 2
    for bx1, by1, bx2, by2 in ((x1 + centre, y1 + centre, x2 - centre, y1 + centre),
                               (x1 + centre, y2 - centre, x2 - centre, y2 - centre),
                               (x1 + centre, y1 + centre, x1 + centre, y2 - centre),
                               (x2 - centre, y1 + centre, x2 - centre, y2 - centre)):
        drawing.box(contact, bx1 - half, by1 - half, bx2 + half, by2 + half)
    for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
                               (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2)):
        drawing.box("li", bx1, by1, bx2, by2)
    # tie point at the lower left corner, below every channel
    ty = y1 + centre
    tx = x1 + centre
    drawing.box("mcon", tx - half, ty - half, tx + half, ty + half)
    return tx, ty


# ------------------------------------------------------------------------------
# Script
# ------------------------------------------------------------------------------

def positions(circuit):
    """Centre of every drawn gate in um, by the device name of the netlist."""
    return draw(circuit).gates


def script(circuit, source="designs/vref.toml", gds="build/gds/vref.gds"):
    drawing = draw(circuit)
    header = [
        "# " + "-" * 78,
        "# vref.tcl  Magic script of the reference, generated",
        "# " + "-" * 78,
        f"# Generated by 'wakref layout' from {source}. Do not edit.",
        "",
        "drc off",
        "snap internal",
        "load vref -silent",
        "cellname rename vref vref",
    ]
    footer = [
        "",
        "# rules and stream out",
        "select top cell",
        "drc on",
        "drc catchup",
        "drc check",
        "drc catchup",
        'puts "vref: [drc list count total] Magic DRC errors"',
        f"gds write {gds}",
        "quit -noprompt",
        "",
    ]
    return "\n".join(header + drawing.lines + footer)


def draw(circuit):
    drawing = Drawing()
    width_hint = dummy_width(circuit)

    # regions
    nrows = plan_rows(circuit, NMOS_ROWS, "n", width_hint)
    prows = plan_rows(circuit, PMOS_ROWS, "p", width_hint)
    check_plan(circuit, nrows + prows)
    width = max(row_width(row) for row in nrows + prows)
    clear = nm(RING_CLEAR) + nm(RING)
    x0, left, right = 0, -clear, width + clear

    drawing.comment("NMOS array")
    n_top = draw_region(drawing, nrows, x0, 0, "p", left, right)
    n_box = (left, -clear, right, n_top + clear)
    drawing.comment("substrate ring")
    ties = {"VSS": [ring(drawing, "p", *n_box)]}

    p_bottom = n_box[3] + nm(REGION_GAP) + nm(WELL_EDGE) + clear
    drawing.comment("PMOS array")
    p_top = draw_region(drawing, prows, x0, p_bottom, "n", left, right)
    p_box = (left, p_bottom - clear, right, p_top + clear)
    drawing.comment("well ring")
    ties["VDD"] = [ring(drawing, "n", *p_box)]
    drawing.box("nwell", p_box[0] - nm(WELL_EDGE), p_box[1] - nm(WELL_EDGE),
                p_box[2] + nm(WELL_EDGE), p_box[3] + nm(WELL_EDGE))

    # capacitor tiles over the NMOS array; both plates leave on metal4 below the ring
    drawing.comment("output capacitor")
    tiles = circuit.capacitors
    cap_y = n_box[1] + nm(8.0)
    top_bar = cap_y + nm(20.4) + nm(1.0)
    bottom_bar = cap_y - nm(1.0)
    strap_vss = x0 - nm(SPINE_CLEAR) + nm(1.5)
    strap_vref = strap_vss - nm(2.5)
    low_vref, low_vss = n_box[1] - nm(2.0), n_box[1] - nm(3.5)
    last = 0
    for index, tile in enumerate(tiles):
        x = nm(4.0) + index * nm(MIM_PITCH)
        last = x
        drawing.lines.append(f"box {x / 1000:g}um {cap_y / 1000:g}um {x / 1000:g}um {cap_y / 1000:g}um")
        drawing.lines.append(f"magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 {tile.name.lower()} "
                             f"w {tile.w:g} l {tile.l:g}")
        drawing.box("m4", x + nm(5), cap_y + nm(19), x + nm(15), top_bar + nm(0.6))
        drawing.box("m4", x + nm(21.36), bottom_bar - nm(0.6), x + nm(21.84), cap_y + nm(0.1))
    drawing.box("m4", strap_vref - nm(0.5), top_bar, last + nm(15), top_bar + nm(0.6))
    drawing.box("m4", strap_vss - nm(0.5), bottom_bar - nm(0.6), last + nm(21.84), bottom_bar)
    drawing.box("m4", strap_vref - nm(0.5), low_vref - nm(0.5), strap_vref + nm(0.5), top_bar + nm(0.6))
    drawing.box("m4", strap_vss - nm(0.5), low_vss - nm(0.5), strap_vss + nm(0.5), bottom_bar)
    plates = {"VREF": (strap_vref, low_vref), "VSS": (strap_vss, low_vss)}
    for net, (px, py) in plates.items():
        stack(drawing, px, py)

    # spines: nets that leave one channel, the ports, and the ring ties
    channels = collections.defaultdict(list)
    for row in nrows + prows:
        for net, track in row.tracks.items():
            channels[net].append((row, track))
    spine_nets = sorted(net for net, uses in channels.items()
                        if len(uses) > 1 or net in designs.PORTS)
    spine_x = {net: x0 - nm(SPINE_CLEAR) - index * nm(SPINE_PITCH) - nm(STUB)
               for index, net in enumerate(spine_nets)}

    # tracks, extended to their spine
    drawing.comment("channel tracks")
    for row in nrows + prows:
        for net, track in row.tracks.items():
            xs = [stub.x for stub in row.stubs if stub.net == net]
            left = spine_x.get(net, min(xs))
            drawing.box("m2", left - nm(PAD) // 2, track, max(xs) + nm(PAD) // 2, track + nm(TRACK))

    drawing.comment("spines")
    for net in spine_nets:
        x = spine_x[net]
        points = [track + nm(TRACK) // 2 for _, track in channels[net]]
        for tx, ty in ties.get(net, []):
            jumper(drawing, tx, ty, x)
            points.append(ty)
        if net in plates:
            px, py = plates[net]
            drawing.box("m2", x - nm(PAD) // 2, py - nm(PAD) // 2, px + nm(PAD) // 2, py + nm(PAD) // 2)
            points.append(py)
        for py in points:
            via(drawing, x, py)
        drawing.box("m1", x - nm(STUB) // 2, min(points), x + nm(STUB) // 2, max(points) + nm(1.0))

    drawing.comment("ports")
    for net in designs.PORTS:
        x = spine_x[net]
        points = [track + nm(TRACK) // 2 for _, track in channels[net]]
        top = max(points) + nm(1.0)
        drawing.label(net, "metal1", x - nm(STUB) // 2, top - nm(0.4), x + nm(STUB) // 2, top)

    return drawing


def stack(drawing, x, y):
    """metal4 down to metal2 through via3 and via2."""
    drawing.box("m4", x - nm(0.5), y - nm(0.5), x + nm(0.5), y + nm(0.5))
    drawing.box("via3", x - nm(0.2), y - nm(0.2), x + nm(0.2), y + nm(0.2))
    drawing.box("m3", x - nm(0.5), y - nm(0.5), x + nm(0.5), y + nm(0.5))
    drawing.box("via2", x - nm(0.2), y - nm(0.2), x + nm(0.2), y + nm(0.2))
    drawing.box("m2", x - nm(0.5), y - nm(0.5), x + nm(0.5), y + nm(0.5))


def jumper(drawing, tx, ty, spine):
    """Ring tie: metal1 pad on the ring's contact, metal2 over to the spine."""
    half = nm(PAD) // 2
    drawing.box("m1", tx - half, ty - half, tx + half, ty + half)
    via(drawing, tx, ty)
    drawing.box("m2", spine - half, ty - half, tx + half, ty + half)

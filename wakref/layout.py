# ------------------------------------------------------------------------------
# layout.py  Magic script of vref from the design file
# ------------------------------------------------------------------------------

import collections
import dataclasses

from . import WakrefError
from . import design as designs
from .design import GAP, ROW_UNITS, TAP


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
OVER_EDGE    = 0.20    # diffusion edge to the nearest track over it
OVER_WIDTH   = 2.00    # narrowest diffusion that carries tracks
CHANNEL_GAP  = 0.30    # bus to the first track above it
STRIP_GAP    = 0.35    # bus or last track to the next tap strip
TAP_STRIP    = 0.50    # tap strip height
TAP_CLEAR    = 0.50    # tap strip to the diffusion above it
ISLAND_GAP   = 0.80    # diffusion to diffusion in a row
SPINE_PITCH  = 0.46    # metal1 spines left of the rows
SPINE_CLEAR  = 4.00    # rows to the first spine
RING         = 0.60    # guard ring width
RING_CLEAR   = 0.80    # row ends to ring
RING_GAP     = 0.50    # ring to the first tap strip
RING_CONTACT = 2.00    # mcon pitch along a ring
WELL_EDGE    = 0.60    # n-well past the n+ ring
REGION_GAP   = 3.00    # p+ ring to n-well
MIM_PITCH    = 24.0    # capacitor tiles along a row
MIM_ROW      = 24.4    # rows of capacitor tiles
MIM_EDGE     = 21.6    # tile origin to the bottom-plate strap
VSS_STRAP    = 1.00    # metal2 from the substrate ring to the top edge

TYPES = {
    "sky130_fd_pr__nfet_01v8_lvt": ("nfetlvt", "n"),
    "sky130_fd_pr__nfet_01v8":     ("nfet", "n"),
    "sky130_fd_pr__pfet_01v8_lvt": ("pfetlvt", "p"),
    "sky130_fd_pr__pfet_01v8":     ("pfet", "p"),
    "sky130_fd_pr__pfet_01v8_hvt": ("pfethvt", "p"),
}
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Ports on the left edge from the top; the supplies leave at the top edge
SIGNAL_PORTS = [f"TRIM{bit}" for bit in reversed(range(designs.BITS))] + ["VREF"]
SUPPLY_PORTS = ["VDD", "VSS"]

# Row-end dummies in the PMOS array have 1 um gates. Dummies as long as the
# 20 um mirror units would make the well region wider than the NMOS array.
PMOS_END_L = 1.0


def nm(value):
    """Round to Magic's 5 nm grid, in nm."""
    return int(round(value * 200)) * 5


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Item:
    strip: object
    flip: bool = False
    x: int = 0


@dataclasses.dataclass
class Row:
    """One row of islands over its tap strip.

    A row of unit devices carries its metal2 tracks over the diffusion, any
    other row in a channel above its gate buses. The anchor item, or the
    whole content without one, is centred on the middle of the array. A
    filled row is completed to the array width with unit dummies."""

    items: list
    name: str
    anchor: int = None
    fill: bool = False
    align: str = "centre"
    y: int = 0
    top: int = 0
    up: int = 0
    tracks: dict = dataclasses.field(default_factory=dict)
    terminals: list = dataclasses.field(default_factory=list)
    metal1: list = dataclasses.field(default_factory=list)

    @property
    def width(self):
        return max(nm(item.strip.w) for item in self.items)

    @property
    def over(self):
        return min(nm(item.strip.w) for item in self.items) >= nm(OVER_WIDTH)


def dummy_strip(model, w, l, tie):
    return designs.Strip("DUMMY", model, w, l, tie, [tie, tie], [1], tie)


def end_dummy(strip, tie):
    l = strip.l if strip.polarity == "n" else min(strip.l, PMOS_END_L)
    return dummy_strip(strip.model, strip.w, l, tie)


def items(circuit, names, flip=False):
    return [Item(circuit.strip(name), flip) for name in names]


def core_rows(circuit):
    """Five rows about the middle of the array: M3 halves outside, M4 thirds inside.

    Each stack is centred. The M2 pairs flank the stacks of the outer four
    rows, and the M1 units, then the M2C units, flank the middle third of M4,
    so M1 and M2, and M3 and M4, share one centroid. M1C and the LSB unit of
    the load fill the room beside M3A and M3B, opposite each other."""
    names = [strip.name for strip in circuit.strips]
    pick = lambda prefix: [name for name in names if name.startswith(prefix)]
    pairs, ones = pick("M2_"), pick("M1_")
    stacks = ["M3A", "M4A", "M4B", "M4C", "M3B"]
    if len(pairs) > 8 or len(ones) > 2:
        raise LayoutError(f"the core rows hold 8 M2 pairs and 2 M1 units, not {len(pairs)} and {len(ones)}")
    sides = {index: ([], []) for index in range(5)}
    for number, name in enumerate(pairs):
        row = (0, 4, 1, 3)[number // 2 % 4]
        sides[row][number % 2].append(Item(circuit.strip(name)))
    for prefix in ("M1_", "M2C_"):
        for number, name in enumerate(pick(prefix)):
            sides[2][number % 2].append(Item(circuit.strip(name), flip=number % 2 == 0))
    sides[0][1].extend(items(circuit, pick("M1C_")))
    lsb = [piece.name for piece in designs.load_pieces(circuit.design) if piece.part == "lsb"]
    sides[4][0].extend(items(circuit, lsb))
    # M4A and M4C are drawn mirrored, so that the ends of the thirds meet
    rows = []
    for index, stack in enumerate(stacks):
        left, right = sides[index]
        content = left[::-1] + [Item(circuit.strip(stack), flip=stack in ("M4A", "M4C"))] + right
        rows.append(Row(content, f"core {stack}", anchor=len(left), fill=True))
    return rows


def load_rows(circuit):
    """Rows of the load chain below and above the core, in the order of the array.

    The fixed halves run as a serpentine, so that consecutive islands meet at
    one end. The segment halves lie point-symmetric about the middle of the
    array, the largest next to the core."""
    pieces = designs.load_pieces(circuit.design)
    by_part = collections.defaultdict(list)
    for piece in pieces:
        by_part[piece.part].append(piece)
    strip = circuit.strip
    halves = {(piece.part, piece.bit): Item(strip(piece.name)) for piece in pieces if piece.part in "ab"}

    low = [Row([Item(strip(piece.name), flip=index % 2 == 1)], f"load low {index + 1}", fill=True)
           for index, piece in enumerate(by_part["low"])]
    high = [Row([Item(strip(piece.name), flip=index % 2 == 1)], f"load high {index + 1}", fill=True)
            for index, piece in enumerate(by_part["high"])]

    bits = sorted({bit for part, bit in halves}, reverse=True)
    inner, outer = bits[:1], bits[1:]
    below_inner = [halves[("a", bit)] for bit in inner]
    below_outer = [halves[("a", bit)] for bit in outer]
    above_inner = [halves[("b", bit)] for bit in inner][::-1]
    above_outer = [halves[("b", bit)] for bit in outer][::-1]
    below = [Row(below_outer, "segments low outer", fill=True), Row(below_inner, "segments low inner", fill=True)]
    above = [Row(above_inner, "segments high inner", fill=True), Row(above_outer, "segments high outer", fill=True)]
    return low + below, above + high


def trim_rows(circuit):
    names = [strip.name for strip in circuit.strips]
    pick = lambda *prefixes: [name for name in names if name.startswith(prefixes)]
    order = pick("SW") + pick("INVN") + pick("SUPD", "SUI1", "SUI2", "SUI3", "SURS", "SUC")
    return [Row(items(circuit, order), "trim", align="left")]


def mirror_rows(circuit):
    """Mirror stacks two to a row, each branch point-symmetric about the middle of the block.

    The branches are dealt from the outside in, so MP1 takes the outer rows
    and the output stacks the middle ones. An odd stack left in a branch goes
    to the middle of the sequence."""
    names = [strip.name for strip in circuit.strips]
    front, middle, back = [], [], []
    for branch in ("MP1", "MP2", "MP3", "MPO"):
        stacks = [name for name in names if name.startswith(f"{branch}_")]
        for index in range(0, len(stacks) - 1, 2):
            front.append(stacks[index])
            back.append(stacks[index + 1])
        if len(stacks) % 2:
            middle.append(stacks[-1])
    sequence = front + middle + back[::-1]
    return [sequence[index:index + 2] for index in range(0, len(sequence), 2)]


def startup_rows(circuit, width):
    """Copy stack, then the pull-up with the trim inverters and switches after it, in rows no wider than width.

    The lvt copy and the hvt pull-up never share a row."""
    names = [strip.name for strip in circuit.strips]
    pick = lambda *prefixes: [name for name in names if name.startswith(prefixes)]
    rows = fill(circuit, pick("SUQ"), width)
    rows += fill(circuit, pick("SUPU") + pick("INVP") + pick("SUSW", "SUIS"), width)
    return rows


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
    strips = [circuit.strip(name) for name in names]
    # room for the two end dummies
    ends = sum(island_length(end_dummy(strip, strip.body)) + nm(ISLAND_GAP) for strip in (strips[0], strips[-1]))
    return sum(island_length(strip) for strip in strips) + nm(ISLAND_GAP) * (len(strips) - 1) + ends


def nmos_plan(circuit):
    below, above = load_rows(circuit)
    return below + core_rows(circuit) + above + trim_rows(circuit)


def pmos_plan(circuit, width):
    rows = [Row(items(circuit, names), "mirror") for names in mirror_rows(circuit)]
    rows += [Row(items(circuit, names), "start-up", align="left") for names in startup_rows(circuit, width)]
    return rows


def check_plan(circuit, rows):
    """Stop on a strip that the floor plan leaves out or places twice, which LVS would only report as a mismatch."""
    placed = collections.Counter(item.strip.name for row in rows for item in row.items
                                 if item.strip.name != "DUMMY")
    wrong = [strip.name for strip in circuit.strips if placed[strip.name] != 1]
    if wrong:
        raise LayoutError(f"the floor plan does not place these strips exactly once: {', '.join(wrong)}")


# ------------------------------------------------------------------------------
# Placement in x
# ------------------------------------------------------------------------------

def island_length(strip):
    gates = strip.gates
    gaps = sum(count - 1 for count in strip.counts)
    return nm(TAP * len(strip.nodes) + strip.l * gates + GAP * gaps)


def span(items_):
    return sum(island_length(item.strip) for item in items_) + nm(ISLAND_GAP) * max(len(items_) - 1, 0)


def half_widths(row):
    """Room the row needs left and right of the middle of the array, end dummies included."""
    ends = [end_dummy(item.strip, item.strip.body) for item in (row.items[0], row.items[-1])]
    left_end, right_end = (island_length(end) + nm(ISLAND_GAP) for end in ends)
    if row.align == "left":
        return 0, left_end + span(row.items) + right_end
    if row.anchor is None:
        half = span(row.items) // 2
        return half + left_end, span(row.items) - half + right_end
    anchor = row.items[row.anchor]
    left = span(row.items[:row.anchor]) + (nm(ISLAND_GAP) if row.anchor else 0)
    right = span(row.items[row.anchor + 1:]) + (nm(ISLAND_GAP) if row.anchor < len(row.items) - 1 else 0)
    half = island_length(anchor.strip) // 2
    return left + half + left_end, right + island_length(anchor.strip) - half + right_end


def array_width(rows):
    halves = [half_widths(row) for row in rows if row.align != "left"]
    centred = 2 * max(max(pair) for pair in halves)
    flush = max((sum(half_widths(row)) for row in rows if row.align == "left"), default=0)
    return max(centred, flush)


def place(row, width, unit):
    """Set x of every item, add end dummies, and fill a filled row to the width with unit dummies."""
    tie = row.items[0].strip.body
    if row.align == "left":
        start = island_length(end_dummy(row.items[0].strip, tie)) + nm(ISLAND_GAP)
    elif row.anchor is None:
        start = width // 2 - span(row.items) // 2
    else:
        before = span(row.items[:row.anchor]) + (nm(ISLAND_GAP) if row.anchor else 0)
        start = width // 2 - island_length(row.items[row.anchor].strip) // 2 - before
    x = start
    for item in row.items:
        item.x = x
        x += island_length(item.strip) + nm(ISLAND_GAP)
    end = x - nm(ISLAND_GAP)

    if row.fill:
        model, w, l = unit["model"], unit["w"], unit["l"]
        step = island_length(dummy_strip(model, w, l, tie)) + nm(ISLAND_GAP)
        left, right = [], []
        x = start - step
        while x >= 0:
            left.append(Item(dummy_strip(model, w, l, tie), x=x))
            x -= step
        x = end + nm(ISLAND_GAP)
        while x + step - nm(ISLAND_GAP) <= width:
            right.append(Item(dummy_strip(model, w, l, tie), x=x))
            x += step
        if not left or not right:
            raise LayoutError(f"row '{row.name}' has no room for its end dummies")
        row.items = left[::-1] + row.items + right
    else:
        first, last = row.items[0].strip, row.items[-1].strip
        head, tail = end_dummy(first, tie), end_dummy(last, tie)
        row.items = ([Item(head, x=start - nm(ISLAND_GAP) - island_length(head))] + row.items
                     + [Item(tail, x=end + nm(ISLAND_GAP))])


def dummy_row(model, w, l, tie, width, name):
    step = island_length(dummy_strip(model, w, l, tie)) + nm(ISLAND_GAP)
    count = (width + nm(ISLAND_GAP)) // step
    start = (width - (count * step - nm(ISLAND_GAP))) // 2
    row = Row([Item(dummy_strip(model, w, l, tie), x=start + index * step) for index in range(count)], name)
    return row


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Terminal:
    x: int
    net: str
    low: int
    high: int
    gate: bool


class Drawing:
    def __init__(self):
        self.lines = []
        self.gates = {}
        self.extent = None
        self.rows = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.lines.append(f"box {x1 / 1000:g}um {y1 / 1000:g}um {x2 / 1000:g}um {y2 / 1000:g}um")
        self.lines.append(f"paint {layer}")
        if self.extent is None:
            self.extent = [x1, y1, x2, y2]
        else:
            self.extent = [min(self.extent[0], x1), min(self.extent[1], y1),
                           max(self.extent[2], x2), max(self.extent[3], y2)]

    def label(self, text, layer, x1, y1, x2, y2, port=True):
        self.lines.append(f"box {x1 / 1000:g}um {y1 / 1000:g}um {x2 / 1000:g}um {y2 / 1000:g}um")
        self.lines.append(f"label {text} c {layer}")
        if port:
            self.lines.append("port make")

    def comment(self, text):
        self.lines.append("")
        self.lines.append(f"# {text}")


def draw_island(drawing, item, y0, down, up):
    """Diffusion, gates, taps and gate bus of one island; supply taps and gates tie by local interconnect.

    Taps on the supply reach the tap strip below at down, a gate on the supply
    the strip or ring above at up. Returns the terminals left to route."""
    strip, x0 = item.strip, item.x
    gate_type, polarity = TYPES[strip.model]
    diff, contact = ("ndiff", "ndc") if polarity == "n" else ("pdiff", "pdc")
    w, l = nm(strip.w), nm(strip.l)
    drawing.box(diff, x0, y0, x0 + island_length(strip), y0 + w)

    # The uncontacted nodes between gates carry the netlist's names. Without
    # them the inner nodes of parallel mirror stacks, which netgen can swap,
    # come out of extraction named by their place.
    sequence, gaps, index = [], 0, 0
    for position, count in enumerate(strip.counts):
        sequence.append(("tap", strip.nodes[position]))
        for gate in range(count):
            if gate:
                gaps += 1
                sequence.append(("gap", f"{strip.name}_N{gaps}"))
            index += 1
            sequence.append(("gate", index))
    sequence.append(("tap", strip.nodes[-1]))
    if item.flip:
        sequence.reverse()

    half = nm(CONTACT) // 2
    terminals, gates, x = [], [], x0
    for kind, value in sequence:
        if kind == "tap":
            cx = x + nm(TAP) // 2
            bottom, top = y0 + nm(CONTACT_EDGE), y0 + w - nm(CONTACT_EDGE)
            drawing.box(contact, cx - half, bottom, cx + half, top)
            drawing.box("li", cx - half, bottom - nm(0.08), cx + half, top + nm(0.08))
            if value == strip.body:
                drawing.box("li", cx - half, down, cx + half, bottom)
            else:
                terminals.append(Terminal(cx, value, bottom + half, top - half, False))
            x += nm(TAP)
        elif kind == "gap":
            drawing.label(value, diff, x, y0, x + nm(GAP), y0 + w, port=False)
            x += nm(GAP)
        else:
            gates.append(x)
            if strip.name != "DUMMY":
                drawing.gates[f"{strip.name}_{value}"] = ((x + l / 2) / 1000, (y0 + w / 2) / 1000)
            x += l

    bus_bottom = y0 + w + nm(BUS_GAP)
    bus_top = bus_bottom + nm(BUS)
    for gx in gates:
        drawing.box(gate_type, gx, y0, gx + l, y0 + w)
        drawing.box("poly", gx, y0 - nm(POLY_END), gx + l, y0)
        drawing.box("poly", gx, y0 + w, gx + l, bus_bottom)
    first, last = min(gates), max(gates)
    drawing.box("poly", first, bus_bottom, last + l, bus_top)

    # gate contact over the middle of the leftmost finger
    cx = first + l // 2
    cy = (bus_bottom + bus_top) // 2
    drawing.box("pc", cx - half, cy - half, cx + half, cy + half)
    drawing.box("li", cx - half - nm(0.08), cy - half, cx + half + nm(0.08), cy + half)
    if strip.gate == strip.body:
        drawing.box("li", cx - half, cy, cx + half, up)
    else:
        terminals.append(Terminal(cx, strip.gate, cy, cy, True))
    return terminals


def via(drawing, x, y):
    """via1 with metal1 run out vertically and metal2 horizontally, as the rule asks in one direction."""
    half, pad, long = nm(VIA) // 2, nm(PAD) // 2, nm(PAD) // 2 + nm(0.06)
    drawing.box("m1", x - pad, y - long, x + pad, y + long)
    drawing.box("m2", x - long, y - pad, x + long, y + pad)
    drawing.box("via1", x - half, y - half, x + half, y + half)


def tap_strip(drawing, kind, x1, y1, x2, y2):
    """Tap strip under a row, joined to the ring at both ends."""
    diff, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    half = nm(CONTACT) // 2
    centre = (y1 + y2) // 2
    drawing.box(diff, x1, y1, x2, y2)
    drawing.box("li", x1, y1, x2, y2)
    drawing.box(contact, x1 + nm(0.3), centre - half, x2 - nm(0.3), centre + half)


def ring(drawing, kind, x1, y1, x2, y2):
    """Tap ring with local interconnect and a metal1 ring over it, contacted every RING_CONTACT."""
    diff, contact = ("psd", "psc") if kind == "p" else ("nsd", "nsc")
    width = nm(RING)
    half = nm(CONTACT) // 2
    centre = width // 2
    sides = ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2),
             (x1, y1, x1 + width, y2), (x2 - width, y1, x2, y2))
    for side in sides:
        drawing.box(diff, *side)
        drawing.box("li", *side)
        drawing.box("m1", *side)
    for bx1, by1, bx2, by2 in ((x1 + centre, y1 + centre, x2 - centre, y1 + centre),
                               (x1 + centre, y2 - centre, x2 - centre, y2 - centre),
                               (x1 + centre, y1 + centre, x1 + centre, y2 - centre),
                               (x2 - centre, y1 + centre, x2 - centre, y2 - centre)):
        drawing.box(contact, bx1 - half, by1 - half, bx2 + half, by2 + half)
    pitch = nm(RING_CONTACT)
    for start, stop, fixed, horizontal in ((x1 + centre, x2 - centre, y1 + centre, True),
                                           (x1 + centre, x2 - centre, y2 - centre, True),
                                           (y1 + centre + pitch, y2 - centre - pitch, x1 + centre, False),
                                           (y1 + centre + pitch, y2 - centre - pitch, x2 - centre, False)):
        count = (stop - start) // pitch
        offset = start + ((stop - start) - count * pitch) // 2
        for index in range(count + 1):
            along = offset + index * pitch
            cx, cy = (along, fixed) if horizontal else (fixed, along)
            drawing.box("mcon", cx - half, cy - half, cx + half, cy + half)


def row_geometry(row, y):
    """Diffusion bottom at y; track heights and the top of the row (bus or last track)."""
    row.y = y
    nets = sorted({terminal.net for terminal in row.terminals})
    bus_top = y + row.width + nm(BUS_GAP) + nm(BUS)
    slots = []
    if row.over:
        room = row.width - 2 * nm(OVER_EDGE) - nm(TRACK)
        slots = [y + nm(OVER_EDGE) + index * nm(PITCH) for index in range(room // nm(PITCH) + 1)]
    above = len(nets) - len(slots)
    slots = slots[:len(nets)] + [bus_top + nm(CHANNEL_GAP) + index * nm(PITCH) for index in range(max(above, 0))]
    row.tracks = dict(zip(nets, slots))
    row.top = max([bus_top] + [slot + nm(TRACK) for slot in slots])
    return row.top + nm(STRIP_GAP) + nm(TAP_STRIP) + nm(TAP_CLEAR) - y


def route_row(drawing, row):
    """Stubs from every terminal to its track; remembers metal1 of the row for links."""
    for terminal in row.terminals:
        track = row.tracks[terminal.net] + nm(TRACK) // 2
        half = nm(CONTACT) // 2
        if not terminal.gate and terminal.low <= track <= terminal.high:
            drawing.box("mcon", terminal.x - half, track - half, terminal.x + half, track + half)
            via(drawing, terminal.x, track)
            low, high = track, track
        else:
            mcon = terminal.high if not terminal.gate else terminal.low
            drawing.box("mcon", terminal.x - half, mcon - half, terminal.x + half, mcon + half)
            low, high = sorted((mcon, track))
            drawing.box("m1", terminal.x - nm(STUB) // 2, low - half - nm(0.06),
                        terminal.x + nm(STUB) // 2, high + half + nm(0.06))
            via(drawing, terminal.x, track)
        long = nm(PAD) // 2 + nm(0.06)
        row.metal1.append((terminal.net, (terminal.x - nm(STUB) // 2, min(low, track) - long,
                                          terminal.x + nm(STUB) // 2, max(high, track) + long)))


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


def area(circuit):
    """Bounding box of the drawn cell in um2, capacitor tiles included."""
    x1, y1, x2, y2 = draw(circuit).extent
    return (x2 - x1) * (y2 - y1) / 1e6


def plan(circuit):
    """Rows of both regions, placed in x, bottom to top."""
    unit, punit = circuit.design["unit"], circuit.design["pmos_unit"]
    nrows = nmos_plan(circuit)
    width = array_width(nrows)
    prows = pmos_plan(circuit, width)
    check_plan(circuit, nrows + prows)
    width = max(width, array_width(prows))
    for row in nrows:
        place(row, width, unit)
    for row in prows:
        place(row, width, punit)
    nrows = ([dummy_row(unit["model"], unit["w"], unit["l"], "VSS", width, "dummy bottom")] + nrows
             + [dummy_row(unit["model"], unit["w"], unit["l"], "VSS", width, "dummy top")])
    prows = ([dummy_row(punit["model"], punit["w"], punit["l"], "VDD", width, "dummy bottom")] + prows
             + [dummy_row(punit["model"], punit["w"], punit["l"], "VDD", width, "dummy top")])
    return nrows, prows, width


def draw_region(drawing, rows, y0, kind, left, right, matched):
    """Rows upwards from y0, each over a tap strip. Returns the top of the last row.

    The rows whose names start with one of matched form a block whose row
    pitches read the same from both ends, so that its rows sit symmetric in y
    about its middle even where a row needs tracks above its bus."""
    needs = []
    for row in rows:
        row.terminals = []
        for item in row.items:
            row.terminals += island_terminals(item)
        needs.append(row_geometry(row, 0))
    block = [index for index, row in enumerate(rows) if row.name.startswith(matched)]
    pitches = needs[:-1]
    if block:
        first, last = min(block), max(block)
        for index in range(first, last):
            pitches[index] = max(needs[index], needs[first + last - 1 - index])

    # track heights first, so that every supply gate knows where the strip above lies
    y = y0
    for index, row in enumerate(rows):
        row_geometry(row, y)
        if index < len(pitches):
            y += pitches[index]
    for index, row in enumerate(rows):
        above = rows[index + 1].y - nm(TAP_CLEAR) - nm(TAP_STRIP) if index + 1 < len(rows) else None
        row.up = above if above is not None else row.top + nm(STRIP_GAP)
        tap_strip(drawing, kind, left, row.y - nm(TAP_CLEAR) - nm(TAP_STRIP), right, row.y - nm(TAP_CLEAR))
        row.terminals = []
        for item in row.items:
            row.terminals += draw_island(drawing, item, row.y, row.y - nm(TAP_CLEAR), row.up)
        route_row(drawing, row)
    return rows[-1].top


def island_terminals(item):
    """Routed terminals of an island, for the track count before drawing."""
    strip = item.strip
    nets = [node for node in strip.nodes if node != strip.body]
    if strip.gate != strip.body:
        nets.append(strip.gate)
    return [Terminal(0, net, 0, 0, False) for net in nets]


def links(rows, spine_nets):
    """Nets in exactly two neighbouring rows of one region, joined by a metal1 drop at a tap of the upper row."""
    found = {}
    for lower, upper in zip(rows, rows[1:]):
        for net in set(lower.tracks) & set(upper.tracks):
            if net in spine_nets:
                continue
            xs = [terminal.x for row in (upper, lower) for terminal in row.terminals
                  if terminal.net == net and not terminal.gate]
            for x in xs:
                top = upper.tracks[net] + nm(TRACK) // 2
                bottom = lower.tracks[net] + nm(TRACK) // 2
                clear = nm(STUB) // 2 + nm(0.14)
                reach = nm(PAD) // 2 + nm(0.06) + nm(0.14)
                blocked = [box for other, box in lower.metal1 + upper.metal1 if other != net
                           and box[0] < x + clear and box[2] > x - clear
                           and box[1] < top + reach and box[3] > bottom - reach]
                if not blocked:
                    found[net] = (lower, upper, x, bottom, top)
                    break
    return found


def check_models(circuit):
    """The layout draws the transistors of TYPES and one MIM capacitor, nothing else."""
    for strip in circuit.strips:
        if strip.model not in TYPES:
            raise LayoutError(f"{strip.name}: the layout cannot draw {strip.model}, only {', '.join(TYPES)}")
    for capacitor in circuit.capacitors:
        if capacitor.model != MIM:
            raise LayoutError(f"{capacitor.name}: the layout cannot draw {capacitor.model}, only {MIM}")


def draw(circuit):
    check_models(circuit)
    drawing = Drawing()
    nrows, prows, width = plan(circuit)
    drawing.rows = nrows + prows
    clear = nm(RING_CLEAR) + nm(RING)
    below = nm(TAP_CLEAR) + nm(TAP_STRIP) + nm(RING_GAP) + nm(RING)
    above = nm(STRIP_GAP) + nm(RING)
    x0, left, right = 0, -clear, width + clear

    drawing.comment("NMOS array")
    n_top = draw_region(drawing, nrows, 0, "p", left, right, ("load", "segments", "core"))
    n_box = (left, -below, right, n_top + above)
    drawing.comment("substrate ring")
    ring(drawing, "p", *n_box)

    p_bottom = n_box[3] + nm(REGION_GAP) + nm(WELL_EDGE) + below
    drawing.comment("PMOS array")
    p_top = draw_region(drawing, prows, p_bottom, "n", left, right, ("mirror",))
    p_box = (left, p_bottom - below, right, p_top + above)
    drawing.comment("well ring")
    ring(drawing, "n", *p_box)
    well = (p_box[0] - nm(WELL_EDGE), p_box[1] - nm(WELL_EDGE), p_box[2] + nm(WELL_EDGE), p_box[3] + nm(WELL_EDGE))
    drawing.box("nwell", *well)

    # nets that leave their row reach a spine, unless a drop to the next row joins them
    uses = collections.defaultdict(list)
    for row in nrows + prows:
        for net in row.tracks:
            uses[net].append(row)
    multi = {net for net, rows in uses.items() if len(rows) > 1}
    joined = {}
    for region in (nrows, prows):
        for net, link in links(region, {net for net in multi if len(uses[net]) > 2}).items():
            if len(uses[net]) == 2 and net not in SIGNAL_PORTS:
                joined[net] = link
    spine_nets = sorted(net for net in multi if net not in joined) + sorted(
        net for net in SIGNAL_PORTS if net not in multi)
    spine_x = {net: x0 - nm(SPINE_CLEAR) - index * nm(SPINE_PITCH) for index, net in enumerate(spine_nets)}

    drawing.comment("links between neighbouring rows")
    for net, (lower, upper, x, bottom, top) in sorted(joined.items()):
        drawing.box("m1", x - nm(STUB) // 2, bottom, x + nm(STUB) // 2, top)
        via(drawing, x, bottom)
        via(drawing, x, top)

    drawing.comment("channel tracks")
    for row in nrows + prows:
        for net, track in sorted(row.tracks.items()):
            xs = [terminal.x for terminal in row.terminals if terminal.net == net]
            if net in joined and row in joined[net][:2]:
                xs.append(joined[net][2])
            low = spine_x.get(net, min(xs))
            drawing.box("m2", low - nm(PAD) // 2, track, max(xs) + nm(PAD) // 2, track + nm(TRACK))

    # capacitor tiles over the NMOS array; the top plate leaves on metal4 to
    # the VREF spine, the bottom plate drops onto the substrate ring
    drawing.comment("output capacitor")
    strap_vref, low_vref = left - nm(1.0), nrows[0].y + nm(1.0)
    tiles(drawing, circuit.capacitors, n_box, left, right, low_vref)

    # supplies at the top edge: the well ring, and metal2 up from the substrate ring
    drawing.comment("substrate strap")
    strap_x = right - nm(RING) // 2
    drawing.box("m2", strap_x - nm(VSS_STRAP) // 2, n_box[1], strap_x + nm(VSS_STRAP) // 2,
                max(well[3], drawing.extent[3]))
    for index in range(4):
        via(drawing, strap_x, n_box[1] + nm(RING) // 2 + index * (n_box[3] - n_box[1] - nm(RING)) // 3)

    # signal ports leave the spines on metal2 through the gap between the regions
    port_y = {net: n_box[3] + nm(0.14) + index * nm(PITCH) for index, net in enumerate(reversed(SIGNAL_PORTS))}

    drawing.comment("spines")
    for net in spine_nets:
        x = spine_x[net]
        points = [track + nm(TRACK) // 2 for row in uses[net] for track in (row.tracks[net],)]
        if net == "VREF":
            drawing.box("m2", x - nm(PAD) // 2, low_vref - nm(PAD) // 2, strap_vref, low_vref + nm(PAD) // 2)
            points.append(low_vref)
        if net in port_y:
            points.append(port_y[net] + nm(TRACK) // 2)
        for py in points:
            via(drawing, x, py)
        long = nm(PAD) // 2 + nm(0.06)
        drawing.box("m1", x - nm(STUB) // 2, min(points) - long, x + nm(STUB) // 2, max(points) + long)

    drawing.comment("ports")
    edge = drawing.extent
    for net in SIGNAL_PORTS:
        x, y = spine_x[net], port_y[net]
        drawing.box("m2", edge[0], y, x, y + nm(TRACK))
        drawing.label(net, "metal2", edge[0], y, edge[0] + nm(0.4), y + nm(TRACK))
    vdd_x = left + nm(2.0)
    drawing.box("m1", vdd_x, p_box[3] - nm(RING), vdd_x + nm(1.0), edge[3])
    drawing.label("VDD", "metal1", vdd_x, edge[3] - nm(0.4), vdd_x + nm(1.0), edge[3])
    drawing.label("VSS", "metal2", strap_x - nm(VSS_STRAP) // 2, edge[3] - nm(0.4),
                  strap_x + nm(VSS_STRAP) // 2, edge[3])
    return drawing


def tile_grid(count, right):
    """Column and row of each capacitor tile, rows filled from the bottom of the NMOS array up.

    The bottom-plate strap of the last column keeps 2 um from the right ring."""
    columns = max(1, (right - nm(2.0) - nm(4.0) - nm(MIM_EDGE)) // nm(MIM_PITCH) + 1)
    return [(index % columns, index // columns) for index in range(count)]


def tiles(drawing, capacitors, n_box, left, right, low_vref):
    """MIM tiles in rows over the NMOS array, then over the PMOS array and above it.

    Each row has a metal4 bar on its top plates and one on its bottom plates.
    The top-plate bars meet a metal4 strap at the left, which drops to the
    VREF spine; the bottom-plate bars meet one at the right, which drops onto
    the substrate ring."""
    if not capacitors:
        return
    places = tile_grid(len(capacitors), right)
    columns = max(column for column, _ in places) + 1
    rows = max(row for _, row in places) + 1
    base = n_box[1] + nm(8.0)
    strap_vref = left - nm(1.0)
    strap_vss = nm(4.0) + (columns - 1) * nm(MIM_PITCH) + nm(MIM_EDGE)
    ring_y = n_box[1] + nm(RING) // 2
    for tile, (column, row) in zip(capacitors, places):
        x, y = nm(4.0) + column * nm(MIM_PITCH), base + row * nm(MIM_ROW)
        drawing.lines.append(f"box {x / 1000:g}um {y / 1000:g}um {x / 1000:g}um {y / 1000:g}um")
        drawing.lines.append(f"magic::gencell sky130::{MIM} {tile.name.lower()} "
                             f"w {tile.w:g} l {tile.l:g}")
        top_bar, bottom_bar = y + nm(21.4), y - nm(1.0)
        drawing.box("m4", x + nm(5), y + nm(19), x + nm(15), top_bar + nm(0.6))
        drawing.box("m4", x + nm(21.36), bottom_bar - nm(0.6), x + nm(21.84), y + nm(0.1))
    for row in range(rows):
        y = base + row * nm(MIM_ROW)
        last = nm(4.0) + (max(column for column, line in places if line == row)) * nm(MIM_PITCH)
        top_bar, bottom_bar = y + nm(21.4), y - nm(1.0)
        drawing.box("m4", strap_vref - nm(0.5), top_bar, last + nm(15), top_bar + nm(0.6))
        drawing.box("m4", nm(4.0), bottom_bar - nm(0.6), strap_vss + nm(0.5), bottom_bar)
    top = base + (rows - 1) * nm(MIM_ROW)
    drawing.box("m4", strap_vref - nm(0.5), low_vref - nm(0.5), strap_vref + nm(0.5), top + nm(22.0))
    stack(drawing, strap_vref, low_vref)
    drawing.box("m4", strap_vss - nm(0.5), ring_y - nm(0.5), strap_vss + nm(0.5), top - nm(1.0))
    stack(drawing, strap_vss, ring_y)
    via(drawing, strap_vss, ring_y)


def stack(drawing, x, y):
    """metal4 down to metal2 through via3 and via2."""
    drawing.box("m4", x - nm(0.5), y - nm(0.5), x + nm(0.5), y + nm(0.5))
    drawing.box("via3", x - nm(0.2), y - nm(0.2), x + nm(0.2), y + nm(0.2))
    drawing.box("m3", x - nm(0.5), y - nm(0.5), x + nm(0.5), y + nm(0.5))
    drawing.box("via2", x - nm(0.2), y - nm(0.2), x + nm(0.2), y + nm(0.2))
    drawing.box("m2", x - nm(0.5), y - nm(0.5), x + nm(0.5), y + nm(0.5))

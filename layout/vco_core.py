# vco_core layout

import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44),
    "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "polyres": (66, 13),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}
PINS = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16)}

# cuts: size, spacing, and the enclosures (narrow, wide) of the layer below and above
CUTS = {
    "licon": (0.17, 0.17, None, None),
    "mcon": (0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via1": (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.20, 0.20, (0.06, 0.09), (0.065, 0.065)),
}
STACK = ["li", "m1", "m2", "m3", "m4"]
CUT_ABOVE = {"li": "mcon", "m1": "via1", "m2": "via2", "m3": "via3"}
HORIZONTAL = {"m2", "m4"}

# device rules used by the rows
GATE_CONTACT = 0.055   # diffusion contact to gate
END = 0.29             # end region of an island
DIFF_GAP = 0.27        # island to island
ENDCAP = 0.13          # poly past diffusion
PAD_GAP = 0.235        # poly contact to p or n diffusion
LEVEL = 0.54           # pitch of gate contact levels
IMPLANT = 0.125
NWELL = 0.18
TAP = 0.41
M1_STRIP = 0.23


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(cell, cut, x1, y1, x2, y2):
    """Fill a box with as many cuts as fit, centred."""
    size, space = CUTS[cut][:2]
    nx = max(1, int((x2 - x1 + space + 1e-6) / (size + space)))
    ny = max(1, int((y2 - y1 + space + 1e-6) / (size + space)))
    x0 = (x1 + x2 - nx * size - (nx - 1) * space) / 2
    y0 = (y1 + y2 - ny * size - (ny - 1) * space) / 2
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            box(cell, cut, x, y, x + size, y + size)


def wire(cell, layer, x1, y1, x2, y2, width):
    """Straight segment, horizontal or vertical, with square ends."""
    half = width / 2
    if abs(y1 - y2) < 1e-9:
        box(cell, layer, x1, y1 - half, x2, y1 + half)
    else:
        box(cell, layer, x1 - half, y1, x1 + half, y2)


def via(cell, x, y, bottom, top):
    """Stack of single cuts from one routing layer up to another."""
    for level in range(STACK.index(bottom), STACK.index(top)):
        cut = CUT_ABOVE[STACK[level]]
        size, _, *enclosures = CUTS[cut]
        half = size / 2
        box(cell, cut, x - half, y - half, x + half, y + half)
        for layer, (narrow, wide) in zip(STACK[level:level + 2], enclosures):
            if layer == "li":
                continue
            across, along = (wide, narrow) if layer in HORIZONTAL else (narrow, wide)
            box(cell, layer, x - half - across, y - half - along, x + half + across, y + half + along)


def label(cell, layer, x, y, text, half=0.07):
    layout = cell.layout()
    cell.shapes(layout.layer(*LABELS[layer])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))
    cell.shapes(layout.layer(*PINS[layer])).insert(db.DBox(x - half, y - half, x + half, y + half))


class Row:
    """A row of MOS fingers: islands of diffusion side by side, tops aligned.

    Each island is (w, sequence); the sequence alternates region nets and gates,
    a gate being (net, level) with level 1, 2 above the row or -1, -2 below.
    Regions of a net in bare get li only, and those of a net in ends get met1
    only over the end ("top" or "bottom") where they leave the row.
    """

    def __init__(self, cell, kind, x0, top, length, islands, bare=(), ends=None):
        self.cell, self.kind, self.top, self.length = cell, kind, top, length
        self.bare, self.ends = set(bare), ends or {}
        self.bottom = min(top - width for width, _ in islands)
        self.regions = []   # (net, x, bottom, top)
        self.gates = []     # (net, x, level, diffusion edge)
        x = x0
        for width, sequence in islands:
            x = self.island(x, width, sequence) + DIFF_GAP
        self.right = x - DIFF_GAP
        self.left = x0

        # cover the row with its implant
        implant = "nsdm" if kind == "n" else "psdm"
        box(cell, implant, self.left - IMPLANT, self.bottom - IMPLANT,
            self.right + IMPLANT, top + IMPLANT)

    def island(self, x, width, sequence):
        cell, length, top = self.cell, self.length, self.top
        bottom = top - width
        inner = 2 * GATE_CONTACT + 0.17
        start = x

        # lay out regions and gates left to right
        regions = []
        for index, item in enumerate(sequence):
            if index % 2 == 0:
                first, last = index == 0, index == len(sequence) - 1
                span = END if first or last else inner
                regions.append((item, x + (END - GATE_CONTACT - 0.085 if first else GATE_CONTACT + 0.085)))
                x += span
            else:
                net, level = item
                edge = top if level > 0 else bottom
                self.gates.append((net, x + length / 2, level, edge))
                x += length
        box(cell, "diff", start, bottom, x, top)

        # contact the sources and drains
        y1, y2 = bottom + 0.06, top - 0.06
        used = int((y2 - y1 + 0.17) / 0.34) * 0.34 - 0.17
        li_bottom = (y1 + y2 - used) / 2 - 0.08
        for net, contact_x in regions:
            cuts(cell, "licon", contact_x - 0.085, y1, contact_x + 0.085, y2)
            box(cell, "li", contact_x - 0.085, li_bottom, contact_x + 0.085, li_bottom + used + 0.16)
            if net in self.bare:
                self.regions.append((net, contact_x, li_bottom, li_bottom + used + 0.16))
                continue
            low, high = li_bottom + 0.08, li_bottom + used + 0.08
            if self.ends.get(net) == "top":
                low = high - 0.53
            elif self.ends.get(net) == "bottom":
                high = low + 0.53
            cuts(cell, "mcon", contact_x - 0.085, low, contact_x + 0.085, high)
            m1 = (low - 0.06, high + 0.06)
            box(cell, "m1", contact_x - M1_STRIP / 2, m1[0], contact_x + M1_STRIP / 2, m1[1])
            self.regions.append((net, contact_x) + m1)

        # draw the gates, merging neighbours on one level into a bar
        gates = self.gates[-(len(sequence) // 2):]
        for net, gate_x, level, edge in gates:
            if level > 0:
                box(cell, "poly", gate_x - length / 2, bottom - ENDCAP, gate_x + length / 2, self.pad_y(level, edge) + 0.25)
            else:
                box(cell, "poly", gate_x - length / 2, self.pad_y(level, edge) - 0.08, gate_x + length / 2, top + ENDCAP)
        half = max(length / 2, 0.135)
        for index, (net, gate_x, level, edge) in enumerate(gates):
            pad = self.pad_y(level, edge)
            box(cell, "poly", gate_x - half, pad - 0.08, gate_x + half, pad + 0.25)
            box(cell, "licon", gate_x - 0.085, pad, gate_x + 0.085, pad + 0.17)
            if index + 1 < len(gates) and gates[index + 1][:1] == (net,) and gates[index + 1][2] == level:
                box(cell, "poly", gate_x, pad - 0.08, gates[index + 1][1], pad + 0.25)
        for side in (1, -1):
            pads = [(gate_x, self.pad_y(level, edge)) for _, gate_x, level, edge in gates if level * side > 0]
            if pads:
                xs = [p[0] for p in pads]
                ys = [p[1] for p in pads]
                box(cell, "npc", min(xs) - 0.185, min(ys) - 0.1, max(xs) + 0.185, max(ys) + 0.27)
        return x

    @staticmethod
    def pad_y(level, edge):
        """Bottom of the poly contact of a gate level."""
        if level > 0:
            return edge + PAD_GAP + (level - 1) * LEVEL
        return edge - PAD_GAP - 0.17 - (-level - 1) * LEVEL

    def gate_line(self, net, level, extra=(), span=None):
        """li over the contacts of one gate net and level, out to the extra x."""
        low, high = span or (-1e9, 1e9)
        found = [(gate_x, edge) for name, gate_x, lvl, edge in self.gates
                 if name == net and lvl == level and low <= gate_x <= high]
        xs = [gate_x for gate_x, _ in found]
        y = self.pad_y(level, found[0][1])
        xs += list(extra)
        box(self.cell, "li", min(xs) - 0.165, y, max(xs) + 0.165, y + 0.17)
        return y + 0.085

    def strips(self, net):
        return [(x, bottom, top) for name, x, bottom, top in self.regions if name == net]


def tap_ring(cell, kind, x1, y1, x2, y2, rail):
    """Tap frame around a row: p-tap for kind "p", n-tap in its n-well for "n".

    li runs all round, met1 only on the rail side.
    """
    inner = TAP
    frame = [(x1, y1, x2, y1 + inner), (x1, y2 - inner, x2, y2),
             (x1, y1 + inner, x1 + inner, y2 - inner), (x2 - inner, y1 + inner, x2, y2 - inner)]
    for bx1, by1, bx2, by2 in frame:
        box(cell, "tap", bx1, by1, bx2, by2)
    for bx1, by1, bx2, by2 in frame[:2]:
        cuts(cell, "licon", bx1 + 0.12, by1 + 0.12, bx2 - 0.12, by2 - 0.12)
        box(cell, "li", bx1 + 0.04, by1 + 0.04, bx2 - 0.04, by2 - 0.04)
    for bx1, by1, bx2, by2 in frame[2:]:
        cuts(cell, "licon", bx1 + 0.12, by1 + 0.12, bx2 - 0.12, by2 - 0.12)
        box(cell, "li", bx1 + 0.04, by1 - 0.1, bx2 - 0.04, by2 + 0.1)
    # implant out to the well edge, so that the rings of abutted cells merge
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, implant, x1 - NWELL, y1 - IMPLANT, x2 + NWELL, y1 + inner + IMPLANT)
    box(cell, implant, x1 - NWELL, y2 - inner - IMPLANT, x2 + NWELL, y2 + IMPLANT)
    box(cell, implant, x1 - NWELL, y1 - IMPLANT, x1 + inner + IMPLANT, y2 + IMPLANT)
    box(cell, implant, x2 - inner - IMPLANT, y1 - IMPLANT, x2 + NWELL, y2 + IMPLANT)
    if kind == "n":
        box(cell, "nwell", x1 - NWELL, y1 - NWELL, x2 + NWELL, y2 + NWELL)

    # put the rail on the outer edge
    rail_y = y1 if rail == "bottom" else y2 - inner
    cuts(cell, "mcon", x1 + 0.2, rail_y + 0.12, x2 - 0.2, rail_y + inner - 0.12)
    box(cell, "m1", x1, rail_y, x2, rail_y + inner)
    return rail_y + inner / 2


# delay cell floor plan (um), from the bottom up
CELL_WIDTH = 13.52
RING_X = (0.18, 13.34)
N_RING_Y = (0.0, 5.71)
N_TOP = 4.1
BUS = {"outp": 5.46, "outn": 6.26}
BUS_WIDTH = 0.32
OUTPUT_TAP = 1.0
P_RING_Y = (6.28, 15.51)
P_BOTTOM, P_WIDTH = 7.4, 7.0
LOAD_LENGTH = 0.28
# The loads' outp drains and the nmos row's outn drains run on met1 through the
# same height between the buses, so the rows are set 1.44 um apart, where no
# two of them come closer than 0.4 um.
LOAD_X, N_X = 0.96, 2.4


def load_row(cell):
    """Load pair, ABBA ABBA on shared sources, a dummy at each end.

    The sources are li only and leave upwards, and the drains carry met1 only
    below the row, to keep met1 away from the gates and from each other. li
    along a 7 um finger adds about 45 ohm at each output.
    """
    sequence = ["vdd", ("vdd", 1)]
    for drain in ["outp", "outn", "outn", "outp", "outp", "outn", "outn", "outp"]:
        sequence += ["vdd", ("vbp", -1), drain, ("vbp", -1)]
    sequence += ["vdd", ("vdd", 1), "vdd"]
    return Row(cell, "p", LOAD_X, P_BOTTOM + P_WIDTH, LOAD_LENGTH, [(P_WIDTH, sequence)],
               bare=["vdd"], ends={"outp": "bottom", "outn": "bottom"})


def nmos_row(cell):
    """Input pair ABBA, cross pair ABBA, reset pair, a dummy at each end.

    The cross pair and the reset pair break the diffusion at their drains,
    because their single fingers can only be mirrored about a source.
    """
    inp, inn = ("inp", 1), ("inn", 2)
    islands = [
        (3.0, ["vss", ("vss", -1),
               "vss", inp, "outn", inp, "vss", inn, "outp", inn,
               "vss", inn, "outp", inn, "vss", inp, "outn", inp,
               "vss", ("outn", 2), "outp"]),
        (3.0, ["outn", ("outp", 1), "vss", ("outp", 1), "outn"]),
        (3.0, ["outp", ("outn", 2), "vss"]),
        (1.0, ["vss", ("rst", -1), "outp"]),
        (1.0, ["outn", ("vss", -1), "vss", ("vss", -1), "vss"]),
    ]
    return Row(cell, "n", N_X, N_TOP, 0.15, islands, ends={"outp": "top", "outn": "top"})


def strip_to(cell, row, net, y, vias=None):
    """Run the met1 strips of a net's regions to y, onto a bus there.

    Two strips that meet the bus closer than a via pitch share one via.
    """
    for x, bottom, top in row.strips(net):
        wire(cell, "m1", x, top if y > top else bottom, x, y, M1_STRIP)
        if vias is None:
            continue
        near = [other for other in vias if abs(x - other) <= 0.4]
        if near:
            wire(cell, "m1", x, y, near[0], y, 0.32)
        else:
            via(cell, x, y, "m1", "m2")
            vias.append(x)


def delay_cell(layout):
    cell = layout.create_cell("delay_cell")

    # place the rows and their taps
    pmos = load_row(cell)
    nmos = nmos_row(cell)
    vss_y = tap_ring(cell, "p", RING_X[0], N_RING_Y[0], RING_X[1], N_RING_Y[1], "bottom")
    vdd_y = tap_ring(cell, "n", RING_X[0], P_RING_Y[0], RING_X[1], P_RING_Y[1], "top")

    # tie the sources to the rails
    strip_to(cell, nmos, "vss", vss_y)
    for x, bottom, top in pmos.strips("vdd"):
        wire(cell, "li", x, top, x, P_RING_Y[1] - 0.2, 0.17)

    # collect the drains on one bus for each output
    drains = [x for row in (nmos, pmos) for name, x, _, _ in row.regions if name in ("outp", "outn")]
    vias = {"outp": [], "outn": []}
    for net in ("outp", "outn"):
        wire(cell, "m2", min(drains) - 0.16, BUS[net], max(drains) + 0.16, BUS[net], BUS_WIDTH)
        strip_to(cell, nmos, net, BUS[net], vias[net])
        strip_to(cell, pmos, net, BUS[net], vias[net])

    # take vbp to the cell edges on met1
    # A met2 line across the cell would run beside the outn bus.
    sources = [x for name, x, _, _ in pmos.regions if name == "vdd"]
    vbp_y = pmos.gate_line("vbp", -1, extra=[sources[1], sources[-2]])
    for x, edge in ((sources[1], 0), (sources[-2], CELL_WIDTH)):
        via(cell, x, vbp_y, "li", "m1")
        wire(cell, "m1", x, vbp_y, edge, vbp_y, 0.29)

    # tie the dummy gates to their rails, the pmos ones through an li bar
    y = pmos.pad_y(1, pmos.top)
    box(cell, "li", pmos.left, y, pmos.right, y + 0.17)
    dummies = [x for name, x, _, _ in nmos.gates if name == "vss"]
    for span in ((dummies[0], dummies[0]), (dummies[1], dummies[2])):
        y = nmos.gate_line("vss", -1, span=span)
        wire(cell, "li", span[1], y, span[1], 0.2, 0.17)

    # bring the input gates up to met2 over the two middle sources of the pair
    sources = [x for name, x, _, _ in nmos.regions if name == "vss"]
    inp_x, inn_x = sources[2], sources[3]
    inp_y = nmos.gate_line("inp", 1, extra=[inp_x])
    inn_y = nmos.gate_line("inn", 2, extra=[inn_x])
    via(cell, inp_x, inp_y, "li", "m2")
    via(cell, inn_x, inn_y, "li", "m2")

    # tie the cross pair gates to the opposite output
    cross = [x for name, x, _, _ in nmos.gates if name in ("outp", "outn")]
    for net, level, x in (("outp", 1, sources[6]), ("outn", 2, sources[7])):
        y = nmos.gate_line(net, level, extra=[x], span=(min(cross), max(cross)))
        via(cell, x, y, "li", "m1")
        wire(cell, "m1", x, y, x, BUS[net], 0.26)
        near = [other for other in vias[net] if abs(x - other) <= 0.4]
        if near:
            wire(cell, "m1", x, BUS[net], near[0], BUS[net], 0.32)
        else:
            via(cell, x, BUS[net], "m1", "m2")

    # bring the reset gate out on met2
    rst_x = [x for name, x, _, _ in nmos.regions if name == "outp"][-1]
    rst_y = nmos.gate_line("rst", -1, extra=[rst_x])
    via(cell, rst_x, rst_y, "li", "m2")

    # run the rails to the cell edges, so that neighbours join
    for y in (vss_y, vdd_y):
        wire(cell, "m1", 0, y, CELL_WIDTH, y, TAP)

    # ports
    label(cell, "m1", CELL_WIDTH / 2, vdd_y, "vdd")
    label(cell, "m1", CELL_WIDTH / 2, vss_y, "vss")
    label(cell, "m1", 0.3, vbp_y, "vbp")
    label(cell, "m2", rst_x, rst_y, "rst")
    label(cell, "m2", inp_x, inp_y, "inp")
    label(cell, "m2", inn_x, inn_y, "inn")
    label(cell, "m2", min(drains), BUS["outp"], "outp")
    label(cell, "m2", min(drains), BUS["outn"], "outn")
    box(cell, "boundary", 0, 0, CELL_WIDTH, P_RING_Y[1] + NWELL)

    # mark where the ring's stubs land
    # The outputs are taken as far apart as the inputs, in the same order, so
    # that the p and n node of every link get tracks of one length.
    outn_x = inn_x + OUTPUT_TAP
    cell.ports = {"inp": (inp_x, inp_y), "inn": (inn_x, inn_y),
                  "outn": (outn_x, BUS["outn"]), "outp": (outn_x + inn_x - inp_x, BUS["outp"]),
                  "rst": (rst_x, rst_y), "vss": vss_y, "vdd": vdd_y, "vbp": vbp_y}
    return cell


# ring: one met4 row for each kind of node, the p and n links inside the outputs
# The p row holds ring1p at the left and ring2p at the right, end to end, and so
# does the n row. The order mirrors about the middle, so that each p and n node
# sees its partner's neighbours.
ROWS = {"outn": 2.2, "p": 3.8, "n": 6.3, "outp": 7.9}
ROW_OF = {"ring1p": "p", "ring2p": "p", "ring1n": "n", "ring2n": "n", "outp": "outp", "outn": "outn"}
# The p tracks are drawn 1 um wide to balance the pairs. Every outn in the delay
# cell carries about 0.5 fF more than its outp, mostly to vdd and vbp.
TRACK_WIDTHS = {"outn": 0.3, "p": 1.0, "n": 0.3, "outp": 1.0}
TRACK_END = 0.25
STUB_MIN = 0.75   # met3 minimum area on a 0.33 um stub
STAGES = [  # inp, inn, outp, outn, rst
    ("outn", "outp", "ring1p", "ring1n", "enb"),
    ("ring1p", "ring1n", "ring2p", "ring2n", "vss"),
    ("ring2p", "ring2n", "outp", "outn", "vss"),
]
EDGE_NODES = [("ring1p", "ring1n"), ("ring2p", "ring2n")]


def edge_cell(layout):
    """Row end: the dummy converter inputs of one stage's outputs, two of each
    kind for each node, in the wells and rings of a delay cell.

    Node a has its gates on the first level and node b on the second, so that
    their taps lie a source pitch apart, as the stage's inputs do.
    """
    cell = layout.create_cell("ring_edge")
    sequence_n, sequence_p = ["vss", ("vss", -1)], ["vdd", ("vdd", 1)]
    for node, level in (("a", 1), ("a", 1), ("b", 2), ("b", 2)):
        sequence_n += ["vss", (node, level)]
        sequence_p += ["vdd", (node, -level)]
    sequence_n += ["vss", ("vss", -1), "vss"]
    sequence_p += ["vdd", ("vdd", 1), "vdd"]
    x0 = RING_X[0] + TAP + 0.35
    nmos = Row(cell, "n", x0, N_TOP, 0.15, [(1.0, sequence_n)])
    pmos = Row(cell, "p", x0, P_BOTTOM + 2.0 + LEVEL, 0.15, [(2.0, sequence_p)])
    width = nmos.right + 0.35 + TAP + RING_X[0]
    vss_y = tap_ring(cell, "p", RING_X[0], N_RING_Y[0], width - RING_X[0], N_RING_Y[1], "bottom")
    vdd_y = tap_ring(cell, "n", RING_X[0], P_RING_Y[0], width - RING_X[0], P_RING_Y[1], "top")
    for y in (vss_y, vdd_y):
        wire(cell, "m1", 0, y, width, y, TAP)

    # tie sources and dummy gates to the rails
    strip_to(cell, nmos, "vss", vss_y)
    strip_to(cell, pmos, "vdd", vdd_y)
    for row, net, level, rail in ((nmos, "vss", -1, 0.2), (pmos, "vdd", 1, P_RING_Y[1] - 0.2)):
        for name, x, lvl, _ in row.gates:
            if name == net:
                y = row.gate_line(net, level, span=(x, x))
                wire(cell, "li", x, y, x, rail, 0.17)

    # join each node's four gates on one met3 stub over the source between them
    cell.stubs = {}
    for node, level in (("a", 1), ("b", 2)):
        xs = [gate_x for name, gate_x, _, _ in nmos.gates if name == node]
        x = (xs[0] + xs[-1]) / 2
        ys = [row.gate_line(node, side * level) for row, side in ((nmos, 1), (pmos, -1))]
        for y in ys:
            via(cell, x, y, "li", "m3")
        wire(cell, "m3", x, ys[0], x, ys[1], 0.33)
        cell.stubs[node] = (x, ys[0], ys[1])
    box(cell, "boundary", 0, 0, width, P_RING_Y[1] + NWELL)
    cell.width = width
    return cell


def vco_ring(layout, stage, edge):
    cell = layout.create_cell("vco_ring")
    stubs = []   # (node, x, low, high)

    # place the edges and stages in a row, the right edge mirrored
    cell.insert(db.DCellInstArray(edge.cell_index(), db.DTrans(0, 0)))
    origins = [edge.width + index * CELL_WIDTH for index in range(3)]
    right = origins[-1] + CELL_WIDTH + edge.width
    cell.insert(db.DCellInstArray(edge.cell_index(), db.DTrans(db.DTrans.M90, right, 0)))
    for (node_a, node_b), mirror in zip(EDGE_NODES, (False, True)):
        for node, (x, low, high) in ((node_a, edge.stubs["a"]), (node_b, edge.stubs["b"])):
            stubs.append((node, right - x if mirror else x, low, high))
    for origin, nets in zip(origins, STAGES):
        cell.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(origin, 0)))
        for port, node in zip(("inp", "inn", "outp", "outn"), nets):
            x, y = stage.ports[port]
            via(cell, origin + x, y, "m2", "m3")
            stubs.append((node, origin + x, y, y))

    # run each node's track over its own stubs only
    for node, row in ROW_OF.items():
        y = ROWS[row]
        xs = [x for name, x, _, _ in stubs if name == node]
        wire(cell, "m4", min(xs) - TRACK_END, y, max(xs) + TRACK_END, y, TRACK_WIDTHS[row])
    for node, x, low, high in stubs:
        y = ROWS[ROW_OF[node]]
        low, high = min(low, y), max(high, y)
        grow = max(0.0, STUB_MIN - (high - low)) / 2
        wire(cell, "m3", x, low - grow, x, high + grow, 0.33)
        via(cell, x, y, "m3", "m4")

    # feed stage one's reset from enb below the row, tie the others to vss
    x, y = stage.ports["rst"]
    wire(cell, "m2", origins[0] + x, y, origins[0] + x, -0.6, 0.32)
    label(cell, "m2", origins[0] + x, -0.45, "enb")
    for origin in origins[1:]:
        wire(cell, "m2", origin + x, y, origin + x, stage.ports["vss"], 0.32)
        via(cell, origin + x, stage.ports["vss"], "m1", "m2")

    # ports
    label(cell, "m1", origins[1], stage.ports["vbp"], "vbp")
    label(cell, "m1", right / 2, stage.ports["vdd"], "vdd")
    label(cell, "m1", right / 2, stage.ports["vss"], "vss")
    for port in ("outp", "outn"):
        x, y = stage.ports[port]
        label(cell, "m2", origins[2] + x + 0.5, y, port)
    return cell


def report(cell):
    size = cell.dbbox()
    print(f"drew {cell.name}: {size.width():.2f} x {size.height():.2f} um")


# V-to-I converter: device sizes (w, l, nf) as in spice/vtoi.spice
# Magic extracts every finger as its own device, and each one costs simulation
# time in every bench, so the large devices are drawn in fingers of 13 to 20 um.
VTOI = {
    "XMEP": (1, 0.15, 1), "XMEN": (0.5, 0.15, 1),
    "XMD": (280, 1, 14), "XMS": (40, 0.15, 2),
    "XMPD": (364, 0.15, 28), "XMPM": (364, 0.15, 28),
    "XMPDC": (504, 0.25, 36), "XMPC": (504, 0.25, 36),
    "XMBC": (5, 0.35, 2), "XMBS": (2.1, 4, 1),
    "XMND": (140, 1.75, 8), "XMNM": (140, 1.75, 8),
    "XMPB": (28, LOAD_LENGTH, 4), "XMK": (0.42, 4, 1),
}
RESET_DRIVER = {"XMRP": (1, 0.15, 1), "XMRN": (0.5, 0.15, 1)}

# degeneration resistor: res_high_po segments between two dummies
SEGMENTS = 2
SEGMENT_LENGTH = 0.68
SEGMENT_WIDTH = 1.41
SEGMENT_GAP = 0.6
HEAD = 2.16

# left block floor plan (um): rows, m2 tracks and the vbp feed
N_ROW_TOP = 1.5
P_ROW_TOP = P_BOTTOM + P_WIDTH
N_TRACKS = [2.5, 3.0, 3.5, 4.0]
P_TRACKS = [6.5, 7.0, 7.5, 8.0, 8.5]
VBP_Y = 6.0
RESET_Y = -1.0
ROW_GAP = 1.2
# n-well to n-well of another net (1.27 um), and each well 0.18 um past its tap
WELL_GAP = 1.27 + 2 * NWELL + 0.03
FIRST_X = 1.6
TRACK_WIDTH = 0.26

# stage one's reset is driven by this net of the reset driver
STAGE_ONE_RESET = "enb"


def finger(name, table=VTOI):
    width, length, fingers = table[name]
    return width / fingers, length, fingers


# The vtoi's fingers are wider than the delay cell's, so its rows reach past the
# ring's. The pmos rows and their well grow upwards and the nmos rows downwards,
# which leaves every track and the vbp feed where the ring expects them.
PMOS = ("XMEP", "XMBC", "XMPDC", "XMPC", "XMPD", "XMPM", "XMPB")
NMOS = ("XMEN", "XMK", "XMBS", "XMS", "XMD", "XMND", "XMNM")


def vtoi_top():
    """Top of the vtoi's n-tap ring, above the ring's by what its tallest pmos finger needs."""
    tallest = max(finger(name)[0] for name in PMOS)
    return P_RING_Y[1] + max(0.0, tallest - P_WIDTH)


def centroid(first, second, a, b):
    """Drain order of two devices on shared sources, symmetric about the centre."""
    if a % 2 and b % 2:
        raise ValueError(f"{first} and {second} both have an odd number of drains")
    keys = [((i + 0.5) / (a // 2), first) for i in range(a // 2)]
    keys += [((i + 0.5) / (b // 2), second) for i in range(b // 2)]
    half = [name for _, name in sorted(keys)]
    middle = [first] if a % 2 else [second] if b % 2 else []
    return half + middle + half[::-1]


class Tracks:
    """Horizontal m2 tracks shared by several nets along x."""

    def __init__(self, cell):
        self.cell, self.used = cell, {}

    def run(self, net, y, xs):
        low, high = min(xs) - 0.2, max(xs) + 0.2
        for start, end, other in self.used.get(y, []):
            if other != net and low < end + 0.3 and start < high + 0.3:
                raise ValueError(f"{net} meets {other} on the track at y = {y}")
        self.used.setdefault(y, []).append((low, high, net))
        wire(self.cell, "m2", low, y, high, y, TRACK_WIDTH)


class Risers:
    """Vertical met3 wires, checked against each other."""

    def __init__(self, cell):
        self.cell, self.used = cell, []

    def run(self, net, x, y1, y2):
        low, high = min(y1, y2), max(y1, y2)
        for other_x, other_low, other_high, other in self.used:
            if other != net and abs(x - other_x) < 0.6 and low < other_high + 0.3 and other_low < high + 0.3:
                raise ValueError(f"the {net} riser at x = {x:.2f} meets the {other} riser")
        self.used.append((x, low, high, net))
        wire(self.cell, "m3", x, y1, x, y2, 0.3)


def gate_down(cell, row, net, level, x, y):
    """Gate line out to x, then met1 to y and a via onto the track there."""
    gate_y = row.gate_line(net, level, extra=[x])
    via(cell, x, gate_y, "li", "m1")
    wire(cell, "m1", x, gate_y, x, y, 0.26)
    via(cell, x, y, "m1", "m2")
    return gate_y


def to_track(cell, tracks, row, net, y, extra=()):
    vias = []
    strip_to(cell, row, net, y, vias)
    tracks.run(net, y, vias + list(extra))
    return vias


def pmos_sources(cell, row, ring_top=P_RING_Y[1]):
    for x, bottom, top in row.strips("vdd"):
        wire(cell, "li", x, top, x, ring_top - 0.2, 0.17)
    if any(name == "vdd" for name, _, _, _ in row.gates):
        y = row.pad_y(1, row.top)
        box(cell, "li", row.left, y, row.right, y + 0.17)


def nmos_sources(cell, row, rail_y):
    strip_to(cell, row, "vss", rail_y)
    dummies = [x for name, x, _, _ in row.gates if name == "vss"]
    if dummies:
        y = row.gate_line("vss", -1)
        wire(cell, "li", dummies[0], y, dummies[0], rail_y, 0.17)


def segment(cell, x, y, body):
    """One res_high_po segment upright, contacted heads below and above the body.

    poly.res is drawn at the schematic's l. Magic trims 0.08 um off each end of
    it and adds 0.16 um back, so the extracted l equals the drawn one.
    """
    top = y + 2 * HEAD + body
    box(cell, "poly", x, y, x + SEGMENT_WIDTH, top)
    box(cell, "polyres", x, y + HEAD, x + SEGMENT_WIDTH, y + HEAD + body)
    heads = []
    for head in (y, top - HEAD):
        for slot in (0.255, 0.965):
            box(cell, "licon", x + slot, head + 0.08, x + slot + 0.19, head + HEAD - 0.08)
        box(cell, "li", x + 0.175, head, x + SEGMENT_WIDTH - 0.175, head + HEAD)
        heads.append((x + SEGMENT_WIDTH / 2, head + HEAD / 2))
    return heads


def head_metal(cell, x, y):
    """mcon and met1 over a whole head."""
    cuts(cell, "mcon", x - 0.4, y - HEAD / 2 + 0.1, x + 0.4, y + HEAD / 2 - 0.1)
    box(cell, "m1", x - 0.5, y - HEAD / 2 + 0.04, x + 0.5, y + HEAD / 2 - 0.04)


def resistor(cell, x0, top, rail_y):
    """Series segments in a row with a dummy at both ends, returns the two live ends."""
    body = SEGMENT_LENGTH
    bottom = top - 2 * HEAD - body
    pitch = SEGMENT_WIDTH + SEGMENT_GAP
    heads = [segment(cell, x0 + index * pitch, bottom, body) for index in range(SEGMENTS + 2)]
    right = x0 + (SEGMENTS + 2) * pitch - SEGMENT_GAP

    # implants over the group
    box(cell, "rpm", x0 - 0.2, bottom - 0.2, right + 0.2, top + 0.2)
    box(cell, "psdm", x0 - 0.2, bottom - 0.2, right + 0.2, N_RING_Y[1] - TAP)
    box(cell, "npc", x0 - 0.1, bottom - 0.1, right + 0.1, top + 0.1)

    # dummies with both heads on the rail
    for low, high in (heads[0], heads[-1]):
        for x, y in (low, high):
            head_metal(cell, x, y)
        wire(cell, "m1", low[0], high[1], low[0], rail_y, 0.6)

    # serpentine, straps alternately at the bottom and the top
    for index in range(1, SEGMENTS):
        side = 0 if index % 2 else 1
        (x1, y), (x2, _) = heads[index][side], heads[index + 1][side]
        box(cell, "li", x1, y - 0.5, x2, y + 0.5)
    ends = [heads[1][1], heads[SEGMENTS][0 if SEGMENTS % 2 else 1]]
    for x, y in ends:
        head_metal(cell, x, y)
    return ends, right, bottom


def draw_vtoi(layout):
    cell = layout.create_cell("vtoi")
    tracks = Tracks(cell)
    risers = Risers(cell)
    t_en, t_enb, t_pgate, t_vcas = N_TRACKS
    p_pdiode, p_pmirror, p_pgate, p_vcas, p_ngate = P_TRACKS

    # nmos row, left to right
    x = FIRST_X
    w, length, _ = finger("XMEN")
    men = Row(cell, "n", x, N_ROW_TOP, length, [(w, ["vss", ("en", 1), "enb"])])
    x = men.right + ROW_GAP
    w, length, _ = finger("XMK")
    mk = Row(cell, "n", x, N_ROW_TOP, length, [(w, ["vss", ("enb", 1), "pgate"])])
    x = mk.right + ROW_GAP
    w, length, _ = finger("XMBS")
    mbs = Row(cell, "n", x, N_ROW_TOP, length, [(w, ["vss", ("vdd", 1), "vcas"])])
    x = mbs.right + ROW_GAP
    w, length, nf = finger("XMS")
    sequence = ["vss"] + [("en", 1), "rbottom", ("en", 1), "vss"] * (nf // 2)
    ms = Row(cell, "n", x, N_ROW_TOP, length, [(w, sequence)])
    resistor_x = ms.right + ROW_GAP
    resistor_top = 4.7
    w, length, nf = finger("XMD")
    dummy = (w, ["vss", ("vss", -1), "vss"])
    sequence = ["source"] + [("vctrl", 1), "pgate", ("vctrl", 1), "source"] * (nf // 2)
    # placed once the resistor's width is known
    md_islands = [dummy, (w, sequence), dummy]

    # band depth from the deepest row or resistor
    tallest = max(finger(name)[0] for name in NMOS)
    deepest = min(N_ROW_TOP - tallest - 0.8, resistor_top - 2 * HEAD - SEGMENT_LENGTH - 0.8)
    vss_low = deepest - TAP
    rail_y = vss_low + TAP / 2
    ends, resistor_right, _ = resistor(cell, resistor_x, resistor_top, rail_y)

    md = Row(cell, "n", resistor_right + ROW_GAP, N_ROW_TOP, length, md_islands)
    w, length, _ = finger("XMND")
    _, _, nf_nm = finger("XMNM")
    _, _, nf_nd = finger("XMND")
    sequence = ["vss", ("vss", -1)]
    for drain in centroid("vbp", "ngate", nf_nm // 2, nf_nd // 2):
        sequence += ["vss", ("ngate", 1), drain, ("ngate", 1)]
    sequence += ["vss", ("vss", -1), "vss"]
    mirror_n = Row(cell, "n", md.right + ROW_GAP, N_ROW_TOP, length, [(w, sequence)])
    width = mirror_n.right + 2 * ROW_GAP + RING_X[0] + TAP

    # pmos row, left to right, the vbp diode at the far right
    top = vtoi_top()
    p_row_top = P_ROW_TOP + top - P_RING_Y[1]
    x = FIRST_X
    w, length, _ = finger("XMEP")
    mep = Row(cell, "p", x, p_row_top, length, [(w, ["vdd", ("en", -1), "enb"])], bare=["vdd"])

    # the rest of the pmos row sits in the vring well, the kit's well spacing apart
    vdd_right = mep.right + FIRST_X - RING_X[0]
    vring_left = vdd_right + WELL_GAP
    x = vring_left + FIRST_X - RING_X[0]
    w, length, nf = finger("XMBC")
    sequence = ["vdd"] + [("vcas", -1), "vcas", ("vcas", -1), "vdd"] * (nf // 2)
    mbc = Row(cell, "p", x, p_row_top, length, [(w, sequence)], bare=["vdd"])
    x = mbc.right + ROW_GAP
    w, length, nf = finger("XMPDC")
    dummy = (w, ["vdd", ("vdd", 1), "vdd"])
    islands = [dummy]
    for source, drain in (("pdiode", "pgate"), ("pmirror", "ngate"), ("pmirror", "ngate"), ("pdiode", "pgate")):
        islands.append((w, [source] + [("vcas", -1), drain, ("vcas", -1), source] * (nf // 4)
                        + ([("vcas", -1), drain] if (nf // 2) % 2 else [])))
    islands.append(dummy)
    cascode = Row(cell, "p", x, p_row_top, length, islands, bare=["vdd"])
    x = cascode.right + ROW_GAP
    w, length, nf = finger("XMPD")
    sequence = ["vdd", ("vdd", 1)]
    for drain in centroid("pdiode", "pmirror", nf // 2, finger("XMPM")[2] // 2):
        sequence += ["vdd", ("pgate", -1), drain, ("pgate", -1)]
    sequence += ["vdd", ("vdd", 1), "vdd"]
    mirror_p = Row(cell, "p", x, p_row_top, length, [(w, sequence)], bare=["vdd"])
    w, length, nf = finger("XMPB")
    sequence = ["vdd", ("vdd", 1)]
    for _ in range(nf // 2):
        sequence += ["vdd", ("vbp", -1), "vbp", ("vbp", -1)]
    sequence += ["vdd", ("vdd", 1), "vdd"]
    pitch = length + 2 * GATE_CONTACT + 0.17
    diode_width = 2 * END + (nf + 2) * length + (nf + 1) * (pitch - length)
    diode = Row(cell, "p", width - RING_X[0] - TAP - ROW_GAP - 0.6 - diode_width, p_row_top, length,
                [(w, sequence)], bare=["vdd"])
    if diode.left < mirror_p.right + ROW_GAP:
        raise ValueError(f"the pmos rows run {mirror_p.right + ROW_GAP - diode.left:.2f} um into the vbp diode")
    print(f"vtoi: {diode.left - mirror_p.right:.2f} um free left of the vbp diode")

    # taps and rails
    vss_y = tap_ring(cell, "p", RING_X[0], vss_low, width - RING_X[0], N_RING_Y[1], "bottom")
    vdd_y = tap_ring(cell, "n", RING_X[0], P_RING_Y[0], vdd_right, top, "top")
    vring_y = tap_ring(cell, "n", vring_left, P_RING_Y[0], width - RING_X[0], top, "top")
    for row in (men, mk, mbs, ms, md, mirror_n):
        nmos_sources(cell, row, vss_y)
    for row in (mep, mbc, cascode, mirror_p, diode):
        pmos_sources(cell, row, top)

    # enable inverter, its output straight up to the keeper's gate track
    en_x = men.left - 0.5
    en_y = gate_down(cell, men, "en", 1, en_x, t_en)
    gate_y = mep.gate_line("en", -1, extra=[en_x])
    via(cell, en_x, gate_y, "li", "m1")
    wire(cell, "m1", en_x, en_y, en_x, gate_y, 0.26)
    to_track(cell, tracks, men, "enb", t_enb, [mk.left - 0.5])
    strip_to(cell, mep, "enb", t_enb)
    gate_down(cell, mk, "enb", 1, mk.left - 0.5, t_enb)

    # enable switch and keeper
    gate_down(cell, ms, "en", 1, ms.left - 0.5, t_en)
    tracks.run("en", t_en, [en_x, ms.left - 0.5])
    to_track(cell, tracks, mk, "pgate", t_pgate)
    to_track(cell, tracks, ms, "rbottom", t_enb, [ends[1][0]])

    # cascode bias, the vring gate up to the rail on met3
    vcas_x = to_track(cell, tracks, mbs, "vcas", t_vcas)[0]
    via(cell, vcas_x, t_vcas, "m2", "m3")
    risers.run("vcas", vcas_x, t_vcas, p_vcas)
    via(cell, vcas_x, p_vcas, "m2", "m3")
    tie_x = mbs.left - 0.5
    tie_y = mbs.gate_line("vdd", 1, extra=[tie_x])
    via(cell, tie_x, tie_y, "li", "m3")
    risers.run("vring", tie_x, tie_y, vring_y)
    via(cell, tie_x, vring_y, "m1", "m3")
    gate_down(cell, mbc, "vcas", -1, mbc.left - 0.5, p_vcas)
    to_track(cell, tracks, mbc, "vcas", p_vcas, [mbc.left - 0.5, vcas_x, cascode.left - 0.5])
    gate_down(cell, cascode, "vcas", -1, cascode.left - 0.5, p_vcas)

    # converter and the resistor ends
    vctrl_x = md.left - 0.5
    vctrl_y = md.gate_line("vctrl", 1, extra=[vctrl_x])
    via(cell, vctrl_x, vctrl_y, "li", "m2")
    for (x, _), track in ((ends[0], t_en), (ends[1], t_enb)):
        via(cell, x, track, "m1", "m2")
    to_track(cell, tracks, md, "source", t_en, [ends[0][0]])

    # pmos mirror and cascodes on their tracks
    # pgate rises right of the pmos mirror, because its left gap lies over the
    # nmos mirror's ngate riser for some finger counts.
    for net, track in (("pdiode", p_pdiode), ("pmirror", p_pmirror)):
        vias = []
        strip_to(cell, cascode, net, track, vias)
        strip_to(cell, mirror_p, net, track, vias)
        tracks.run(net, track, vias)
    pgate_x = mirror_p.right + 0.5
    gate_down(cell, mirror_p, "pgate", -1, pgate_x, p_pgate)
    to_track(cell, tracks, cascode, "pgate", p_pgate, [pgate_x])
    to_track(cell, tracks, md, "pgate", t_pgate, [pgate_x, mk.right])
    via(cell, pgate_x, t_pgate, "m2", "m3")
    risers.run("pgate", pgate_x, t_pgate, p_pgate)
    via(cell, pgate_x, p_pgate, "m2", "m3")

    # nmos mirror, ngate up to the cascode drains
    ngate_x = mirror_n.left - 0.5
    gate_down(cell, mirror_n, "ngate", 1, ngate_x, t_enb)
    to_track(cell, tracks, mirror_n, "ngate", t_enb, [ngate_x])
    to_track(cell, tracks, cascode, "ngate", p_ngate, [ngate_x])
    via(cell, ngate_x, t_enb, "m2", "m3")
    risers.run("ngate", ngate_x, t_enb, p_ngate)
    via(cell, ngate_x, p_ngate, "m2", "m3")

    # vbp: mirror output and diode onto one met2 line out of the right edge
    vbp_x = mirror_n.right + 0.6
    to_track(cell, tracks, mirror_n, "vbp", t_en, [vbp_x])
    via(cell, vbp_x, t_en, "m2", "m3")
    risers.run("vbp", vbp_x, t_en, VBP_Y)
    via(cell, vbp_x, VBP_Y, "m2", "m3")
    diode_y = diode.gate_line("vbp", -1, extra=[diode.right + 0.6])
    for x, bottom, _ in diode.strips("vbp"):
        wire(cell, "m1", x, bottom, x, diode_y, M1_STRIP)
        via(cell, x, diode_y, "li", "m1")
    diode_x = diode.right + 0.6
    via(cell, diode_x, diode_y, "li", "m1")
    wire(cell, "m1", diode_x, diode_y, diode_x, VBP_Y, 0.26)
    via(cell, diode_x, VBP_Y, "m1", "m2")
    wire(cell, "m2", min(diode_x, vbp_x) - 0.2, VBP_Y, width, VBP_Y, 0.26)

    box(cell, "boundary", 0, vss_low - NWELL, width, top + NWELL)
    cell.width = width
    cell.ports = {"en": (en_x, t_en), "vctrl": (vctrl_x, vctrl_y), "vbp": (width, VBP_Y),
                  "ngate": (ngate_x, (t_enb + p_ngate) / 2), "vss": vss_y, "vdd": vdd_y, "vring": vring_y,
                  "bottom": vss_low, "top": top}
    return cell


def draw_core(layout, ring, stage, edge, vtoi):
    cell = layout.create_cell("vco_core")
    vss_low, top = vtoi.ports["bottom"], vtoi.ports["top"]
    ring_width = 2 * edge.width + 3 * CELL_WIDTH

    # reset driver, vtoi and ring from left to right
    x = FIRST_X
    w, length, _ = finger("XMRN", RESET_DRIVER)
    nmos = Row(cell, "n", x, N_ROW_TOP, length, [(w, ["vss", ("en", 1), "enb"])])
    w, length, _ = finger("XMRP", RESET_DRIVER)
    pmos = Row(cell, "p", x, P_ROW_TOP + top - P_RING_Y[1], length, [(w, ["vdd", ("en", -1), "enb"])],
               bare=["vdd"])
    driver_width = nmos.right + ROW_GAP + RING_X[0] + TAP
    vtoi_x = driver_width
    ring_x = vtoi_x + vtoi.width
    cell.insert(db.DCellInstArray(vtoi.cell_index(), db.DTrans(vtoi_x, 0)))
    cell.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(ring_x, 0)))

    # taps of the reset driver, rails joined to the vtoi and the ring
    vss_y = tap_ring(cell, "p", RING_X[0], vss_low, driver_width - RING_X[0], N_RING_Y[1], "bottom")
    vdd_y = tap_ring(cell, "n", RING_X[0], P_RING_Y[0], driver_width - RING_X[0], top, "top")
    nmos_sources(cell, nmos, vss_y)
    pmos_sources(cell, pmos, top)
    for y in (vss_y, vdd_y):
        wire(cell, "m1", driver_width - RING_X[0] - TAP, y, vtoi_x + RING_X[0] + TAP, y, TAP)
    box(cell, "m1", ring_x - RING_X[0] - TAP, P_RING_Y[1] - TAP, ring_x - RING_X[0], top)
    wire(cell, "m1", ring_x - RING_X[0] - TAP, stage.ports["vdd"], ring_x + 0.3, stage.ports["vdd"], TAP)
    box(cell, "m1", ring_x - RING_X[0] - TAP, vss_low, ring_x - RING_X[0], N_RING_Y[0] + TAP)
    wire(cell, "m1", ring_x - RING_X[0] - TAP, stage.ports["vss"], ring_x + 0.3, stage.ports["vss"], TAP)

    # en to both gates and on to the vtoi, enb from both drains
    en_x = nmos.left - 0.5
    en_y = nmos.gate_line("en", 1, extra=[en_x])
    gate_y = pmos.gate_line("en", -1, extra=[en_x])
    for y in (en_y, gate_y):
        via(cell, en_x, y, "li", "m1")
    wire(cell, "m1", en_x, RESET_Y, en_x, gate_y, 0.26)
    track = vtoi.ports["en"][1]
    via(cell, en_x, track, "m1", "m2")
    wire(cell, "m2", en_x, track, vtoi_x + vtoi.ports["en"][0], track, TRACK_WIDTH)
    (enb_x, bottom, _), = nmos.strips("enb")
    (_, _, top), = pmos.strips("enb")
    wire(cell, "m1", enb_x, RESET_Y, enb_x, top, M1_STRIP)
    risers = {"en": en_x, "enb": enb_x}

    # stage one's reset: one met3 wire under the vtoi from the driver's riser
    reset_x = risers[STAGE_ONE_RESET]
    rst_x = ring_x + edge.width + stage.ports["rst"][0]
    via(cell, reset_x, RESET_Y, "m1", "m3")
    wire(cell, "m3", reset_x, RESET_Y, rst_x, RESET_Y, 0.3)
    wire(cell, "m2", rst_x, RESET_Y, rst_x, -0.45, 0.32)
    via(cell, rst_x, RESET_Y, "m2", "m3")

    # vbp across the ring's edge cell to stage one's vbp line
    # The feed rises in the edge cell's right margin, clear of its gate stubs.
    feed_x = ring_x + edge.width - 0.47
    vbp_y = stage.ports["vbp"]
    wire(cell, "m2", ring_x - 0.2, VBP_Y, feed_x, VBP_Y, 0.26)
    wire(cell, "m2", feed_x, VBP_Y, feed_x, vbp_y, 0.26)
    via(cell, feed_x, vbp_y, "m1", "m2")
    wire(cell, "m1", feed_x, vbp_y, ring_x + edge.width + 0.3, vbp_y, 0.29)

    # ngate on a met3 pad over its riser in the vtoi
    x, y = vtoi.ports["ngate"]
    box(cell, "m3", vtoi_x + x - 0.15, y - 0.4, vtoi_x + x + 0.15, y + 0.4)

    # ports
    right = ring_x + ring_width
    label(cell, "m1", driver_width / 2, vdd_y, "vdd")
    label(cell, "m1", ring_x - RING_X[0] - TAP / 2, (P_RING_Y[1] - TAP + top) / 2, "vring")
    label(cell, "m1", driver_width / 2, vss_y, "vss")
    label(cell, "m2", en_x, track, "en")
    x, y = vtoi.ports["vctrl"]
    label(cell, "m2", vtoi_x + x, y, "vctrl")
    x, y = vtoi.ports["ngate"]
    label(cell, "m3", vtoi_x + x, y, "ngate")
    for port in ("outp", "outn"):
        x, y = stage.ports[port]
        label(cell, "m2", ring_x + edge.width + 2 * CELL_WIDTH + x + 0.5, y, port)
    box(cell, "boundary", 0, vss_low - NWELL, right, top + NWELL)
    return cell


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    stage = delay_cell(layout)
    report(stage)
    edge = edge_cell(layout)
    report(edge)
    ring = vco_ring(layout, stage, edge)
    report(ring)
    vtoi = draw_vtoi(layout)
    report(vtoi)
    report(draw_core(layout, ring, stage, edge, vtoi))
    layout.write(sys.argv[1])
    print(f"wrote {sys.argv[1]}")


if __name__ == "__main__":
    main()

# Cascode well test cell

# The cell holds the four wells of the cascode leg: an NMOS cascode in an isolated p-well over nBuLay tied to
# NS, a PMOS cascode in its own n-well tied to PS, a rail-side PMOS in an n-well on VDDD beside it, and a
# substrate NMOS beside the isolated well. Run it with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd out=FILE.gds -r layout/well_cell.py

import os
import sys

import pya

out_path = globals().get("out", "build/gds/well_cell.gds")


def fail(message):
    # KLayout ends a script that calls sys.exit with a text with exit code 0 and drops the text, so print it first
    print(f"well_cell: {message}", file=sys.stderr)
    sys.exit(1)


# GDS layers of SG13G2
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0)}

# cut size and space, nm
CUT_RULES = {"Cont": (160, 180), "Via1": (190, 220)}
GRID = 5

# Device: every device is 20 um in two fingers of 10 um, L = 0.13 um
WIDTH, FINGERS, LENGTH = "20u", "2", "0.13u"
ACTIV_W, ACTIV_H = 1320, 10000              # Activ of the two-finger PCell
STRIPES = (150, 660, 1170)                   # centres of its source, drain and source Metal1 stripes
GATES = (340, 980)                           # outer edges of its two gates

# Geometry recipe, in nm from the device's Activ, with the rules of the kit's decks as (section, value). The nmosi
# rules are in the extra deck (sg13g2_maximal.drc, docs/extra_rules.md) with no section; Magic's technology cites
# section 6.5 for them. NW.c, NW.d, NW.e and LU.a are extra rules too.
TAP = 1000              # tap Activ width; an ntap1 draws nBuLay 0.24 um past its Activ, 1 um wide keeps NBL.a (5.3, 1.0 um)
TIE_GAP = 400           # device Activ to its tap Activ: Act.b 0.21, pSD.d 0.18 (ptap1 pSD is 0.03 past its Activ), pSD.d1
ISO_INNER = 600         # ring inner edge to Iso-PWell-Activ: nmosi.c (6.5, 0.39 um)
ISO_TOP = 1000          # ring inner edge above the Activ, past the gate bar (GatPoly to 0.53 um)
RING = 1500             # ring width; the ring's ntap1 sits in its middle, 0.25 um in from each edge: NW.e (5.1, 0.24 um).
                        # nBuLay ends on the ring's outer edge, so NWell AND nBuLay is the whole ring: nmosi.d (6.5, 0.62 um),
                        # and nBuLay encloses Iso-PWell-Activ by ISO_INNER + RING = 2.1 um: nmosi.b (6.5, 1.24 um)
NBL_NACT = 1000         # nBuLay (VDDD) to the substrate NMOS's N+ Activ: NBL.e (5.3, 1.0 um); also NW.d (5.1, 0.31 um)
NW_NW = 1800            # NWell (VDDD) to NWell (PS): NW.b1 (5.1, 1.8 um). The deck generates nBuLay 1 um inside any
                        # NWell wider than 3 um, so NBL.d (5.3, 2.2 um) and NBL.c (5.3, 3.2 um) hold at 2.8 and 3.8 um
NBL_NW = 3200           # ring (nBuLay, VDDD) to the PS n-well: NBL.d (5.3, 2.2 um) and NW.b1, but the PS ntap1's nBuLay
                        # comes to 0.07 um of that well's edge, and NBL.c (5.3, 3.2 um) holds it from the ring's nBuLay
WELL = 310              # NWell enclosure of P+ Activ: NW.c (5.1, 0.31 um), as the pmos PCell draws it; also of the taps
TIE_REACH = 18000       # latch-up: LU.a, LU.b (7.2, 20 um) from any diffusion to its tie

# Gate bar over the finger ends, as layout/hbridge.py draws it
POLY_BAR = (150, 530)   # y above the Activ top
GATE_M1 = (250, 700)
# Metal2 bars: sources in the lower half, drains in the upper half
SOURCE_BAR = (300, 4300)
DRAIN_BAR = (5700, 9700)
ROUTE = 500             # width of a Metal2 connection between devices

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
layer_index = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", {name: value for name, value in params.items()})
        if pcells[key] is None:
            fail(f"the kit's library SG13_dev has no PCell {kind}; is KLAYOUT_PATH set to the kit's klayout folder?")
    return pcells[key]


top = layout.create_cell("well_cell")


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    top.shapes(layer_index[layer]).insert(pya.Box(x0, y0, x1, y1))


def cuts(cut, x0, y0, x1, y1):
    """Fill a region with cuts, centred; returns their count."""
    size, space = CUT_RULES[cut]

    def fit(length):
        count = (length + space) // (size + space) if length >= size else 0
        return count, GRID * ((length - (count * (size + space) - space)) // (2 * GRID))

    columns, x_offset = fit(x1 - x0)
    rows, y_offset = fit(y1 - y0)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + x_offset + column * (size + space), y0 + y_offset + row * (size + space)
            box(cut, x, y, x + size, y + size)
    return columns * rows


def place(cell, x, y):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))


def label(text, layer, x0, y0, x1, y1):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 2)).insert(pya.Box(x0, y0, x1, y1))
    top.shapes(layout.layer(number, 25)).insert(pya.Text(text, pya.Trans((x0 + x1) // 2 // GRID * GRID,
                                                                         (y0 + y1) // 2 // GRID * GRID)))


def device(kind, x, y, source_x, drain_x, gate):
    """One two-finger device with its Activ at (x, y); Metal2 source and drain bars spanning source_x and drain_x."""
    place(pcell(kind, w=WIDTH, l=LENGTH, ng=FINGERS), x, y)
    for index, centre in enumerate(STRIPES):
        box("Metal1", x + centre - 105, y, x + centre + 105, y + ACTIV_H)
        low, high = SOURCE_BAR if index != 1 else DRAIN_BAR
        cuts("Via1", x + centre - 95, y + low + 50, x + centre + 95, y + high - 50)
    box("Metal2", source_x[0], y + SOURCE_BAR[0], source_x[1], y + SOURCE_BAR[1])
    box("Metal2", drain_x[0], y + DRAIN_BAR[0], drain_x[1], y + DRAIN_BAR[1])
    # gate bar: poly over both finger ends, contacts, Metal1, Via1 and a Metal2 pad for the gate's label
    gx0, gx1 = x + GATES[0], x + GATES[1]
    top_y = y + ACTIV_H
    box("GatPoly", gx0, top_y + POLY_BAR[0], gx1, top_y + POLY_BAR[1])
    cuts("Cont", gx0 + 70, top_y + 300, gx1 - 70, top_y + 460)
    box("Metal1", gx0, top_y + GATE_M1[0], gx1, top_y + GATE_M1[1])
    box("Metal2", gx0, top_y + GATE_M1[0], gx1, top_y + GATE_M1[1])
    cuts("Via1", gx0 + 50, top_y + GATE_M1[0] + 50, gx1 - 50, top_y + GATE_M1[1] - 50)
    label(gate, "Metal2", gx0, top_y + GATE_M1[0], gx1, top_y + GATE_M1[1])


def tap(kind, x, y, height, bars):
    """A tap of width TAP and the given height at (x, y), with Via1 from its Metal1 up into each Metal2 bar (y0, y1)."""
    cell = pcell(kind, w=f"{TAP / 1000:g}u", l=f"{height / 1000:g}u")
    place(cell, x, y)
    metal = cell.bbox_per_layer(layer_index["Metal1"])
    box("Metal1", x + metal.left, y + metal.bottom, x + metal.right, y + metal.top)
    for y0, y1 in bars:
        cuts("Via1", x + metal.left + 50, max(y0, y + metal.bottom) + 50, x + metal.right - 50,
             min(y1, y + metal.top) - 50)


def reach(device_box, tie_box):
    """Largest distance from any point of a device's Activ to the nearest point of its tie's Activ."""
    corners = [(device_box.left, device_box.bottom), (device_box.left, device_box.top),
               (device_box.right, device_box.bottom), (device_box.right, device_box.top)]

    def distance(px, py):
        dx = max(tie_box.left - px, 0, px - tie_box.right)
        dy = max(tie_box.bottom - py, 0, py - tie_box.top)
        return (dx * dx + dy * dy) ** 0.5

    return max(distance(px, py) for px, py in corners)


# (a) the isolated NMOS at the origin, its ptap (NS) on its left inside the ring
ax, ay = 0, 0
ptap_a = pya.Box(ax - TIE_GAP - TAP, ay, ax - TIE_GAP, ay + ACTIV_H)
inner = pya.Box(ptap_a.left - ISO_INNER, ay - ISO_INNER, ax + ACTIV_W + ISO_INNER, ay + ACTIV_H + ISO_TOP)
outer = inner.enlarged(RING, RING)

# (d) the substrate NMOS left of the ring, its ptap (VSS) on its far side
dx, dy = outer.left - NBL_NACT - ACTIV_W, ay
ptap_d = pya.Box(dx - TIE_GAP - TAP, dy, dx - TIE_GAP, dy + ACTIV_H)

# (b) the PMOS cascode above (a), its ntap (PS) on its right; (c) the rail-side PMOS left of (b), its ntap (VDDD) on
# its left. Both wells run past the gate bars.
bx, by = ax, outer.top + NBL_NW + WELL
ntap_b = pya.Box(bx + ACTIV_W + TIE_GAP, by, bx + ACTIV_W + TIE_GAP + TAP, by + ACTIV_H)
well_b = pya.Box(bx - WELL, by - WELL, ntap_b.right + WELL, by + ACTIV_H + ISO_TOP)
cx, cy = well_b.left - NW_NW - WELL - ACTIV_W, by
ntap_c = pya.Box(cx - TIE_GAP - TAP, cy, cx - TIE_GAP, cy + ACTIV_H)
well_c = pya.Box(ntap_c.left - WELL, cy - WELL, cx + ACTIV_W + WELL, cy + ACTIV_H + ISO_TOP)

# Keep every finger within the latch-up reach of its tie
for name, device_box, tie_box in (("MN_CAS", pya.Box(ax, ay, ax + ACTIV_W, ay + ACTIV_H), ptap_a),
                                  ("MP_CAS", pya.Box(bx, by, bx + ACTIV_W, by + ACTIV_H), ntap_b),
                                  ("MP_SW", pya.Box(cx, cy, cx + ACTIV_W, cy + ACTIV_H), ntap_c),
                                  ("MN_SW", pya.Box(dx, dy, dx + ACTIV_W, dy + ACTIV_H), ptap_d)):
    if reach(device_box, tie_box) > TIE_REACH:
        fail(f"{name} is {reach(device_box, tie_box) / 1000:.2f} um from its tie, more than {TIE_REACH / 1000:g} um")

# Wells: the ring as four sides (merged, it has one hole), nBuLay to the ring's outer edge, and the two PMOS wells
box("NWell", outer.left, outer.bottom, inner.left, outer.top)
box("NWell", inner.right, outer.bottom, outer.right, outer.top)
box("NWell", inner.left, outer.bottom, inner.right, inner.bottom)
box("NWell", inner.left, inner.top, inner.right, outer.top)
box("nBuLay", outer.left, outer.bottom, outer.right, outer.top)
box("NWell", well_b.left, well_b.bottom, well_b.right, well_b.top)
box("NWell", well_c.left, well_c.bottom, well_c.right, well_c.top)

# Ring taps (VDDD), one up each side, in the middle of the ring's width
ring_taps = [pya.Box(side + (RING - TAP) // 2, outer.bottom + (RING - TAP) // 2,
                     side + (RING + TAP) // 2, outer.top - (RING - TAP) // 2) for side in (outer.left, inner.right)]
vddd_bottom = (ring_taps[0].bottom, ring_taps[0].bottom + TAP)

# Net routes on Metal2, x ranges
ns_x = (outer.left - NBL_NACT + 250, outer.left - NBL_NACT + 250 + ROUTE)      # between (d) and the ring
out_x = (outer.right + 280, outer.right + 280 + ROUTE + 100)                  # right of the ring and of (b)'s well
ps_x = (cx + ACTIV_W + 520, cx + ACTIV_W + 520 + 800)                         # between the PMOS wells
vddd_x = (ptap_d.left - 1780, ptap_d.left - 780)                              # left of everything

# (a) MN_CAS: source NS with the ptap, drain OUT, gate VBN
device("nmos", ax, ay, (ns_x[0], ax + ACTIV_W), (ax, out_x[1]), "VBN")
tap("ptap1", ptap_a.left, ptap_a.bottom, ACTIV_H, [(ay + SOURCE_BAR[0], ay + SOURCE_BAR[1])])
# (d) MN_SW: source VSSA, drain NS, gate GN, ptap VSS
device("nmos", dx, dy, (dx, dx + ACTIV_W), (dx, ns_x[1]), "GN")
vss_pad = (ptap_d.left, ptap_d.right)
tap("ptap1", ptap_d.left, ptap_d.bottom, ACTIV_H, [(dy + SOURCE_BAR[0], dy + SOURCE_BAR[1])])
box("Metal2", vss_pad[0], dy + SOURCE_BAR[0], vss_pad[1], dy + SOURCE_BAR[1])
# (b) MP_CAS: source PS with its ntap, drain OUT, gate VBP
device("pmos", bx, by, (ps_x[0], ntap_b.right), (bx, out_x[1]), "VBP")
tap("ntap1", ntap_b.left, ntap_b.bottom, ACTIV_H, [(by + SOURCE_BAR[0], by + SOURCE_BAR[1])])
# (c) MP_SW: source VDDA, drain PS, gate GP, ntap VDDD
device("pmos", cx, cy, (cx, cx + ACTIV_W), (cx, ps_x[1]), "GP")
tap("ntap1", ntap_c.left, ntap_c.bottom, ACTIV_H, [(cy + SOURCE_BAR[0], cy + SOURCE_BAR[1])])
box("Metal2", vddd_x[0], cy + SOURCE_BAR[0], ntap_c.right, cy + SOURCE_BAR[1])
# Ring taps, joined by a Metal2 bar under the ring's bottom side, which runs on to VDDD
for ring_tap in ring_taps:
    tap("ntap1", ring_tap.left, ring_tap.bottom, ring_tap.height(), [vddd_bottom])
box("Metal2", vddd_x[0], vddd_bottom[0], ring_taps[1].right, vddd_bottom[1])

# Connections between devices
box("Metal2", ns_x[0], ay + SOURCE_BAR[0], ns_x[1], ay + DRAIN_BAR[1])                 # NS: (a) source to (d) drain
box("Metal2", out_x[0], ay + DRAIN_BAR[0], out_x[1], by + DRAIN_BAR[1])                # OUT: (a) drain to (b) drain
box("Metal2", ps_x[0], by + SOURCE_BAR[0], ps_x[1], by + DRAIN_BAR[1])                 # PS: (b) source to (c) drain
box("Metal2", vddd_x[0], vddd_bottom[0], vddd_x[1], cy + SOURCE_BAR[1])                # VDDD: ring to (c)'s ntap

# Labels of the other nets, on Metal2
label("NS", "Metal2", ns_x[0], ay + SOURCE_BAR[1], ns_x[1], ay + DRAIN_BAR[0])
label("OUT", "Metal2", out_x[0], ay + DRAIN_BAR[1], out_x[1], by + SOURCE_BAR[0])
label("PS", "Metal2", ps_x[0], by + SOURCE_BAR[1], ps_x[1], by + DRAIN_BAR[0])
label("VDDD", "Metal2", vddd_x[0], vddd_bottom[1], vddd_x[1], cy + SOURCE_BAR[0])
label("VSS", "Metal2", vss_pad[0], dy + SOURCE_BAR[0], vss_pad[1], dy + SOURCE_BAR[1])
label("VSSA", "Metal2", dx, dy + SOURCE_BAR[0], dx + ACTIV_W, dy + SOURCE_BAR[1])
label("VDDA", "Metal2", cx, cy + SOURCE_BAR[0], cx + ACTIV_W, cy + SOURCE_BAR[1])

os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
layout.write(out_path)
size = top.dbbox()
print(f"well_cell: {size.width():.2f} x {size.height():.2f} um, written to {out_path}", file=sys.stderr)

"""Layout of elver_ladder on sky130A, drawn as ip/elver_ladder.spice has it."""
import argparse
import pathlib

import gdstk

GRID = 0.005
LAYER = {"diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
         "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
         "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20)}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
CUT = {"licon": (0.17, 0.17), "mcon": (0.17, 0.19), "via": (0.15, 0.17), "via2": (0.2, 0.2)}  # size, spacing

# UNIT ROW (y in um; units are two W=4.5 L=18 devices stacked on one diffusion)
WIDTH = 4.5
LENGTH = 18.0
PITCH = 5.6                         # unit 4.5, gap 1.1 with a substrate tap at mid-height
END_GAP = 2.2                       # dummy to unit: two gate rings apart
SD = 0.7                            # end contact rows
MID = 0.7                           # shared diffusion of the two devices
TAP = 0.41
TAP_CUT_PITCH = 4.0                 # sparse tap contacts: the substrate carries no current, and
                                    # each contact is a node of the extracted vss mesh
Y_DIFF = TAP + 0.5
Y_B = Y_DIFF + SD                   # lower device (b): y_b to y_b + 18
Y_A = Y_B + LENGTH + MID            # upper device (a)
Y_TOP = Y_A + LENGTH + SD
Y_RING = Y_TOP + 0.5

# CHANNEL (met1 tracks, met2 risers)
TRACK = 1.5
TRACK_PITCH = 2.0
Y_CHANNEL = Y_RING + TAP + 1.0

# SWITCHES (fingers of W=10 L=0.15: four a switch at the MSB, two at bit 6, one below)
FINGER = 10.0
FINGERS = {7: 4, 6: 2, 5: 1, 4: 1, 3: 1, 2: 1, 1: 1, 0: 1}
GATE = 0.15
SD_SWITCH = 0.45
SWITCH_PITCH = 12.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=kind))

    def cuts(self, layer, x0, y0, x1, y1, ex=0.0, ey=0.0, pitch=None):
        """As many cuts as fit in the box at the least pitch (or the one given), ex and ey in
        from its sides, centred."""
        size, space = CUT[layer]
        pitch = max(pitch or 0.0, size + space)
        nx = int((x1 - x0 - 2 * ex - size) / pitch + 1e-6) + 1
        ny = int((y1 - y0 - 2 * ey - size) / pitch + 1e-6) + 1
        assert nx > 0 and ny > 0, (layer, x0, y0, x1, y1)
        sx = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
        sy = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
        for i in range(nx):
            for j in range(ny):
                self.box(layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)

    def label(self, layer, text, x, y):
        layer, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=kind))

    def contact_row(self, x0, y0, x1, y1, metal=True):
        """licon, li and, if metal, mcon and met1 over a diffusion strip; the cuts stay inside
        the li strip (0.135 in), which Magic otherwise crops below the least cut width."""
        self.cuts("licon", x0, y0, x1, y1, 0.135, 0.2)
        self.box("li", x0 + 0.135, y0 + 0.1, x1 - 0.135, y1 - 0.1)
        if metal:
            self.cuts("mcon", x0 + 0.135, y0 + 0.1, x1 - 0.135, y1 - 0.1, 0.0, 0.0)
            self.box("met1", x0 + 0.1, (y0 + y1) / 2 - 0.3, x1 - 0.1, (y0 + y1) / 2 + 0.3)

    def via_stack(self, x0, y0, x1, y1, layers):
        """Cuts of each layer in (via, via2) over the shared box, 0.085 in from its sides."""
        for layer in layers:
            self.cuts(layer, x0, y0, x1, y1, 0.085, 0.085)


def placement():
    """Columns left to right: (name, top net, bottom net) of each unit; the a device sits above the b device."""
    units = {"U7a": ("d7", "h7"), "U7b": ("d7", "h7"), "U7c": ("h7", "root"), "U7d": ("h7", "root")}
    for k in range(7):
        units[f"U{k}"] = (f"d{k}", f"n{k}")
    units["T"] = ("vdump", "n0")
    # the MSB shunt's two series elements mirrored about the centre, the single units beside
    # them, alternating sides, and the series pairs mirrored outside those
    order = {-1: "U7a", 1: "U7b", -2: "U7c", 2: "U7d", -3: "U6", 3: "U5", -4: "U4", 4: "U3",
             -5: "U2", 5: "U1", -6: "U0", 6: "T"}
    for k in range(7, 0, -1):
        lower = "root" if k == 7 else f"n{k}"
        units[f"R{k}a"] = units[f"R{k}b"] = (f"n{k - 1}", lower)
        order[-(14 - k)], order[14 - k] = f"R{k}a", f"R{k}b"
    order[-14] = order[14] = "dummy"
    return [(order[p], *units.get(order[p], ("vss", "vss"))) for p in sorted(order)]


def draw(drawing):
    columns = placement()
    xs = [c * PITCH + (END_GAP - PITCH + WIDTH) * ((c > 0) + (c == len(columns) - 1)) for c in range(len(columns))]
    left, right = xs[1], xs[-2] + WIDTH  # the active units
    outer = (xs[0] - 2.6, xs[-1] + WIDTH + 2.6)

    # UNITS
    risers = []  # (net, x0, x1, y from): met2 from each unit's end up to its net's track
    for (name, top, bottom), x in zip(columns, xs):
        drawing.box("diff", x, Y_DIFF, x + WIDTH, Y_TOP)
        drawing.box("nsdm", x - 0.125, Y_DIFF - 0.125, x + WIDTH + 0.125, Y_TOP + 0.125)
        drawing.contact_row(x, Y_DIFF, x + WIDTH, Y_B, metal=name != "dummy")
        drawing.contact_row(x, Y_A + LENGTH, x + WIDTH, Y_TOP, metal=name != "dummy")
        if name == "dummy":
            continue
        top_y = (Y_A + LENGTH + Y_TOP) / 2
        bottom_y = (Y_DIFF + Y_B) / 2
        drawing.via_stack(x + 0.1, top_y - 0.3, x + 1.9, top_y + 0.3, ["via"])
        drawing.via_stack(x + 2.1, bottom_y - 0.3, x + 3.9, bottom_y + 0.3, ["via"])
        risers += [(top, x + 0.1, x + 1.9, top_y - 0.3), (bottom, x + 2.1, x + 3.9, bottom_y - 0.3)]

    # DUMMIES: gate, drain, source and the shared diffusion on vss, so that the match drops them
    for x, side in ((xs[0], -1), (xs[-1], 1)):
        drawing.contact_row(x, Y_B + LENGTH, x + WIDTH, Y_A, metal=False)
        drawing.box("li", x + 0.135, 0.04, x + WIDTH - 0.135, Y_RING + TAP - 0.04)
        join = (x - 1.2, x - 0.4) if side < 0 else (x + WIDTH + 0.4, x + WIDTH + 1.2)
        gate_ring(drawing, min(join[0], x - 0.3), max(join[1], x + WIDTH + 0.3), join)
        drawing.box("li", join[0] + 0.15, 0.04, join[1] - 0.15, Y_RING + TAP - 0.04)

    # SUBSTRATE TAPS: a ring, and an island in every gap between units at mid-height, joined in li
    for y in (0.0, Y_RING):
        strip(drawing, outer[0], y, outer[1], y + TAP)
    for x in (outer[0], outer[1] - TAP):
        strip(drawing, x, TAP, x + TAP, Y_RING)
        drawing.box("li", x + 0.04, 0.04, x + TAP - 0.04, Y_RING + TAP - 0.04)
    drawing.cuts("mcon", outer[0] + 0.04, 0.04, outer[1] - 0.04, TAP - 0.04, pitch=TAP_CUT_PITCH)
    drawing.box("met1", outer[0], -0.05, outer[1], TAP + 0.05)
    drawing.label("met1", "vss", outer[0] + 1.0, TAP / 2)
    for x in xs[1:-2]:
        x += WIDTH + 0.3
        y = Y_B + LENGTH + 0.145
        drawing.box("tap", x, y, x + 0.5, y + TAP)
        drawing.box("psdm", x - 0.125, y - 0.125, x + 0.625, y + TAP + 0.125)
        drawing.cuts("licon", x, y, x + 0.5, y + TAP, 0.12, 0.12)
        drawing.box("li", x + 0.085, 0.04, x + 0.415, Y_RING + TAP - 0.04)

    # GATES: both rows of units in one poly ring, contacted on the left
    gate_ring(drawing, left - 1.2, right + 1.2, (left - 1.2, left - 0.4), (right + 0.4, right + 1.2))
    drawing.box("met1", left - 1.1, Y_B, left - 0.5, Y_A + LENGTH)
    drawing.cuts("mcon", left - 1.05, Y_B, left - 0.55, Y_A + LENGTH)
    drawing.label("met1", "vg", left - 0.8, (Y_B + Y_A + LENGTH) / 2)

    # SWITCHES
    nets = [f"d{k}" for k in range(8)]
    lower_nets = ["vdump", "root", "h7"] + [f"n{k}" for k in range(7)]
    track_y = {net: Y_CHANNEL + i * TRACK_PITCH for i, net in enumerate(lower_nets + nets)}
    y_switch = Y_CHANNEL + len(track_y) * TRACK_PITCH + 2.0
    bits = [0, 2, 4, 6, 7, 5, 3, 1]  # in the order of their shunt units
    span = len(bits) * SWITCH_PITCH
    first = right / 2 - span / 2 + 2.5
    stubs = [(x0, x1) for net, x0, x1, _ in risers if net in nets]
    for i, k in enumerate(bits):
        bx = first + i * SWITCH_PITCH
        x = stub_free(bx - 1.8, bx - 0.8, stubs)
        last_d = switch_pair(drawing, k, bx, y_switch)
        drawing.box("met2", x[0], track_y[f"d{k}"], x[1], y_switch + FINGER / 2 + 0.35)
        drawing.box("met2", x[0], y_switch + FINGER / 2 - 0.35, last_d, y_switch + FINGER / 2 + 0.35)  # joins the d strips
        risers.append((f"d{k}", x[0], x[1], None))

    # LINES over the switches, in met3
    lines_left, lines_right = -8.0, first + span
    mid = y_switch + FINGER / 2
    drawing.box("met3", lines_left, mid + 0.4, lines_right, y_switch + FINGER + 0.5)
    drawing.box("met3", lines_left, y_switch - 0.5, lines_right, mid - 0.4)
    drawing.label("met3", "vsum", lines_left + 1.0, mid + 2.5)
    drawing.label("met3", "vdump", lines_left + 1.0, mid - 2.5)
    drawing.box("met2", lines_left, track_y["vdump"], lines_left + 1.8, mid - 0.4)
    drawing.via_stack(lines_left, y_switch - 0.5, lines_left + 1.8, mid - 0.4, ["via2"])
    risers.append(("vdump", lines_left, lines_left + 1.8, None))

    # their substrate tap, tied to the ring in li at both ends
    y = y_switch + FINGER + 1.4
    strip(drawing, lines_left - 2.0, y, outer[1], y + TAP)
    strip(drawing, lines_left - 2.0, Y_RING, outer[0], Y_RING + TAP)
    drawing.box("li", outer[0] - 1.0, Y_RING + 0.04, outer[0] + 1.0, Y_RING + TAP - 0.04)
    for x in (lines_left - 2.0, outer[1] - 0.5):
        drawing.box("li", x, Y_RING + 0.04, x + 0.5, y + TAP - 0.04)

    # CHANNEL: one met1 track a net, met2 risers joined to it by vias
    for net, y0 in track_y.items():
        spans = [(x0, x1) for n, x0, x1, _ in risers if n == net]
        drawing.box("met1", min(x for x, _ in spans), y0, max(x for _, x in spans), y0 + TRACK)
        for x0, x1 in spans:
            drawing.via_stack(x0, y0, x1, y0 + TRACK, ["via"])
        for n, x0, x1, start in risers:
            if n == net and start is not None:
                drawing.box("met2", x0, start, x1, y0 + TRACK)
    drawing.label("met1", "root", min(x0 for n, x0, _, _ in risers if n == "root") + 0.9, track_y["root"] + TRACK / 2)
    return drawing


def gate_ring(drawing, x0, x1, *joins):
    """Both rows of gates as one poly piece from x0 to x1, joined and contacted over each join's x range."""
    drawing.box("poly", x0, Y_B, x1, Y_B + LENGTH)
    drawing.box("poly", x0, Y_A, x1, Y_A + LENGTH)
    for a, b in joins:
        drawing.box("poly", a, Y_B, b, Y_A + LENGTH)
    a, b = joins[0]
    drawing.cuts("licon", a + 0.15, Y_B, b - 0.15, Y_A + LENGTH, 0.08, 0.08)
    drawing.box("npc", a - 0.05, Y_B - 0.05, b + 0.05, Y_A + LENGTH + 0.05)
    drawing.box("li", a + 0.15, Y_B, b - 0.15, Y_A + LENGTH)


def strip(drawing, x0, y0, x1, y1):
    """A contacted substrate tap in li."""
    drawing.box("tap", x0, y0, x1, y1)
    drawing.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    drawing.cuts("licon", x0, y0, x1, y1, 0.12, 0.12, pitch=TAP_CUT_PITCH)
    drawing.box("li", x0 + 0.04, y0 + 0.04, x1 - 0.04, y1 - 0.04)


def stub_free(x0, x1, stubs):
    """The switch's riser, moved left off the shunt units' risers that reach the same tracks."""
    while any(x0 < b + 0.3 and a - 0.3 < x1 for a, b in stubs):
        x0, x1 = x0 - 0.1, x1 - 0.1
    return x0, x1


def switch_pair(drawing, k, bx, ys):
    """XS and XSB of bit k in one diffusion, FINGERS[k] fingers each: vsum s d sb vdump sb d s vsum ...
    Returns the right edge of the last d strip's met1."""
    top = ys + FINGER
    mid = ys + FINGER / 2
    stripes = 2 * FINGERS[k] + 1
    width = stripes * SD_SWITCH + (stripes - 1) * GATE
    drawing.box("diff", bx, ys, bx + width, top)
    drawing.box("nsdm", bx - 0.125, ys - 0.125, bx + width + 0.125, top + 0.125)
    roles = [("vsum", "d", "vdump", "d")[i % 4] for i in range(stripes)]
    for i, role in enumerate(roles):
        x = bx + i * (SD_SWITCH + GATE)
        drawing.cuts("licon", x, ys, x + SD_SWITCH, top, 0.14, 0.06)
        cx = x + SD_SWITCH / 2
        drawing.box("li", cx - 0.085, ys + 0.075, cx + 0.085, top - 0.075)
        drawing.cuts("mcon", cx - 0.085, ys + 0.075, cx + 0.085, top - 0.075)
        drawing.box("met1", cx - 0.16, ys + 0.075, cx + 0.16, top - 0.075)
        if role == "d":
            drawing.cuts("via", cx - 0.16, mid - 0.35, cx + 0.16, mid + 0.35, 0.085, 0.085)
            last_d = cx + 0.16
        else:
            y0, y1 = (mid + 0.6, top - 0.075) if role == "vsum" else (ys + 0.075, mid - 0.6)
            drawing.box("met2", cx - 0.16, y0, cx + 0.16, y1)
            for j in range(int((y1 - y0 - 0.4) / 0.8) + 1):
                yv = y0 + 0.1 + j * 0.8
                drawing.box("via", cx - 0.075, yv, cx + 0.075, yv + 0.15)
                if yv + 0.4 + 0.2 + 0.085 <= y1:
                    drawing.box("via2", cx - 0.1, yv + 0.4, cx + 0.1, yv + 0.6)
    gates = ["s" if "vsum" in roles[j:j + 2] else "sb" for j in range(stripes - 1)]
    for j, gate in enumerate(gates):
        x = bx + SD_SWITCH + j * (SD_SWITCH + GATE)
        if gate == "s":
            drawing.box("poly", x, ys - 0.13, x + GATE, top + 0.73)
        else:
            drawing.box("poly", x, ys - 0.73, x + GATE, top + 0.13)
    x0 = bx + SD_SWITCH
    x1 = bx + width - SD_SWITCH
    for gate, y0 in (("s", top + 0.4), ("sb", ys - 0.73)):
        drawing.box("poly", x0, y0, x1, y0 + 0.33)
        drawing.cuts("licon", x0, y0, x1, y0 + 0.33, 0.08, 0.08)
        drawing.box("npc", x0 - 0.1, y0 - 0.02, x1 + 0.1, y0 + 0.35)
        drawing.box("li", x0, y0, bx + width + 1.2, y0 + 0.33)
        drawing.cuts("mcon", bx + width + 0.2, y0, bx + width + 1.2, y0 + 0.33)
        drawing.box("met1", bx + width + 0.15, y0 - 0.05, bx + width + 1.25, y0 + 0.38)
        drawing.label("met1", f"{gate}{k}", bx + width + 0.7, y0 + 0.165)
    return last_d


def picture(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    colours = [("diff", "#2e8b57"), ("tap", "#6b8e23"), ("poly", "#c0392b"), ("li", "#8e44ad"),
               ("met1", "#2c7fb8"), ("met2", "#e67e22"), ("met3", "#7f8c8d")]
    figure, axes = plt.subplots(figsize=(7, 5.2), dpi=110)
    for name, colour in colours:
        layer, kind = LAYER[name]
        shapes = [p.points for p in cell.polygons if p.layer == layer and p.datatype == kind]
        axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=0.45, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"elver_ladder, {x1 - x0:.1f} um x {y1 - y0:.1f} um (make layout)")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.13), fontsize=7, ncol=7, frameon=False)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds/elver_ladder.gds")
    parser.add_argument("--png", default="")
    args = parser.parse_args()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = draw(Drawing("elver_ladder")).cell
    library.add(cell)
    pathlib.Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    if args.png:
        picture(cell, args.png)


if __name__ == "__main__":
    main()

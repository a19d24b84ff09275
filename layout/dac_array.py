# dac_array: layout of the first integrator's MIM unit array
import sys

import klayout.db as db

MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, CAPM = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
VIA_SIZE = {VIA1: 0.15, VIA2: 0.2, VIA3: 0.2}
GRID = 0.005

# unit
# No narrow metal touches a plate, because the kit's KLayout deck flags any narrow shape
# joined to metal wider than 3 um.
CAP = 8.51
RIM = 0.2
TAB = 0.5
PLATE_X, PLATE_Y = CAP + 2 * TAB, CAP + 2 * RIM
PITCH_Y = PLATE_Y + 1.3
PAD = 2.6
VIAS = 5
VIA_PITCH = 0.4
TAB_VIA = 0.2
TOP_DY = 1.0
BOTTOM_DY = -1.0
WIRE = 0.4

# top-plate side of a channel, from the plate edge
# The met3 jumper landing keeps farther from the unit's capm than Magic asks of unrelated
# metal 3. Grounded lanes shield the top-plate lanes from the plates and the p lanes from
# the n lanes.
LANDING = (0.95, 1.35)
LANE0, LANE_PITCH, LANE_WIDTH = 1.75, 0.7, 0.4
LANES = ["vss", "topp", "ciap", "vss", "cian", "topn"]
LANES_END = LANE0 + LANE_PITCH * (len(LANES) - 1) + LANE_WIDTH
SHIELD_GAP = 0.4

# bottom-plate side of a channel, from the plate edge
TRACK0, TRACK_PITCH, TRACK_WIDTH = 0.7, 0.4, 0.26
TRACK_MARGIN = 1.0
OUTER = 3.0

# array
COLUMNS, ROWS = 8, 14
ASPECT = 2.2  # column pitch over row pitch, for ranking distances
BUSES = ["cpp0", "cpn0", "cpp1", "cpn1", "cpp2", "cpn2", "cpp3", "cpn3", "csbp", "csbn", "cibp", "cibn"]
BUS_PITCH = 0.8
TOP_BUSES = ["topp", "ciap", "vss", "cian", "topn"]
TOP_BUS_PITCH, TOP_BUS_WIDTH = 1.2, 0.6

# Point-symmetric pairs of p units, nearest the centre first. The fines come first, the odd
# one paired with a Cs unit, then the coarse elements' inner pairs, Cs and Ci1, the coarse
# outer pairs, and Cs and Ci1 outwards. Inner dummies (None) take the farthest places.
ROLES = ([("fine", 0, "fine", 1), ("fine", 2, "fine", 3), ("fine", 4, "fine", 5), ("fine", 6, "cs", 0)]
         + [("coarse", k, "coarse", k) for k in range(4)]
         + [("cs", 0, "cs", 0), ("ci", 0, "ci", 0)]
         + [("coarse", k, "coarse", k) for k in reversed(range(4))]
         + [("cs", 0, "cs", 0), ("ci", 0, "ci", 0)] * 6
         + [("ci", 0, None, 0), (None, 0, None, 0)])


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def names(kind, index, side):
    """(bottom net, top net) of a unit of side p or n."""
    bottom = {"coarse": f"cp{side}{index}", "fine": f"fp{side}{index}", "cs": f"csb{side}", "ci": f"cib{side}"}[kind]
    return bottom, f"cia{side}" if kind == "ci" else f"top{side}"


def placement():
    """{(column, row): (kind, index, side)} of the core, p and n in a checkerboard that mirrors."""
    centre_c, centre_r = (COLUMNS - 1) / 2, (ROWS - 1) / 2
    pairs = sorted(((c, r) for c in range(COLUMNS) for r in range(ROWS)
                    if (c + r) % 2 == 0 and (r, c) < (ROWS - 1 - r, COLUMNS - 1 - c)),
                   key=lambda p: (((p[0] - centre_c) * ASPECT) ** 2 + (p[1] - centre_r) ** 2, p[1], p[0]))
    assert len(pairs) == len(ROLES)
    units = {}
    for (c, r), (kind_a, index_a, kind_b, index_b) in zip(pairs, ROLES):
        units[c, r] = (kind_a, index_a, "p")
        units[COLUMNS - 1 - c, ROWS - 1 - r] = (kind_b, index_b, "p")
    for (c, r), (kind, index, _) in list(units.items()):
        units[COLUMNS - 1 - c, r] = (kind, index, "n")
    return units


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("dac_array")

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def via(self, layer, x, y):
        half = VIA_SIZE[layer] / 2
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def draw(path):
    units = placement()
    drawing = Drawing()
    half = COLUMNS // 2

    # bottom tracks of each column, in an order that mirrors
    tracks = {}
    for c in range(COLUMNS):
        nets = {}
        for r in range(ROWS):
            kind, index, side = units[c, r]
            if kind:
                nets[kind, index, side != ("p" if c < half else "n")] = names(kind, index, side)[0]
        tracks[c] = [nets[key] for key in sorted(nets)]
    b_width = TRACK0 + TRACK_PITCH * (max(map(len, tracks.values())) - 1) + TRACK_WIDTH + TRACK_MARGIN
    t_width = LANES_END + SHIELD_GAP

    # Column and row origins. Columns -1 and COLUMNS and rows -1 and ROWS are the dummy ring.
    # A column's top plate leaves towards the centre line and its bottom plate away from it.
    x = {-1: OUTER}
    for c in range(-1, COLUMNS):
        channel = 2 * LANES_END + 2 * LANE_PITCH - LANE_WIDTH if c == half - 1 else t_width + b_width
        x[c + 1] = snap(x[c] + PLATE_X + channel)
    width = snap(x[COLUMNS] + PLATE_X + OUTER)
    bus_y = {net: 2.5 + BUS_PITCH * i for i, net in enumerate(BUSES)}
    y = {-1: snap(bus_y[BUSES[-1]] + WIRE / 2 + 1.5)}
    for r in range(-1, ROWS):
        y[r + 1] = snap(y[r] + PITCH_Y)
    top_bus_y = {net: y[ROWS] + PLATE_Y + 1.8 + TOP_BUS_PITCH * i for i, net in enumerate(TOP_BUSES)}
    rail = (top_bus_y[TOP_BUSES[-1]] + 2.0, top_bus_y[TOP_BUSES[-1]] + 6.0)
    height = rail[1]

    def edge(c, bottom):
        """Plate edge of column c on its top-plate or bottom-plate side, and the way out."""
        s = (1 if c < half else -1) * (-1 if bottom else 1)
        return (x[c] + PLATE_X if s > 0 else x[c]), s

    def lane_x(c, slot):
        e, s = edge(c, False)
        return e + s * (LANE0 + LANE_PITCH * slot + LANE_WIDTH / 2)

    def slot(c, net):
        return LANES.index(net if c < half else net[:-1] + {"p": "n", "n": "p"}[net[-1]])

    def track_x(c, net):
        e, s = edge(c, True)
        return e + s * (TRACK0 + TRACK_PITCH * tracks[c].index(net) + TRACK_WIDTH / 2)

    # units, core and ring
    track_top, bus_ends, lane_low = {}, {}, {}
    for c in range(-1, COLUMNS + 1):
        for r in range(-1, ROWS + 1):
            kind, index, side = units.get((c, r), (None, 0, None))
            x0, y0 = x[c], y[r]
            cx, cy = x0 + PLATE_X / 2, y0 + PLATE_Y / 2
            drawing.box(MET3, x0, y0, x0 + PLATE_X, y0 + PLATE_Y)
            drawing.box(CAPM, x0 + TAB, y0 + RIM, x0 + TAB + CAP, y0 + RIM + CAP)
            for i in range(VIAS):
                for j in range(VIAS):
                    drawing.via(VIA3, cx + (i - (VIAS - 1) / 2) * VIA_PITCH, cy + (j - (VIAS - 1) / 2) * VIA_PITCH)
            drawing.box(MET4, cx - PAD / 2, cy - PAD / 2, cx + PAD / 2, cy + PAD / 2)

            # top plate, met4 stub and met3 jumper to its lane (a dummy's stub drops onto its plate)
            e, s = edge(c, False)
            ty = cy + TOP_DY
            if kind is None:
                drawing.box(MET4, cx, ty - WIRE / 2, e, ty + WIRE / 2)
                drawing.via(VIA3, e - s * TAB_VIA, ty)
            else:
                top = names(kind, index, side)[1]
                lane = lane_x(c, slot(c, top))
                lane_low[c, top] = min(lane_low.get((c, top), ty), ty - 0.3)
                drawing.box(MET4, cx, ty - WIRE / 2, e + s * LANDING[1], ty + WIRE / 2)
                drawing.via(VIA3, e + s * sum(LANDING) / 2, ty)
                drawing.box(MET3, e + s * LANDING[0], ty - WIRE / 2, lane + s * WIRE / 2, ty + WIRE / 2)
                drawing.via(VIA3, lane, ty)

            # bottom plate, via2 and met2 stub to its track (a dummy's plate goes up to the shield)
            e, s = edge(c, True)
            by = cy + BOTTOM_DY
            if kind is None:
                drawing.via(VIA3, e - s * TAB_VIA, by)
            else:
                bottom = names(kind, index, side)[0]
                xt = track_x(c, bottom)
                drawing.via(VIA2, e - s * TAB_VIA, by)
                drawing.box(MET2, e - s * (TAB_VIA + 0.14), by - WIRE / 2, xt + s * 0.2, by + WIRE / 2)
                drawing.via(VIA1, xt, by)
                track_top[c, bottom] = max(track_top.get((c, bottom), by), by + 0.2)

    # bottom tracks down to their buses, the fine units' down to their ports
    for (c, net), top_y in track_top.items():
        xt = track_x(c, net)
        low = bus_y[net] - 0.2 if net in bus_y else 0.5
        drawing.box(MET1, xt - TRACK_WIDTH / 2, low, xt + TRACK_WIDTH / 2, top_y)
        if net in bus_y:
            drawing.via(VIA1, xt, bus_y[net])
            ends = bus_ends.setdefault(net, [xt, xt])
            ends[:] = [min(ends[0], xt), max(ends[1], xt)]
        else:
            drawing.label(MET1, net, xt, 0.7)
    for net, (left, right) in bus_ends.items():
        drawing.box(MET2, left - 0.2, bus_y[net] - WIRE / 2, right + 0.2, bus_y[net] + WIRE / 2)
        drawing.label(MET2, net, left, bus_y[net])

    # top-plate lanes from their lowest unit up to their buses
    lane_ends = {}
    for (c, net), low in lane_low.items():
        xl = lane_x(c, slot(c, net))
        drawing.box(MET4, xl - LANE_WIDTH / 2, low, xl + LANE_WIDTH / 2, top_bus_y[net] + 0.2)
        drawing.via(VIA3, xl, top_bus_y[net])
        ends = lane_ends.setdefault(net, [xl, xl])
        ends[:] = [min(ends[0], xl), max(ends[1], xl)]
    for net, (left, right) in lane_ends.items():
        w = TOP_BUS_WIDTH / 2
        drawing.box(MET3, left - w, top_bus_y[net] - w, right + w, top_bus_y[net] + w)
        drawing.label(MET3, net, (left + right) / 2, top_bus_y[net])

    # Grounded lanes, and one on the centre line, hold the grounded bus between the p and n
    # buses. They reach the rail through met3 above the buses, because a narrow met4 lane may
    # not touch the wide rail.
    grounded = sorted({snap(lane_x(c, k)) for c in range(COLUMNS) for k, net in enumerate(LANES) if net == "vss"}
                      | {snap((x[half - 1] + PLATE_X + x[half]) / 2)})
    w = TOP_BUS_WIDTH / 2
    drawing.box(MET3, grounded[0] - w, top_bus_y["vss"] - w, grounded[-1] + w, top_bus_y["vss"] + w)
    for xl in grounded:
        drawing.box(MET4, xl - LANE_WIDTH / 2, y[0], xl + LANE_WIDTH / 2, rail[0] - 0.4)
        drawing.via(VIA3, xl, top_bus_y["vss"])
        drawing.via(VIA3, xl, rail[0] - 0.65)
        drawing.box(MET3, xl - WIRE / 2, rail[0] - 0.85, xl + WIRE / 2, rail[0] + 1.0)
        drawing.via(VIA3, xl, rail[0] + 0.6)

    # met4 and met3 shields over each column's tracks
    # A grounded met1 track beside the last one takes the lanes' fringe, which Magic would
    # otherwise put on the outermost track alone.
    sheet = (0.3, y[-1] - 0.4)
    shield_top = top_bus_y[TOP_BUSES[0]] - TOP_BUS_WIDTH / 2 - 0.5
    for c in range(COLUMNS):
        e, s = edge(c, True)
        drawing.box(MET4, e + s * b_width, sheet[0], e - s * TAB, rail[1])
        drawing.box(MET3, e + s * b_width, sheet[0], e + s * 0.9, shield_top)
        xg = e + s * (TRACK0 + TRACK_PITCH * len(tracks[c]) + TRACK_WIDTH / 2)
        drawing.box(MET1, xg - TRACK_WIDTH / 2, bus_y[BUSES[-1]] + 0.5, xg + TRACK_WIDTH / 2, shield_top - 0.5)
        for r in range(-1, ROWS + 1):
            drawing.via(VIA3, e + s * (b_width + 0.9) / 2, y[r] + PLATE_Y / 2)
            drawing.via(VIA1, xg, y[r] - 0.65)
            drawing.box(MET2, xg - WIRE / 2, y[r] - 0.85, xg + WIRE / 2, y[r] - 0.45)
            drawing.via(VIA2, xg, y[r] - 0.65)

    # outer strips, bottom sheet and top rail
    drawing.box(MET4, 0.3, sheet[0], x[-1] + TAB, rail[1])
    drawing.box(MET4, x[COLUMNS] + PLATE_X - TAB, sheet[0], width - 0.3, rail[1])
    drawing.box(MET4, 0.3, sheet[0], width - 0.3, sheet[1])
    drawing.box(MET4, 0.3, rail[0], width - 0.3, rail[1])
    drawing.label(MET4, "vss", width / 2, (rail[0] + rail[1]) / 2)

    drawing.layout.write(path)
    return width, height


if __name__ == "__main__":
    print("dac_array %.2f x %.2f um" % draw(sys.argv[1]))

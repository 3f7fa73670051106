# Current-source array layout

import sys

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

# Lengths are in nm on the 5 nm grid
CUT = 170
CUT_PITCH = 360
VIA1_SIZE = 150
VIA2_SIZE = 200
DIFF_END = 290
SLOT_X = 7000
SLOT_Y = 14000
COLUMNS = 16
ROWS = 17

# Row heights above the row's bottom edge
RAIL = (0, 800)
TAP_Y = (190, 610)
DIFF_Y0 = 1100
HEAD_CUT_Y = 13400
VBP_RAIL = (13300, 13670)
TRACKS = (2000, 3400, 4800, 6200)
CASCODE_GATE_Y = 9000
EXITS = (10200, 11000, 11800, 12600)

# A VDDA met3 strap over each column keeps the supply drop down the array
# near 0.1 mV. The capacitance-only extraction cannot show it.
STRAP = (2000, 5000)

# Distances outward from the array's edge
CASCODE_START = 1500
CASCODE_GAP = 1500
ZONE_END = 31500
VBP_TRUNK = (32000, 34000)
VDDA_TRUNK = (35000, 39000)
VBC_TRUNK = (40000, 42000)
EDGE = 43000

UNIT = dict(w=12000, l=6000)
ARRAY_WIDTH = (COLUMNS + 2) * SLOT_X
ARRAY_HEIGHT = (ROWS + 2) * SLOT_Y

# klayout is imported when drawing, so that a plain Python can read the placement
db = None
layout = None
top = None
layers = {}


def open_layout():
    global db, layout, top
    import klayout.db

    db = klayout.db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cs_array")


def snap(value):
    return 5 * round(value / 5)


def box(layer, x0, y0, x1, y1):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def label(layer, text, x, y):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(db.Text(text, db.Trans(db.Point(x, y))))


def cut_positions(start, end, size=CUT, pitch=CUT_PITCH, margin=60):
    """Lower edges of as many cuts as fit between start and end, centred."""
    count = max(1, (end - start - 2 * margin - size) // pitch + 1)
    span = (count - 1) * pitch + size
    first = snap(start + (end - start - span) / 2)
    return [first + k * pitch for k in range(count)]


def cut_row(layer, x0, x1, y0, size=CUT, pitch=CUT_PITCH, margin=60):
    for x in cut_positions(x0, x1, size, pitch, margin):
        box(layer, x, y0, x + size, y0 + size)


def via1(x, y):
    half = VIA1_SIZE // 2
    box(VIA1, x - half, y - half, x + half, y + half)


def via2(x, y):
    half = VIA2_SIZE // 2
    box(VIA2, x - half, y - half, x + half, y + half)


def element(x0, y0, w, l, gate="VBP", drain=None):
    """One source at slot origin (x0, y0), gate along y, source on the left.

    gate is "VBP" (mcons under the row's gate rail) or "VDDA" (tied to the
    source in li1). drain is a track height for the cell's strap, or None to
    tie the drain to the VDDA rail as a dummy's.
    """
    gate_x = x0 + 210 + DIFF_END
    drain_x = gate_x + l
    diff_top = y0 + DIFF_Y0 + w
    box(DIFF, gate_x - DIFF_END, y0 + DIFF_Y0, drain_x + DIFF_END, diff_top)
    box(POLY, gate_x, y0 + DIFF_Y0 - 200, drain_x, y0 + VBP_RAIL[1])

    # contact source and drain
    cuts = cut_positions(y0 + DIFF_Y0, diff_top, margin=100)
    for side, cut_x in (("source", gate_x - 60 - CUT), ("drain", drain_x + 60)):
        li_top = y0 + HEAD_CUT_Y + CUT + 40 if side == "source" and gate == "VDDA" else cuts[-1] + CUT + 80
        box(LI, cut_x - 40, cuts[0] - 80, cut_x + CUT + 40, li_top)
        for y in cuts:
            box(LICON, cut_x, y, cut_x + CUT, y + CUT)
            box(MCON, cut_x, y, cut_x + CUT, y + CUT)
        strap_bottom = cuts[0] - 60
        if side == "source" or drain is None:
            strap_bottom = y0 + (RAIL[0] + RAIL[1]) // 2
        centre = cut_x + CUT // 2
        box(MET1, centre - 130, strap_bottom, centre + 130, cuts[-1] + CUT + 60)
        if side == "drain" and drain is not None:
            via1(centre, y0 + drain)

    # contact the gate head
    head = y0 + HEAD_CUT_Y
    head_cuts = cut_positions(gate_x, drain_x, margin=100)
    head_left = gate_x - 270 if gate == "VDDA" else head_cuts[0] - 80
    box(LI, head_left, head - 40, head_cuts[-1] + CUT + 80, head + CUT + 40)
    for x in head_cuts:
        box(LICON, x, head, x + CUT, head + CUT)
        if gate == "VBP":
            box(MCON, x, head, x + CUT, head + CUT)


def cascode(x0, y0, w, direction, track, exit_y):
    """One cascode with its gate along x at CASCODE_GATE_Y, source below.

    x0 is its inner end; direction is +1 for the right side and -1 for the
    left. The source stub goes down to the strap track, the drain stub up to
    exit_y, which is the VBP rail for the reference cascode.
    """
    x_left, x_right = sorted((x0, x0 + direction * w))
    gate_y = y0 + CASCODE_GATE_Y
    box(DIFF, x_left, gate_y - DIFF_END, x_right, gate_y + 150 + DIFF_END)
    centre = snap((x_left + x_right) / 2)
    for cut_y, stub_end in ((gate_y - 60 - CUT, y0 + track), (gate_y + 150 + 60, exit_y)):
        cuts = cut_positions(x_left, x_right)
        box(LI, cuts[0] - 80, cut_y - 40, cuts[-1] + CUT + 80, cut_y + CUT + 40)
        for x in cuts:
            box(LICON, x, cut_y, x + CUT, cut_y + CUT)
            box(MCON, x, cut_y, x + CUT, cut_y + CUT)
        box(MET1, cuts[0] - 60, cut_y - 45, cuts[-1] + CUT + 60, cut_y + CUT + 45)
        near = cut_y + CUT // 2
        if stub_end == y0 + VBP_RAIL[0]:
            box(MET1, centre - 160, near, centre + 160, stub_end + 100)
        else:
            box(MET1, centre - 160, near, centre + 160, stub_end + (160 if stub_end > cut_y else -160))
            via1(centre, stub_end)


def cascode_gate(x_inner, x_outer, y0, direction, trunk_x):
    """The shared VBC poly of one side of a row, with its contact head."""
    gate_y = y0 + CASCODE_GATE_Y
    head = x_outer + direction * 700
    box(POLY, x_inner - direction * 130, gate_y, head, gate_y + 150)
    box(POLY, head - 165, gate_y - 90, head + 165, gate_y + 240)
    box(LICON, head - 85, gate_y - 10, head + 85, gate_y + 160)
    box(MCON, head - 85, gate_y - 10, head + 85, gate_y + 160)
    box(NPC, head - 185, gate_y - 110, head + 185, gate_y + 260)
    box(LI, head - 125, gate_y - 90, head + 125, gate_y + 240)
    pad = head + direction * 400
    box(MET1, head - direction * 160, gate_y - 85, pad + direction * 160, gate_y + 235)
    via1(pad, gate_y + 75)
    box(MET2, pad - direction * 160, gate_y - 175, trunk_x + direction * 300, gate_y + 325)
    via2(trunk_x, gate_y + 75)


def side_x(direction, distance):
    return -distance if direction < 0 else ARRAY_WIDTH + distance


def via_stack(x0, x1, y0, y1):
    """Rail to met3 trunk: via1s on the inner half, via2s on the outer half."""
    middle = snap((x0 + x1) / 2)
    box(MET2, x0, y0, x1, y1)
    centre = (y0 + y1) // 2
    for x in cut_positions(min(x0, middle), max(x0, middle), VIA1_SIZE, 320, 100):
        via1(x + VIA1_SIZE // 2, centre)
    for x in cut_positions(min(middle, x1), max(middle, x1), VIA2_SIZE, 400, 100):
        via2(x + VIA2_SIZE // 2, centre)


def placement():
    """Slots of every cell's elements, row 0 at the top: plan[(row, column)] and cells[cell]."""
    plan = {}
    cells = {}
    for cell in range(31):
        row, half = divmod(cell, 2)
        cells[cell] = dict(row=row, side=-1 if half == 0 else 1, width=28000, track=0)
        for k in range(8):
            plan[(row, 8 * half + k)] = dict(cell=cell, **UNIT)
    binary = (
        (31, 15, [(8, dict(w=6000, l=12000))], 875, 0),
        (32, 15, [(10, dict(w=12000, l=12000))], 1750, 1),
        (33, 15, [(12, UNIT)], 3500, 2),
        (34, 15, [(13, UNIT), (14, UNIT)], 7000, 3),
        (35, 16, [(0, UNIT), (1, UNIT), (2, UNIT), (3, UNIT)], 14000, 0),
        ("ref", 16, [(8, UNIT), (9, UNIT), (10, dict(w=12000, l=10760))], 8950, 0),
    )
    for cell, row, slots, width, track in binary:
        cells[cell] = dict(row=row, side=-1 if slots[0][0] < 8 else 1, width=width, track=track)
        for column, size in slots:
            plan[(row, column)] = dict(cell=cell, **size)
            if size["l"] > UNIT["l"]:
                plan[(row, column + 1)] = "covered"
    return plan, cells


def origin(row, column):
    return (column + 1) * SLOT_X, (ROWS - row) * SLOT_Y


def element_centres():
    """Gate centre of every element in um from the array's centre, x to the right and y up.

    Returns (cell, index, x, y, w, l) with index counting a cell's elements from
    the left, as the schematic numbers them.
    """
    plan, _ = placement()
    centres = []
    counts = {}
    for (row, column), entry in sorted(plan.items(), key=lambda item: (item[0][0], item[0][1])):
        if not isinstance(entry, dict):
            continue
        x0, y0 = origin(row, column)
        x = x0 + 210 + DIFF_END + entry["l"] / 2 - ARRAY_WIDTH / 2
        y = y0 + DIFF_Y0 + entry["w"] / 2 - ARRAY_HEIGHT / 2
        index = counts.get(entry["cell"], 0)
        counts[entry["cell"]] = index + 1
        centres.append((entry["cell"], index, x / 1000, y / 1000, entry["w"] / 1000, entry["l"] / 1000))
    return centres


def draw():
    open_layout()
    plan, cells = placement()

    # draw elements and dummies in plain row-column order
    for row in range(-1, ROWS + 1):
        for column in range(-1, COLUMNS + 1):
            entry = plan.get((row, column))
            x0, y0 = origin(row, column)
            if entry == "covered":
                continue
            if entry is None:
                element(x0, y0, gate="VDDA", **UNIT)
                continue
            track = TRACKS[cells[entry["cell"]]["track"]]
            element(x0, y0, entry["w"], entry["l"], drain=track)

    # draw each row's tap, implants, rails and npc
    zone = (side_x(-1, ZONE_END), side_x(1, ZONE_END))
    for row in range(-1, ROWS + 1):
        _, y0 = origin(row, 0)
        box(TAP, zone[0], y0 + TAP_Y[0], zone[1], y0 + TAP_Y[1])
        box(NSDM, zone[0] - 125, y0 + TAP_Y[0] - 125, zone[1] + 125, y0 + TAP_Y[1] + 125)
        box(LI, zone[0], y0 + 235, zone[1], y0 + 565)
        cut_row(LICON, zone[0], zone[1], y0 + 315, pitch=720, margin=125)
        cut_row(MCON, zone[0], zone[1], y0 + 315, pitch=720, margin=125)
        box(PSDM, zone[0] + 500, y0 + DIFF_Y0 - 125, zone[1] - 500, y0 + DIFF_Y0 + UNIT["w"] + 125)
        box(NPC, 0, y0 + VBP_RAIL[0], ARRAY_WIDTH, y0 + VBP_RAIL[1])
        box(MET1, side_x(-1, VDDA_TRUNK[1]), y0 + RAIL[0], side_x(1, VDDA_TRUNK[1]), y0 + RAIL[1])
        for direction in (-1, 1):
            via_stack(side_x(direction, VDDA_TRUNK[0] + 200), side_x(direction, VDDA_TRUNK[1] - 200),
                      y0 + RAIL[0] + 100, y0 + RAIL[1] - 100)
        for column in range(-1, COLUMNS + 1):
            x0, _ = origin(row, column)
            via_stack(x0 + STRAP[0], x0 + STRAP[1], y0 + RAIL[0] + 100, y0 + RAIL[1] - 100)
        if 0 <= row < ROWS:
            box(MET1, side_x(-1, VBP_TRUNK[1]), y0 + VBP_RAIL[0], side_x(1, VBP_TRUNK[1]), y0 + VBP_RAIL[1])
            for direction in (-1, 1):
                via_stack(side_x(direction, VBP_TRUNK[0] + 200), side_x(direction, VBP_TRUNK[1] - 200),
                          y0 + VBP_RAIL[0] - 50, y0 + VBP_RAIL[1] + 50)
    box(NWELL, zone[0] - 500, -300, zone[1] + 500, ARRAY_HEIGHT)

    # route straps to cascodes and CS exits, one side of a row at a time
    rows = {}
    for cell, info in cells.items():
        rows.setdefault((info["row"], info["side"]), []).append(cell)
    for (row, direction), members in rows.items():
        _, y0 = origin(row, 0)
        distance = CASCODE_START
        for order, cell in enumerate(members):
            info = cells[cell]
            track = y0 + TRACKS[info["track"]]
            slots = [column for (r, column), entry in plan.items()
                     if r == row and isinstance(entry, dict) and entry["cell"] == cell]
            drains = [origin(row, column)[0] + 210 + DIFF_END + plan[(row, column)]["l"] + 60 + CUT // 2
                      for column in slots]
            inner = side_x(direction, distance)
            stub = snap(inner + direction * info["width"] / 2)
            far = max(drains) if direction < 0 else min(drains)
            box(MET2, far - direction * 200, track - 250, stub + direction * 160, track + 250)
            name = "nref" if cell == "ref" else f"n{cell}"
            label(MET2_LABEL, name, snap((far + stub) / 2), track)
            if cell == "ref":
                exit_y = y0 + VBP_RAIL[0]
            else:
                exit_y = y0 + EXITS[order]
                box(MET2, stub - direction * 160, exit_y - 250, side_x(direction, EDGE), exit_y + 250)
                label(MET2_LABEL, f"CS{cell}", side_x(direction, EDGE - 300), exit_y)
            cascode(inner, y0, info["width"], direction, TRACKS[info["track"]], exit_y)
            distance += info["width"] + CASCODE_GAP
        outer = side_x(direction, distance - CASCODE_GAP)
        cascode_gate(side_x(direction, CASCODE_START), outer, y0, direction,
                     side_x(direction, (VBC_TRUNK[0] + VBC_TRUNK[1]) // 2))

    # draw met3 trunks, VDDA straps, the VBC link and the port labels
    bottom, top_edge = -2500, ARRAY_HEIGHT
    for column in range(-1, COLUMNS + 1):
        x0, _ = origin(0, column)
        box(MET3, x0 + STRAP[0], 0, x0 + STRAP[1], ARRAY_HEIGHT)
    for direction in (-1, 1):
        for trunk in (VBP_TRUNK, VDDA_TRUNK, VBC_TRUNK):
            box(MET3, side_x(direction, trunk[0]), bottom, side_x(direction, trunk[1]), top_edge)
    link_y = bottom + 500
    box(MET2, side_x(-1, VBC_TRUNK[1]), link_y - 300, side_x(1, VBC_TRUNK[1]), link_y + 300)
    for direction in (-1, 1):
        left, right = sorted((side_x(direction, VBC_TRUNK[0]), side_x(direction, VBC_TRUNK[1])))
        for x in cut_positions(left, right, VIA2_SIZE, 400, 200):
            via2(x + VIA2_SIZE // 2, link_y)
    for name, trunk in (("VBP", VBP_TRUNK), ("VDDA", VDDA_TRUNK), ("VBC", VBC_TRUNK)):
        label(MET3_LABEL, name, side_x(-1, (trunk[0] + trunk[1]) // 2), ARRAY_HEIGHT // 2)


if __name__ == "__main__":
    draw()
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cs_array.gds")

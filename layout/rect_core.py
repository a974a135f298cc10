"""Rectifier core layout."""

import os

import klayout.db as db

OUTPUT = globals().get("output", "build/gds/rect_core.gds")

# Well net of each stage's two quasi-diodes: IN, P, OUT or VSS
WELLS = [
    ("P", "IN"),  # stage 1
    ("P", "IN"),  # stage 2
    ("P", "IN"),  # stage 3
    ("P", "IN"),  # stage 4
    ("P", "IN"),  # stage 5
]

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# size, space, enclosure by both metals
CUT_RULES = {
    "Cont": (0.16, 0.20, 0.07), "Via1": (0.19, 0.30, 0.05), "Via2": (0.19, 0.30, 0.05),
    "Via3": (0.19, 0.30, 0.05), "Via4": (0.19, 0.30, 0.05),
    "TopVia1": (0.42, 0.50, 0.42), "TopVia2": (0.90, 1.10, 0.50),
}

# Quasi-diode: three rows of 50 fingers of 10 um, L = 0.3 um
ROWS = 3
FINGERS = 50
ROW_PITCH = 12.0
SD_PITCH = 0.68
ACTIV_W = FINGERS * SD_PITCH + 0.3
STRAP_W = 0.8
STRAP_A = -1.6
STRAP_K = ACTIV_W + 1.6
RING_W = 0.5

# Stage: coupling column over the first diode, hold column over the second
STAGE_PITCH = 150.0
DIODE_X = (28.0, 82.0)
COUPLING_PLATES = 4
HOLD_PLATES = 3
PLATE_W, PLATE_L = 70.0, 71.0
PLATE_GAP = 3.0
COUPLING_X = 0.6
HOLD_X = 74.8

# Bus tracks below the diodes, top to bottom
TRACKS = [("N1", 20.5, 22.5), ("N2", 17.0, 19.0), ("N3", 13.5, 15.5),
          ("N4", 10.0, 12.0), ("OUT", 6.5, 8.5), ("VSS", 1.0, 5.0)]
DIODE_Y = 27.0

# RF feed on TopMetal2
FEED_W = 4.0
FEED_STEP = 8.0

layout = db.Layout()
layout.technology_name = "sg13g2"
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value * 200) / 200


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(db.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def cuts(cell, name, x0, y0, x1, y1):
    size, space, enclosure = CUT_RULES[name]
    x0, y0, x1, y1 = x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure
    columns = max(1, int((x1 - x0 + space) // (size + space)))
    rows = max(1, int((y1 - y0 + space) // (size + space)))
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = snap(left + i * (size + space))
            y = snap(bottom + j * (size + space))
            box(cell, name, x, y, x + size, y + size)


def stack(cell, x0, y0, x1, y1, bottom, top):
    low, high = METALS.index(bottom), METALS.index(top)
    for index in range(low, high + 1):
        box(cell, METALS[index], x0, y0, x1, y1)
    for index in range(low, high):
        cuts(cell, CUTS[index], x0, y0, x1, y1)


def frame(cell, name, outer, inner):
    region = db.Region(db.DBox(*outer).to_itype(layout.dbu)) - db.Region(db.DBox(*inner).to_itype(layout.dbu))
    cell.shapes(layer[name]).insert(region)


def ring(cell, x0, y0, x1, y1, implant=None):
    # Draw a tap ring of the given inner box
    outer = (x0 - RING_W, y0 - RING_W, x1 + RING_W, y1 + RING_W)
    grow = lambda rect, d: (rect[0] - d, rect[1] - d, rect[2] + d, rect[3] + d)
    frame(cell, "Activ", outer, (x0, y0, x1, y1))
    frame(cell, "Metal1", grow(outer, -0.05), grow((x0, y0, x1, y1), 0.05))
    if implant:
        frame(cell, implant, grow(outer, 0.15), grow((x0, y0, x1, y1), -0.15))

    # Contacts run along each side, corners only once
    for side in [(outer[0] + 0.2, outer[1], outer[2] - 0.2, y0), (outer[0] + 0.2, y1, outer[2] - 0.2, outer[3])]:
        cuts(cell, "Cont", *side)
    for side in [(outer[0], y0 + 0.2, x0, y1 - 0.2), (x1, y0 + 0.2, outer[2], y1 - 0.2)]:
        cuts(cell, "Cont", *side)
    return outer


def via_pair(cell, x, y):
    # Two Via1 side by side on a strap or ring crossing
    for dx in (-0.305, 0.115):
        box(cell, "Via1", x + dx, y - 0.095, x + dx + 0.19, y + 0.095)


def make_diode():
    diode = layout.create_cell("rect_diode")

    # Instantiate the kit's pmos once per row
    pmos = layout.create_cell("pmos", "SG13_dev",
                              {"model": "sg13_lv_pmos", "w": "500u", "l": "0.3u", "ng": str(FINGERS)})
    for row in range(ROWS):
        y = row * ROW_PITCH
        diode.insert(db.DCellInstArray(pmos.cell_index(), db.DTrans(0, y)))

        # Tie the gates together on a poly bar
        last_gate = 0.34 + (FINGERS - 1) * SD_PITCH
        box(diode, "GatPoly", 0.34, y + 10.10, last_gate + 0.3, y + 10.52)
        for gate in range(FINGERS):
            x = 0.34 + gate * SD_PITCH
            box(diode, "Cont", x + 0.07, y + 10.27, x + 0.23, y + 10.43)

        # Anode strips down to the A bar, cathode strips up to the K bar
        for strip in range(FINGERS + 1):
            x = strip * SD_PITCH
            if strip % 2:
                box(diode, "Metal1", x + 0.07, y - 0.20, x + 0.23, y + 0.05)
            else:
                box(diode, "Metal1", x + 0.07, y + 9.95, x + 0.23, y + 10.22)
        box(diode, "Metal1", STRAP_A - STRAP_W / 2, y - 0.46, (FINGERS - 1) * SD_PITCH + 0.23, y - 0.20)
        box(diode, "Metal1", 0.07, y + 10.22, STRAP_K + STRAP_W / 2, y + 10.48)

        # Land the bars on the straps
        box(diode, "Metal1", STRAP_A - STRAP_W / 2, y - 0.66, STRAP_A + STRAP_W / 2, y - 0.20)
        box(diode, "Metal1", STRAP_K - STRAP_W / 2, y + 10.22, STRAP_K + STRAP_W / 2, y + 10.68)
        via_pair(diode, STRAP_A, y - 0.43)
        via_pair(diode, STRAP_K, y + 10.45)

    # Surround with the n+ strap ring, the well and the p+ guard ring
    top = (ROWS - 1) * ROW_PITCH + 10.68
    inner = (STRAP_A - STRAP_W / 2 - 0.45, -0.66 - 0.45, STRAP_K + STRAP_W / 2 + 0.45, top + 0.45)
    ntap = ring(diode, *inner)
    well = (ntap[0] - 0.35, ntap[1] - 0.35, ntap[2] + 0.35, ntap[3] + 0.35)
    box(diode, "NWell", *well)
    ptap = ring(diode, well[0] - 0.7, well[1] - 0.7, well[2] + 0.7, well[3] + 0.7, "pSD")

    # Run the straps across both sides of the n+ ring
    for x in (STRAP_A, STRAP_K):
        box(diode, "Metal2", x - STRAP_W / 2, ntap[1] - 0.2, x + STRAP_W / 2, ntap[3] + 0.2)

    places = {
        "ntap_bottom": ntap[1] + RING_W / 2,
        "ptap_bottom": ptap[1] + RING_W / 2,
        "strap_bottom": ntap[1] - 0.2,
        "strap_top": ntap[3] + 0.2,
        "top": ptap[3] + 0.15,
    }
    return diode, places


def make_stage(diode, places):
    stage = layout.create_cell("rect_stage")
    for x in DIODE_X:
        stage.insert(db.DCellInstArray(diode.cell_index(), db.DTrans(x, DIODE_Y)))

    # Place the coupling column (P over RF) left and the hold column right
    band_bottom = DIODE_Y + places["top"] + 1.2
    band_top = band_bottom + 6.0
    plate_bottom = band_top + 3.0
    plate_pitch = PLATE_L + PLATE_GAP
    cmim = layout.create_cell("cmim", "SG13_dev",
                              {"model": "cap_cmim", "w": "70u", "l": "71u"})
    for x, plates in ((COUPLING_X, COUPLING_PLATES), (HOLD_X, HOLD_PLATES)):
        column_top = plate_bottom + (plates - 1) * plate_pitch + PLATE_L
        for plate in range(plates):
            stage.insert(db.DCellInstArray(cmim.cell_index(), db.DTrans(x, plate_bottom + plate * plate_pitch)))
        box(stage, "Metal5", x - 0.6, plate_bottom - 0.6, x + PLATE_W + 0.6, column_top + 0.6)
        box(stage, "TopMetal1", x + 0.35, plate_bottom + 0.22, x + PLATE_W - 0.35, column_top - 0.22)
    plate_top = plate_bottom + (COUPLING_PLATES - 1) * plate_pitch + PLATE_L

    # Bring P down from the coupling top plates to both diodes
    diode_a = [x + STRAP_A for x in DIODE_X]
    diode_k = [x + STRAP_K for x in DIODE_X]
    stack(stage, diode_k[0] - 5.6, band_bottom, diode_k[0] + 2.4, band_top, "Metal2", "TopMetal1")
    box(stage, "TopMetal1", diode_k[0] - 5.6, band_top, diode_k[0] + 2.4, plate_bottom + 1.0)
    box(stage, "Metal2", diode_k[0] - 5.6, band_bottom, diode_a[1] + STRAP_W / 2, band_top)

    # Bring OUT down from the hold top plates to the second cathode
    stack(stage, diode_k[1] - 5.6, band_bottom, diode_k[1] + 2.4, band_top, "Metal2", "TopMetal1")
    box(stage, "TopMetal1", diode_k[1] - 5.6, band_top, diode_k[1] + 2.4, plate_bottom + 1.0)

    # Bring VSS down from the hold bottom plates
    vss_x = HOLD_X + PLATE_W - 15.0
    stack(stage, vss_x - 6.0, band_bottom, vss_x + 6.0, band_top, "Metal2", "Metal5")
    box(stage, "Metal5", vss_x - 6.0, band_top, vss_x + 6.0, plate_bottom)

    # Extend the P and OUT straps up into the band
    for x in (diode_k[0], diode_a[1], diode_k[1]):
        box(stage, "Metal2", x - STRAP_W / 2, DIODE_Y + places["strap_top"] - 0.2, x + STRAP_W / 2, band_bottom + 0.5)

    # Land the RF feed on the coupling bottom plates
    feed_x = COUPLING_X + PLATE_W / 2
    landing = plate_top + 6.0
    box(stage, "Metal5", feed_x - 3.0, plate_top, feed_x + 3.0, landing + 3.0)
    stack(stage, feed_x - 3.0, landing - 3.0, feed_x + 3.0, landing + 3.0, "Metal5", "TopMetal2")

    geometry = {"feed_x": feed_x, "landing": landing, "band_bottom": band_bottom,
                "vss_x": vss_x, "plate_top": plate_top}
    return stage, geometry


def stage_nets(number):
    node = lambda index: "VSS" if index < 1 else ("OUT" if index == 5 else f"N{index}")
    return {"IN": node(number - 1), "P": f"P{number}", "OUT": node(number), "VSS": "VSS"}


def draw_feed(top, geometry):
    # Route five TopMetal2 branches of equal length from the RF pad
    xs = [index * STAGE_PITCH + geometry["feed_x"] for index in range(5)]
    landing = geometry["landing"]
    centre = xs[2]
    hub = landing + 56.0
    pad = 10.0
    lane = hub - pad - 6.0
    step = FEED_STEP

    def length(points):
        return sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(points, points[1:]))

    outer = [(centre - pad, hub), (xs[0], hub), (xs[0], landing)]
    target = length(outer)

    def meander(start, x, y, turns, side):
        # Fold the branch sideways so that it reaches the target length
        points = list(start) + [(x, y)]
        amplitude = (target - length(start + [(x, y), (x, landing)])) / (2 * turns)
        for turn in range(2 * turns):
            far = x + side * amplitude if turn % 2 == 0 else x
            y_now = y - turn * step
            points.append((far, y_now))
            if turn < 2 * turns - 1:
                points.append((far, y_now - step))
        points.append((x, landing))
        return points

    inner = meander([(centre - 8.0, hub - pad), (centre - 8.0, lane), (xs[1], lane)], xs[1], lane - step, 1, -1)
    middle = meander([(centre, hub - pad)], centre, lane - step, 2, -1)
    mirror = lambda points: [(2 * centre - x, y) for x, y in points]
    branches = [outer, inner, middle, mirror(inner), mirror(outer)]

    lengths = [length(points) for points in branches]
    print("RF feed branch lengths (um):", ", ".join(f"{value:.3f}" for value in lengths))
    assert max(lengths) - min(lengths) < 0.01, "RF feed branches are not matched"

    for points in branches:
        path = db.DPath([db.DPoint(snap(x), snap(y)) for x, y in points], FEED_W, FEED_W / 2, FEED_W / 2)
        top.shapes(layer["TopMetal2"]).insert(path.polygon())
    box(top, "TopMetal2", centre - pad, hub - pad, centre + pad, hub + pad)
    return (centre, hub)


def label(top, name, metal, x, y, half=1.0):
    number = LAYERS[metal][0]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(db.DBox(snap(x - half), snap(y - half), snap(x + half), snap(y + half)))
    top.shapes(pin).insert(db.DText(name, db.DTrans(snap(x), snap(y))))


def main():
    diode, places = make_diode()
    stage, geometry = make_stage(diode, places)
    top = layout.create_cell("rect_core")
    track_y = {name: (y0, y1) for name, y0, y1 in TRACKS}
    spans = {}

    def drop(net, x, y_from, width=STRAP_W):
        # Run a Metal2 drop down to its bus track
        y0, y1 = track_y[net]
        box(top, "Metal2", x - width / 2, y0, x + width / 2, y_from)
        cuts(top, "Via2", x - width / 2, y0, x + width / 2, y1)
        spans.setdefault(net, []).append(x)

    for index in range(5):
        number = index + 1
        origin = index * STAGE_PITCH
        top.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(origin, 0)))
        nets = stage_nets(number)
        strap_bottom = DIODE_Y + places["strap_bottom"]
        ring_y = DIODE_Y + places["ntap_bottom"]
        guard_y = DIODE_Y + places["ptap_bottom"]
        first, second = (origin + x for x in DIODE_X)

        # Connect IN, OUT and the guard rings to the bus
        drop(nets["IN"], first + STRAP_A, strap_bottom)
        drop(nets["OUT"], second + STRAP_K, strap_bottom)
        for x in (first, second):
            via_pair(top, x + 8.0, guard_y)
            drop("VSS", x + 8.0, guard_y + 0.3)
        drop("VSS", origin + geometry["vss_x"], geometry["band_bottom"] + 0.5)

        # Strap each n+ ring to its well net
        for x, anode, cathode, well in ((first, nets["IN"], nets["P"], WELLS[index][0]),
                                        (second, nets["P"], nets["OUT"], WELLS[index][1])):
            net = nets[well]
            if net == anode:
                via_pair(top, x + STRAP_A, ring_y)
            elif net == cathode:
                via_pair(top, x + STRAP_K, ring_y)
            else:
                via_pair(top, x + 17.0, ring_y)
                drop(net, x + 17.0, ring_y + 0.3)

    # Draw the bus tracks on Metal3
    right = 4 * STAGE_PITCH + HOLD_X + PLATE_W + 0.6
    spans["VSS"] = [0.0, right]
    spans["OUT"].append(right)
    for net, xs in spans.items():
        y0, y1 = track_y[net]
        box(top, "Metal3", min(xs) - 1.0, y0, max(xs) + 1.0, y1)

    rf = draw_feed(top, geometry)

    # Label the ports
    label(top, "RF", "TopMetal2", *rf, half=5.0)
    label(top, "OUT", "Metal3", right - 2.0, sum(track_y["OUT"]) / 2)
    label(top, "VSS", "Metal3", right - 2.0, sum(track_y["VSS"]) / 2)

    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    layout.write(OUTPUT)
    box_um = top.dbbox()
    print(f"Wrote {OUTPUT}: {box_um.width():.1f} x {box_um.height():.1f} um")


main()

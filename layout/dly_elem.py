# Draws dly_elem and rep_line (ten abutted tiles) from the kit's PCells; run under klayout -zz.
import os
import re

import klayout.db as db

root = os.getcwd()
out_dir = globals().get("out") or os.path.join(root, "build", "layout")
schematic = os.path.join(root, "circuits", "dly_elem.spice")

# device sizes, read from the schematic so the drawing follows it
sizes = {}
with open(schematic) as text:
    for line in text:
        fields = line.split("$")[0].split()
        model = next((field for field in fields if field.startswith(("sg13_lv_", "cap_cmim"))), None)
        if fields and fields[0].startswith("x") and model:
            sizes[fields[0]] = (model, dict(field.split("=") for field in fields if "=" in field))
for name in ["xps", "xp1", "xn1", "xns", "xp2", "xn2", "xsb0", "xsb1", "xcb0", "xcb1"] + [f"x{kind}{bit}" for bit in range(6) for kind in "cs"]:
    if name not in sizes:
        raise SystemExit(f"dly_elem.py: {name} is missing from {schematic}")


def um(value):
    return float(value.rstrip("u"))


layout = db.Layout()
layout.dbu = 0.001
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
          "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
          "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
R0, R90, R270 = 0, 1, 3
METAL_NUMBERS = {"m1": 8, "m2": 10, "m3": 30, "m4": 50, "m5": 67, "tm1": 126}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(METAL_NUMBERS[metal], 25)).insert(db.DText(text, snap(x), snap(y)))


def pad(cell, name, x, y, width, height=None):
    height = height or width
    x, y = snap(x), snap(y)
    rect(cell, name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# via stack
STACK = ["m1", "m2", "m3", "m4", "m5", "tm1"]
CUTS = {"m1": "v1", "m2": "v2", "m3": "v3", "m4": "v4", "m5": "tv1"}


def vias(cell, x, y, low, high):
    levels = STACK[STACK.index(low):STACK.index(high) + 1]
    for metal in levels:
        if metal == "m1":
            pad(cell, "m1", x, y, 0.29)
        elif metal == "tm1":
            pad(cell, "tm1", x, y, 1.26)
        elif metal == "m5" and high == "tm1":
            pad(cell, "m5", x, y, 0.62)
        else:
            pad(cell, metal, x, y, 0.4)
    for metal in levels[:-1]:
        pad(cell, CUTS[metal], x, y, 0.42 if metal == "m5" else 0.19)


def strap_stack(cell, x, y, high="m5"):
    """Two by two cuts at each level from Metal1 up to high."""
    x, y = snap(x), snap(y)
    for metal in STACK[:STACK.index(high)]:
        pad(cell, metal, x, y, 0.7)
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                pad(cell, CUTS[metal], x + dx, y + dy, 0.19)


class Device:
    """A PCell placed with its body's left edge at x, and its bottom edge (or, with drain_at, its drain column's centre) at y."""

    def __init__(self, cell, name, rotation, x, y, drain_at=False):
        model, values = sizes[name]
        if model == "cap_cmim":
            kind, params = "cmim", {"w": values["w"], "l": values["l"]}
        else:
            kind = "nmos" if "nmos" in model else "pmos"
            params = {"w": values["w"], "l": values["l"], "ng": values.get("ng", "1")}
        master = layout.create_cell(kind, "SG13_dev", params)
        if master is None:
            raise SystemExit("dly_elem.py: the SG13_dev library is not loaded (set KLAYOUT_PATH to the kit's klayout folder)")
        body = master.dbbox_per_layer(layout.layer(36, 0) if kind == "cmim" else layer["activ"])

        def boxes(index, trans):
            region = db.Region(master.begin_shapes_rec(index)).merged()
            found = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: (box.left, box.bottom))
            return [trans * box for box in found]

        turn = db.DTrans(rotation, False, 0, 0)
        anchor = boxes(layer["m1"], turn)[1].center().y if drain_at else (turn * body).bottom
        self.trans = db.DTrans(rotation, False, snap(x - (turn * body).left), snap(y - anchor))
        cell.insert(db.DCellInstArray(master.cell_index(), self.trans))
        self.body = self.trans * body
        self.cols = boxes(layer["m1"], self.trans)
        self.gates = boxes(layer["poly"], self.trans)


def tie(cell, kind, x, y, width, height):
    master = layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{height}u"})
    cell.insert(db.DCellInstArray(master.cell_index(), db.DTrans(snap(x), snap(y))))


# floor plan
x0 = 0.8  # left edge of the first inverter's Activ
vss_rail = (0.0, 1.0)
vbn_rail = (1.2, 1.8)
fine_top = 9.3  # top edge of the fine MIMs
band_bottom = fine_top + 4.0
strap = (fine_top + 1.3, fine_top + 2.1)  # vss strap between the switch rows
bus = (fine_top + 1.18, fine_top + 2.82)  # mid on TopMetal1
ring = 0.6
fine_order = [5, 4, 3, 2, 1, 0]
x_bank = 6.6


def tm1_margin(side):
    return max(0.045, (1.64 - side) / 2)


def draw_element():
    cell = layout.create_cell("dly_elem")
    pins = []

    # first inverter, one column: xns, xn1, xp1, xps from the bottom
    xns = Device(cell, "xns", R0, x0, 1.9)
    xn1 = Device(cell, "xn1", R0, x0, xns.body.top + 0.6)
    xp1 = Device(cell, "xp1", R0, x0, xn1.body.top + 1.0)
    xps = Device(cell, "xps", R0, x0, xp1.body.top + 0.6)
    in_y = xn1.body.top + 0.33
    vbp_rail = (xps.body.top + 0.1, xps.body.top + 0.6)
    vdd_rail = (xps.body.top + 0.8, xps.body.top + 1.8)
    height = snap(vdd_rail[1] + 0.3)

    # xns: sources down to vss, gate strap below to vbn
    for col in xns.cols[0::2]:
        rect(cell, "m1", col.left, vss_rail[1], col.right, col.bottom)
    strap_y = xns.body.bottom - 0.18
    rect(cell, "poly", xns.gates[0].left, strap_y - 0.3, xns.gates[-1].right, strap_y)
    gate_x = xns.cols[1].center().x
    pad(cell, "cont", gate_x, strap_y - 0.15, 0.16)
    rect(cell, "m1", gate_x - 0.15, strap_y - 0.3, gate_x + 0.15, strap_y)
    vias(cell, gate_x, strap_y - 0.15, "m1", "m3")

    # tail: xns drain to xn1 sources
    drain = xns.cols[1].center().x
    for col in xn1.cols[0::2]:
        pad(cell, "m1", col.center().x, xn1.body.bottom + 0.2, 0.29)
        pad(cell, "v1", col.center().x, xn1.body.bottom + 0.2, 0.19)
    pad(cell, "m1", drain, xns.body.top - 0.2, 0.29)
    pad(cell, "v1", drain, xns.body.top - 0.2, 0.19)
    rect(cell, "m2", xn1.cols[0].left - 0.07, xn1.body.bottom + 0.05, drain + 0.2, xn1.body.bottom + 0.35)
    rect(cell, "m2", drain - 0.2, xns.body.top - 0.35, drain + 0.2, xn1.body.bottom + 0.35)

    # in: one poly strap joins the gates of xn1 and xp1
    rect(cell, "poly", x0 - 0.05, in_y - 0.15, xn1.gates[-1].right, in_y + 0.15)
    for lower, upper in zip(xn1.gates, xp1.gates):
        rect(cell, "poly", min(lower.left, upper.left), in_y, max(lower.right, upper.right), upper.bottom)
    in_x = xn1.cols[0].center().x
    pad(cell, "cont", in_x, in_y, 0.16)
    rect(cell, "m1", x0 - 0.02, in_y - 0.15, x0 + 0.32, in_y + 0.15)
    pad(cell, "v1", in_x, in_y, 0.19)
    rect(cell, "m2", 0, in_y - 0.15, x0 + 0.32, in_y + 0.15)

    # mid: the drains of xn1 and xp1, then up to TopMetal1
    rect(cell, "m1", xn1.cols[1].left, xn1.body.top, xn1.cols[1].right, xp1.body.bottom)
    mid_x = xn1.cols[1].center().x
    vias(cell, mid_x, bus[1] + 0.5, "m1", "tm1")
    # mid's TopMetal1 keeps 1.64 um from the next tile's, so it stops at the via stacks
    bus_left = mid_x - 0.63
    rect(cell, "tm1", bus_left, bus[0], bus_left + 1.7, bus[1] + 1.2)

    # ptail: xp1 sources to xps drains
    for col in xp1.cols[0::2]:
        pad(cell, "m1", col.center().x, xp1.body.top - 0.2, 0.29)
        pad(cell, "v1", col.center().x, xp1.body.top - 0.2, 0.19)
    for col in xps.cols[1::2]:
        pad(cell, "m1", col.center().x, xps.body.bottom + 0.2, 0.29)
        pad(cell, "v1", col.center().x, xps.body.bottom + 0.2, 0.19)
    rect(cell, "m2", x0, xp1.body.top - 0.35, xps.cols[-2].center().x + 0.15, xps.body.bottom + 0.35)

    # xps: sources up to vdd, gate strap above to vbp
    for col in xps.cols[0::2]:
        rect(cell, "m1", col.left, col.top, col.right, vdd_rail[0])
    strap_y = xps.body.top + 0.18
    rect(cell, "poly", xps.gates[0].left, strap_y, xps.gates[-1].right, strap_y + 0.3)
    for col in xps.cols[1::2]:
        gate_x = col.center().x
        pad(cell, "cont", gate_x, strap_y + 0.15, 0.16)
        rect(cell, "m1", gate_x - 0.15, strap_y, gate_x + 0.15, strap_y + 0.3)
        vias(cell, gate_x, strap_y + 0.15, "m1", "m3")

    # first nwell and its tie under the vdd rail
    rect(cell, "nwell", x0 - 0.31, xp1.body.bottom - 0.31, xps.body.right + 0.31, vdd_rail[1] + 0.24)
    tie(cell, "ntap1", x0 + 2.0, vdd_rail[0], 1, 1)

    # capacitor bank: fine caps below the bus with tops aligned, band caps above with bottoms aligned
    fine, band = {}, {}
    left = x_bank
    for position, bit in enumerate(fine_order):
        side = um(sizes[f"xc{bit}"][1]["w"])
        fine[bit] = Device(cell, f"xc{bit}", R0, left + ring, fine_top - um(sizes[f"xc{bit}"][1]["l"]))
        margin = tm1_margin(side)
        rect(cell, "tm1", fine[bit].body.left - margin, fine[bit].body.bottom - margin, fine[bit].body.right + margin, bus[0])
        gap = 2.0
        if position + 1 < len(fine_order):
            gap = max(gap, 1.7 + margin + tm1_margin(um(sizes[f"xc{fine_order[position + 1]}"][1]["w"])))
        left = fine[bit].body.right + gap - ring
    fine_right = fine[fine_order[-1]].body.right + ring

    # vss shield on Metal5 between neighbouring bottom plates
    # Without it each plate's edge couples to its neighbour's by 0.2 to 0.5 fF, which loads an off bit only
    # while its neighbour is on and so adds a term in the two bits together that no size trim can cancel.
    for left_bit, right_bit in zip(fine_order, fine_order[1:]):
        shield_x = (fine[left_bit].body.right + fine[right_bit].body.left) / 2
        rect(cell, "m5", shield_x - 0.1, 0.3, shield_x + 0.1, fine_top + ring)
        vias(cell, shield_x, 0.5, "m1", "m5")
    left = x_bank
    for bit in (1, 0):
        band[bit] = Device(cell, f"xcb{bit}", R0, left + ring, band_bottom)
        margin = tm1_margin(band[bit].body.width())
        rect(cell, "tm1", band[bit].body.left - margin, bus[1], band[bit].body.right + margin, band[bit].body.top + margin)
        left = band[bit].body.right + 1.75 - ring

    # fine switches over the top strip of their ring, drain row down, gate pad on the left
    for bit, cap in fine.items():
        ring_left = cap.body.left - ring
        switch = Device(cell, f"xs{bit}", R270, ring_left + 0.9, fine_top + 0.3, drain_at=True)
        source, drain = switch.cols[0], switch.cols[1]
        rect(cell, "m1", source.left, source.top, source.right, strap[0])
        via_x = switch.body.left + 0.7
        rect(cell, "m1", drain.left, drain.bottom, max(drain.right, via_x + 0.145), drain.top)
        vias(cell, via_x, drain.center().y, "m1", "m5")
        gate = switch.gates[0]
        gate_y, gate_x = gate.center().y, switch.body.left - 0.35
        rect(cell, "poly", switch.body.left - 0.5, gate_y - 0.15, gate.left, gate_y + 0.15)
        pad(cell, "cont", gate_x, gate_y, 0.16)
        rect(cell, "m1", gate_x - 0.15, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
        pad(cell, "v1", gate_x, gate_y, 0.19)
        rect(cell, "m2", gate_x - 0.15, 0, gate_x + 0.15, gate_y + 0.15)
        pins.append(("m2", f"c{bit}", gate_x, 0.15))
        tie(cell, "ptap1", ring_left - 0.19, strap[0] + 0.01, 0.78, 0.78)

    # band switches under the bottom strip of their ring, sources joined on the right
    for bit, cap in band.items():
        ring_left = cap.body.left - ring
        switch = Device(cell, f"xsb{bit}", R90, ring_left + 0.9, band_bottom - 0.3, drain_at=True)
        lower, drain, upper = switch.cols
        rect(cell, "m1", lower.left, strap[1], lower.right, lower.bottom)
        rect(cell, "m1", lower.right, lower.bottom, switch.body.right + 0.5, lower.top)
        rect(cell, "m1", upper.right, upper.bottom, switch.body.right + 0.5, upper.top)
        rect(cell, "m1", switch.body.right + 0.2, lower.bottom, switch.body.right + 0.5, upper.top)
        via_x = switch.body.left + max(0.4, switch.body.width() / 2)
        vias(cell, via_x, drain.center().y, "m1", "m5")
        gate_y, gate_x = drain.center().y, switch.body.left - 0.35
        rect(cell, "poly", switch.body.left - 0.5, switch.gates[0].bottom, switch.gates[0].left, switch.gates[-1].top)
        pad(cell, "cont", gate_x, gate_y, 0.16)
        rect(cell, "m1", gate_x - 0.15, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
        pad(cell, "v1", gate_x, gate_y, 0.19)
        rect(cell, "m2", gate_x - 0.15, gate_y - 0.15, gate_x + 0.15, height)
        pins.append(("m2", f"b{bit}", gate_x, height - 0.15))

    # second inverter at the right end: xn2 on the vss strap, xp2 above it
    x2 = snap(fine_right + 0.8)
    xn2 = Device(cell, "xn2", R0, x2, strap[1] + 0.2)
    xp2 = Device(cell, "xp2", R0, x2, xn2.body.top + 0.75)
    width = snap(xp2.body.right + 0.51)
    for col in xn2.cols[0::2]:
        rect(cell, "m1", col.left, strap[1], col.right, col.bottom)
    for col in xp2.cols[0::2]:
        rect(cell, "m1", col.left, col.top, col.right, vdd_rail[0])
    gate_y = xn2.body.top + 0.33
    rect(cell, "poly", x2 - 0.05, gate_y - 0.15, max(g.right for g in xn2.gates + xp2.gates), gate_y + 0.15)
    for lower, upper in zip(xn2.gates, xp2.gates):
        rect(cell, "poly", min(lower.left, upper.left), gate_y, max(lower.right, upper.right), upper.bottom)
    gate_x = xn2.cols[0].center().x
    pad(cell, "cont", gate_x, gate_y, 0.16)
    rect(cell, "m1", x2 - 0.02, gate_y - 0.15, x2 + 0.32, gate_y + 0.15)
    vias(cell, gate_x, gate_y, "m1", "tm1")
    bus_right = gate_x + 0.63
    rect(cell, "tm1", bus_right - 1.64, bus[0], bus_right, gate_y + 0.7)
    rect(cell, "m1", min(xn2.cols[1].left, xp2.cols[1].left), xn2.body.top, max(xn2.cols[1].right, xp2.cols[1].right), xp2.body.bottom)
    out_x = xp2.cols[1].center().x
    pad(cell, "m1", out_x, in_y, 0.29)
    pad(cell, "v1", out_x, in_y, 0.19)
    rect(cell, "m2", out_x - 0.145, in_y - 0.15, width, in_y + 0.15)
    rect(cell, "nwell", x2 - 0.31, xp2.body.bottom - 0.31, xp2.body.right + 0.31, vdd_rail[1] + 0.24)
    tie(cell, "ntap1", x2 + 0.19, vdd_rail[0], 1, 1)

    # rails, the vss strap and its ties
    rect(cell, "m1", 0, vss_rail[0], width, vss_rail[1])
    rect(cell, "m3", 0, vbn_rail[0], width, vbn_rail[1])
    rect(cell, "m3", 0, vbp_rail[0], width, vbp_rail[1])
    rect(cell, "m1", 0, vdd_rail[0], width, vdd_rail[1])
    rect(cell, "m1", x_bank - 0.6, vss_rail[1], x_bank - 0.2, strap[1])
    rect(cell, "m1", width - 0.7, vss_rail[1], width - 0.3, strap[1])
    rect(cell, "m1", x_bank - 0.6, strap[0], width - 0.3, strap[1])
    for x in range(1, int(width) - 2, 6):
        tie(cell, "ptap1", x, vss_rail[0] + 0.11, 2, 0.78)
    rect(cell, "tm1", bus_left, bus[0], bus_right, bus[1])

    # vdd and vss straps on Metal4 and Metal5, the tile's whole length
    # The straps keep clear of the bottom plates, because a plate's load to vss sets its bit's weight and bits
    # 0 to 4 are sized for the load they have now. Below the largest plate only Metal4 runs, at the rail's width.
    largest = fine[fine_order[0]].body
    clear = (largest.left - ring - 1.0, largest.right + ring + 1.0)
    rect(cell, "m4", clear[0], vss_rail[0], clear[1], vss_rail[1])
    for metal in ("m4", "m5"):
        rect(cell, metal, 0, vss_rail[0], clear[0], vbn_rail[1])
        rect(cell, metal, clear[1], vss_rail[0], width, vbn_rail[1])
    plate_top = max(cap.body.top for cap in band.values()) + ring
    rect(cell, "m4", 0, plate_top + 0.6, width, height)
    rect(cell, "m5", 0, plate_top + 1.0, width, height)

    # Metal3 beside the bias rails
    rect(cell, "m3", 0, vss_rail[0], width, vbn_rail[0] - 0.25)
    rect(cell, "m3", 0, vbp_rail[1] + 0.25, width, height)

    # via stacks from the Metal1 rails to the straps, clear of the code lines and the shields' stacks
    code_lines = [x for metal, name, x, y in pins if re.fullmatch(r"[cb]\d", name)]
    shield_stacks = [(fine[a].body.right + fine[b].body.left) / 2 for a, b in zip(fine_order, fine_order[1:])]
    for y, taken in ((sum(vss_rail) / 2, code_lines + shield_stacks), (sum(vdd_rail) / 2, code_lines)):
        x = 1.0
        while x < width - 1.0:
            if all(abs(x - other) > 1.0 for other in taken):
                strap_stack(cell, x, y, "m4" if clear[0] - 0.4 < x < clear[1] + 0.4 and y < height / 2 else "m5")
                x += 2.5
            else:
                x += 0.1

    # pins
    pins += [("m2", "in", 0.15, in_y), ("m2", "out", width - 0.15, in_y),
             ("m1", "vss", 0.5, sum(vss_rail) / 2), ("m1", "vdd", 0.3, sum(vdd_rail) / 2),
             ("m3", "vbn", 0.5, sum(vbn_rail) / 2), ("m3", "vbp", 0.5, sum(vbp_rail) / 2)]
    for metal, name, x, y in pins:
        label(cell, metal, name, x, y)
    return cell, width, height, pins


def draw_line(element, width, pins, tiles=10):
    """Tiles 1 to 8 are the line. Tile 0 drives tile 1 and tile 9 loads tile 8, each with code pins of its own."""
    cell = layout.create_cell("rep_line")
    for tile in range(tiles):
        cell.insert(db.DCellInstArray(element.cell_index(), db.DTrans(tile * width, 0)))
        for metal, name, x, y in pins:
            bit = re.fullmatch(r"([cb])(\d)", name)
            if bit and tile == 0:
                name = f"first_{name}"
            elif bit and tile == tiles - 1:
                name = f"last_{name}"
            elif bit:
                name = f"{bit[1]}{(tile - 1) * (6 if bit[1] == 'c' else 2) + int(bit[2])}"
            elif name == "out":
                name = f"t{tile}"
            elif tile:
                continue
            label(cell, metal, name, tile * width + x, y)

    # both ends of the straps are feeds
    for metal, name, y in (("m5", "vss", 0.5), ("m5", "vdd", height - 0.5)):
        for x in (0.5, tiles * width - 0.5):
            label(cell, metal, name, x, y)
    return cell


element, width, height, pins = draw_element()
line = draw_line(element, width, pins)
os.makedirs(out_dir, exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
for cell in (element, line):
    options.select_cell(cell.cell_index())
    layout.write(os.path.join(out_dir, f"{cell.name}.gds"), options)
    print(f"{cell.name}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")

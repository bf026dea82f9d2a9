# saat_sc1: Cint1 units in common centroid above the reset switches
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as d

STUB = 2.0
RAILS = {"vss": (0.5, 1.5), "vdd": (2.5, 3.5), "vcm": (4.75, 5.25), "sum1p": (6.75, 7.25), "sum1n": (8.75, 9.25)}
OUTPUTS = {"x1p": (10.75, 11.25), "x1n": (12.75, 13.25)}
LINE = 1.0
PLATE_SPACE = 1.2
WIRE = 0.26

top = d.gdstk.Cell("saat_sc1")


def level(net):
    span = RAILS.get(net) or OUTPUTS[net]
    return (span[0] + span[1]) / 2


def drop(layer, net, x, y_from):
    """Vertical line from y_from down to the met2 line of net, joined to it by a via stack."""
    d.rect(top, layer, x - LINE / 2, level(net) - LINE / 2, x + LINE / 2, y_from)
    d.via_stack(top, x, level(net), "met2", layer, columns=2)


def lead(box, net, jog_y, jog_x):
    """met1 from a device terminal down to the met2 line of net, with one jog on the way."""
    x, y = d.center(box)
    x_end = x + jog_x
    d.wire(top, "met1", [(x, y), (x, jog_y), (x_end, jog_y), (x_end, level(net))], WIRE)
    d.via_stack(top, x_end, level(net), "met1", "met2")


# capacitor array: A units (sum1p, x1p) on one diagonal, B units (sum1n, x1n) on the other
unit = d.mim(15.5, 15.5, name="saat_sc1_cint")
lane_met4 = 1.5 + LINE / 2
lane_met3 = lane_met4 + LINE + 0.5
column_x = [lane_met3 + LINE / 2 + PLATE_SPACE]
column_x.append(d.snap(column_x[0] + unit.width + 2.0))
mirror = column_x[0] + column_x[1] + unit.width
row_y = [24.0]
row_y.append(d.snap(row_y[0] + unit.height + 2.0))

units = {}
for column in range(2):
    for row in range(2):
        side = "p" if column == row else "n"
        units[column, row] = (side, d.place(top, unit, column_x[column], row_y[row]))


def reflect(column, x):
    return x if column == 0 else mirror - x


# lower row straight down to the lines below
for column in range(2):
    side, terminals = units[column, 0]
    drop("met3", f"x1{side}", reflect(column, column_x[0] + 3.3), terminals["bottom"][0][1] + 0.5)
    drop("met4", f"sum1{side}", reflect(column, column_x[0] + 7.3), terminals["top"][0][1] + 0.5)

# upper row through lanes outside the array, mirror images of each other
for column in range(2):
    side, terminals = units[column, 1]
    plate = terminals["bottom"][0]
    y_bottom, y_top = plate[1] + 6.0, plate[1] + 9.0
    d.wire(top, "met3", [(reflect(column, column_x[0] + 0.5), y_bottom), (reflect(column, lane_met3), y_bottom)], LINE)
    drop("met3", f"x1{side}", reflect(column, lane_met3), y_bottom)
    d.wire(top, "met4", [(reflect(column, column_x[0] + 1.0), y_top), (reflect(column, lane_met4), y_top)], LINE)
    drop("met4", f"sum1{side}", reflect(column, lane_met4), y_top)

width = d.snap(mirror)
height = d.snap(row_y[1] + unit.height + 1.0)
axis = mirror / 2


def place_mirrored(device, x_right, y):
    """Place device mirrored left to right, its bbox's right edge at x_right; returns its terminals."""
    x0, y0 = device.bbox[0], device.bbox[1]
    origin = (d.snap(x_right + x0), d.snap(y - y0))
    top.add(d.gdstk.Reference(device.cell, origin, rotation=math.pi, x_reflection=True))
    return {name: [(d.snap(origin[0] - box[2]), d.snap(origin[1] + box[1]), d.snap(origin[0] - box[0]), d.snap(origin[1] + box[3]))
                   for box in boxes] for name, boxes in device.terminals.items()}


# reset switches, mirrored about the array's axis so that rst1 couples alike into both sides
ground = d.mosfet("nfet_g5v0d10v5", 0.42, 8, gate="top", tap="left", name="saat_sc1_ground_switch")
short = d.mosfet("nfet_01v8_lvt", 0.42, 0.15, gate="top", tap="both", name="saat_sc1_short_switch")
switch_y = 17.0
short_x = d.snap(axis - (d.center(short.terminals["g"][0])[0] - short.bbox[0]))
gap = axis - short_x + 2.0
switches = {
    "p": d.place(top, ground, axis - gap - ground.width, switch_y),
    "n": place_mirrored(ground, axis + gap + ground.width, switch_y),
    "short": d.place(top, short, short_x, switch_y),
}
for side, outward in (("p", -1), ("n", 1)):
    terminals = switches[side]
    lead(terminals["b"][0], "vss", switch_y - 1.0, 0.6 * outward)
    lead(terminals["s"][0], "vss", switch_y - 1.6, 0.0)
    lead(terminals["d"][0], f"sum1{side}", switch_y - 1.6, 0.0)
terminals = switches["short"]
for box, outward in zip(terminals["b"], (-1, 1)):
    lead(box, "vss", switch_y - 1.0, 0.6 * outward)
lead(terminals["s"][0], "x1p", switch_y - 1.6, -0.5)
lead(terminals["d"][0], "x1n", switch_y - 1.6, 0.5)

# rst1 down the axis from the top edge to every gate
gate_y = d.center(switches["short"]["g"][0])[1]
for side in ("p", "n", "short"):
    d.via_stack(top, d.center(switches[side]["g"][0])[0], gate_y, "met1", "met2")
d.wire(top, "met2", [(d.center(switches["p"]["g"][0])[0], gate_y), (d.center(switches["n"]["g"][0])[0], gate_y)], 0.5)
d.wire(top, "met2", [(axis, gate_y), (axis, height - 0.25)], 0.5)
d.label(top, "met2", "rst1", axis, height - 0.25)

# seam lines: rails through, outputs from the right edge
for net, (y0, y1) in RAILS.items():
    d.rect(top, "met2", 0, y0, width, y1)
    d.label(top, "met2", net, STUB / 2, (y0 + y1) / 2)
for net, (y0, y1) in OUTPUTS.items():
    d.rect(top, "met2", lane_met3 - LINE / 2, y0, width, y1)
    d.label(top, "met2", net, width - STUB / 2, (y0 + y1) / 2)

d.boundary(top, 0, 0, width, height)
d.write(sys.argv[1], top)

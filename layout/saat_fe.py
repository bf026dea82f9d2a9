# saat_fe layout: four PNP sampling units between VB reservoir units, two routing channels
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as dv
from devices import rect, snap, via_stack

TRACK_PITCH = 0.5
TRACK_WIDTH = 0.2
LOWER_Y = 1.0
FIRST_TRACK = 2.9
CHANNEL_GAP = 0.6
GAP = 0.2
PITCH = 38.5

# strip at the left of every column: top-plate island, bottom-plate tab, then vertical slots
ISLAND_X = 0.6
PLATE_X = 1.2
CAP_X = 2.3
SLOT_X = 1.8
SLOT_PITCH = 0.5
UNIT_SLOTS = ["pre", "emp", "bhi", "blo", "bcm", "tp", "tn", "vb_on", "zstate", "empty_mid", "well"]
GLOBAL_SLOTS = 14
UNIT_GLOBAL = ("vss", "vdd", "vcm", "ib_vb", "short_on", "short_on_n", "short_center", "bus_p", "bus_n")

UNIT_CAP = 15.5
RESERVOIR_CAP = 15.74
CAP_Y = 3.4

# pin points of the kit cells (li1, cell coordinates), spaced so that their vias and drops clear
CELL_PINS = {
    "inv_1": {"A": (0.485, 1.195), "Y": (0.885, 1.8)},
    "nor2_1": {"A": (1.12, 1.2), "B": (0.26, 1.2), "Y": (0.68, 0.6)},
    "nor3_1": {"A": (1.62, 0.75), "B": (0.7125, 1.7), "C": (0.2575, 1.16), "Y": (1.23, 1.32)},
    "nor4_1": {"A": (2.085, 0.75), "B": (1.575, 1.45), "C": (1.1575, 2.1), "D": (0.21, 0.83), "Y": (0.59, 1.4)},
    "nand2_1": {"A": (1.1, 1.2), "B": (0.26, 1.19), "Y": (0.7, 1.9)},
    "tapvpwrvgnd_1": {},
}
CELL_WIDTH = {"inv_1": 1.38, "nor2_1": 1.38, "nor3_1": 1.84, "nor4_1": 2.3, "nand2_1": 1.38, "tapvpwrvgnd_1": 0.46}

PNP_NAME = "sky130_fd_pr__rf_pnp_05v5_W0p68L0p68"
KIT = {}
DEVICES = {}


class Floor:
    def __init__(self, cell):
        self.cell = cell
        self.escapes = []
        self.labels = []

    def escape(self, net, x, y, kind, side):
        """A point where net leaves a device for the channels.

        kind: m1 (via to met1), li (mcon and via), m2 (wire end), m3 or m4 (vias up), link (none).
        side: lower or upper (drops onto that channel) or strip (a slot that reaches both)."""
        self.escapes.append((net, snap(x), None if y is None else snap(y), kind, side))

    def mosfet(self, x, y, kind, w, l, nets, side, tap=None):
        """MOSFET whose footprint starts at x, diffusion at y; source and drain leave sideways."""
        key = (kind, w, l, side, tap)
        if key not in DEVICES:
            gate = "top" if side == "lower" else "bottom"
            name = f"saat_fe_{kind}_w{w:g}_l{l:g}_{gate}".replace(".", "p")
            DEVICES[key] = dv.mosfet(kind, w, l, gate=gate, tap=tap, name=name)
        device = DEVICES[key]
        margin = 0.6 if "g5v0" in kind else 0.0
        left = min(device.bbox[0], -0.95 if tap else -0.58)
        ox = x + margin - left
        terminals = dv.place(self.cell, device, ox + device.bbox[0], y + device.bbox[1])
        source, drain, gate = terminals["s"][0], terminals["d"][0], terminals["g"][0]
        ys = (source[1] + source[3]) / 2
        if tap:
            body = terminals["b"][0]
            rect(self.cell, "met1", body[0] - 0.61, ys - 0.16, source[2], ys + 0.16)
            self.escape(nets["s"], body[0] - 0.45, ys, "m1", side)
        else:
            rect(self.cell, "met1", source[0] - 0.61, ys - 0.16, source[2], ys + 0.16)
            self.escape(nets["s"], source[0] - 0.45, ys, "m1", side)
        rect(self.cell, "met1", drain[0], ys - 0.16, drain[2] + 0.61, ys + 0.16)
        self.escape(nets["d"], drain[2] + 0.45, ys, "m1", side)
        self.escape(nets["g"], (gate[0] + gate[2]) / 2, (gate[1] + gate[3]) / 2, "m1", side)
        right = max(ox + device.bbox[2], drain[2] + 0.61)
        return snap(right + margin + GAP)

    def dummy(self, x, y, fingers, net, gate):
        """Minimum nfet fingers with every source and drain on net, in parallel the schematic's one device."""
        key = ("dummy", fingers)
        if key not in DEVICES:
            DEVICES[key] = dv.mosfet("nfet_01v8", 0.42, 0.15, fingers=fingers, gate="top", name="saat_fe_dummy")
        device = DEVICES[key]
        ox = x + 0.58
        terminals = dv.place(self.cell, device, ox + device.bbox[0], y + device.bbox[1])
        strips = terminals["s"] + terminals["d"]
        ys = (strips[0][1] + strips[0][3]) / 2
        x0, x1 = min(b[0] for b in strips), max(b[2] for b in strips)
        rect(self.cell, "met1", x0 - 0.61, ys - 0.16, x1, ys + 0.16)
        self.escape(net, x0 - 0.45, ys, "m1", "lower")
        gate_box = terminals["g"][0]
        self.escape(gate, (gate_box[0] + gate_box[2]) / 2, (gate_box[1] + gate_box[3]) / 2, "m1", "lower")
        return snap(max(ox + device.bbox[2], x1) + GAP)

    def kit_cell(self, name):
        if name not in KIT:
            if name == PNP_NAME:
                KIT[name] = dv.kit_cell(dv.PNP_GDS, name)
            else:
                KIT[name] = dv.kit_cell(dv.STDCELL_GDS, "sky130_fd_sc_hd__" + name)
        return KIT[name]

    def gate(self, x, y, name, nets, side="upper"):
        self.cell.add(gdstk.Reference(self.kit_cell(name), (x, y)))
        for pin, (px, py) in CELL_PINS[name].items():
            self.escape(nets[pin], x + px, y + py, "li", side if pin != "Y" else "upper")
        return snap(x + CELL_WIDTH[name])

    def logic(self, x, y, gates):
        """A run of kit cells between two tap cells: VPWR leaves over the first, VGND over the last."""
        self.escape("vdd", x + 0.23, y + 2.72, "m1", "upper")
        x = self.gate(x, y, "tapvpwrvgnd_1", {})
        for name, nets, *side in gates:
            x = self.gate(x, y, name, nets, *side)
        self.escape("vss", x + 0.23, y, "m1", "upper")
        return self.gate(x, y, "tapvpwrvgnd_1", {})

    def pnp(self, x, y, emitter, base, collector):
        self.cell.add(gdstk.Reference(self.kit_cell(PNP_NAME), (x, y)))
        self.escape(emitter, x + 1.99, y + 1.99, "m1", "upper")
        self.escape(base, x + 1.2, y + 1.125, "li", "upper")
        self.escape(collector, x + 2.9, y + 0.38, "li", "upper")
        return snap(x + 3.98)

    def ptap(self, x, y):
        if "ptap" not in DEVICES:
            DEVICES["ptap"] = dv.tap("p", 0.29, 0.41, name="saat_fe_ptap")
        device = DEVICES["ptap"]
        terminals = dv.place(self.cell, device, x + 0.35, y)
        body = terminals["b"][0]
        self.escape("vss", (body[0] + body[2]) / 2, (body[1] + body[3]) / 2, "m1", "lower")
        return snap(x + 0.35 + device.width + GAP)

    def mim(self, x, y, size, top, bottom, island_y):
        """MIM with its top plate taken to an island and its bottom plate to a tab, both left of it."""
        if ("mim", size) not in DEVICES:
            DEVICES[("mim", size)] = dv.mim(size, size, name=f"saat_fe_mim_{size:g}".replace(".", "p"))
        device = DEVICES[("mim", size)]
        dv.place(self.cell, device, x + CAP_X - 0.14, y - 0.14)
        rect(self.cell, "met3", x + PLATE_X - 0.25, y + 0.75, x + CAP_X, y + 1.25)
        self.escape(bottom, x + PLATE_X, y + 1.0, "m3", "strip")
        rect(self.cell, "met4", x + ISLAND_X - 0.25, island_y - 0.25, x + CAP_X + 0.5, island_y + 0.25)
        self.escape(top, x + ISLAND_X, island_y, "m4", "strip")


def columns():
    left = 0.5
    shared = snap(left + CAP_X + RESERVOIR_CAP + 1.4)
    units = [snap(shared + PITCH * (k + 1)) for k in range(4)]
    transfer = snap(shared + PITCH * 5)
    seam = snap(transfer + PITCH)
    width = snap(seam + CAP_X + RESERVOIR_CAP + 0.14 + 1.6)
    return left, shared, units, transfer, seam, width


def draw_unit(floor, upper_y, height):
    """One sampling unit at x = 0: switches below, logic, precharge and PNP above, Cs over both."""
    cell_y = snap(upper_y + 0.3)
    pfet_y = snap(cell_y + 1.55)
    row_x = SLOT_X + SLOT_PITCH * len(UNIT_SLOTS) + 0.4

    # switches on the substrate
    x, y = row_x, LOWER_Y
    x = floor.ptap(x, y)
    x = floor.mosfet(x, y, "nfet_01v8", 0.42, 0.15, {"s": "bus_p", "g": "tp", "d": "bot"}, "lower")
    x = floor.mosfet(x, y, "nfet_01v8", 0.42, 0.15, {"s": "bot", "g": "tn", "d": "bus_n"}, "lower")
    x = floor.mosfet(x, y, "nfet_01v8", 0.42, 0.15, {"s": "vss", "g": "bcm", "d": "bot"}, "lower")
    x = floor.mosfet(x, y, "nfet_01v8", 0.42, 0.15, {"s": "vss", "g": "blo", "d": "well"}, "lower")
    x = floor.mosfet(x, y, "nfet_01v8", 0.42, 0.5, {"s": "ib_vb", "g": "vb_on", "d": "well"}, "lower")
    x = floor.mosfet(x, y, "nfet_01v8", 0.42, 0.15, {"s": "vss", "g": "bhi", "d": "vb_on"}, "lower")
    x = floor.mosfet(x, y, "nfet_01v8", 0.42, 0.15, {"s": "vss", "g": "blo", "d": "vb_on"}, "lower")
    x = floor.ptap(x, y)
    x = floor.mosfet(x, y, "nfet_01v8", 0.42, 0.15, {"s": "short_mid", "g": "short_on", "d": "e"}, "lower")
    x = floor.mosfet(x, y, "nfet_01v8", 0.42, 0.15, {"s": "short_center", "g": "short_on", "d": "short_mid"}, "lower")
    x = floor.mosfet(x, y, "nfet_01v8", 0.42, 0.15, {"s": "empty_mid", "g": "short_on_n", "d": "short_mid"}, "lower")
    x = floor.mosfet(x, y, "nfet_01v8", 0.42, 0.15, {"s": "vss", "g": "zstate", "d": "empty_mid"}, "lower")
    x = floor.mosfet(x, y, "nfet_g5v0d10v5", 0.42, 0.5, {"s": "empty_mid", "g": "zstate", "d": "e"}, "lower")
    x = floor.ptap(x, y)
    assert x < PITCH, ("lower", x)

    # logic, base switches and the precharge switch in their wells, then the PNP
    x = row_x
    x = floor.logic(x, cell_y, [
        ("inv_1", {"A": "pre", "Y": "pre_n"}),
        ("nor3_1", {"A": "pre", "B": "short_on", "C": "zstate_n", "Y": "zstate"}),
        ("nor2_1", {"A": "emp", "B": "zstate", "Y": "zstate_n"}),
        ("inv_1", {"A": "bhi", "Y": "high_n"}),
    ])
    x += 0.2
    x = floor.mosfet(x, pfet_y, "pfet_01v8", 0.42, 0.15, {"s": "vdd", "g": "high_n", "d": "well"}, "upper")
    x = floor.mosfet(x, pfet_y, "pfet_01v8", 0.42, 2, {"s": "vdd", "g": "bhi", "d": "vb_a"}, "upper")
    x = floor.mosfet(x, pfet_y, "pfet_01v8", 0.42, 2, {"s": "vb_a", "g": "blo", "d": "vb_on"}, "upper")
    x = floor.mosfet(x, pfet_y, "pfet_01v8_lvt", 0.42, 0.35, {"s": "vcm", "g": "zstate", "d": "empty_mid"}, "upper")
    rect(floor.cell, "nwell", row_x - 0.19, cell_y + 1.305, x, cell_y + 2.91)
    x += 1.6
    x = floor.mosfet(x, pfet_y, "pfet_g5v0d10v5", 0.42, 1, {"s": "vdd", "g": "pre_n", "d": "e"}, "upper", tap="left")
    x += 1.0
    x = floor.pnp(x, upper_y, "e", "well", "vss")
    assert x < PITCH, ("upper", x)

    # Cs, controls to the top edge, links between the channels
    floor.mim(0, CAP_Y, UNIT_CAP, "e", "bot", CAP_Y + UNIT_CAP - 0.6)
    for j, name in enumerate(UNIT_SLOTS):
        floor.escape(name, SLOT_X + SLOT_PITCH * j, height if j < 7 else None, "m2" if j < 7 else "link", "strip")


def draw_shared(floor, upper_y, height):
    top = floor.cell
    left, shared, units, transfer, seam, width = columns()
    cell_y = snap(upper_y + 0.3)
    pfet_y = snap(cell_y + 1.55)

    # tsh delay, short enable and centre
    x = shared + SLOT_X + 2 * SLOT_PITCH + 0.4
    row_x = x
    x = floor.ptap(x, LOWER_Y)
    x = floor.mosfet(x, LOWER_Y, "nfet_01v8", 0.42, 4, {"s": "vss", "g": "tsh", "d": "tsh_late_n"}, "lower")
    x = floor.mosfet(x, LOWER_Y, "nfet_01v8", 0.42, 4, {"s": "vss", "g": "tsh_late_n", "d": "tsh_late"}, "lower")
    x = floor.mosfet(x, LOWER_Y, "nfet_01v8", 0.42, 0.15, {"s": "vcm", "g": "short_on_n", "d": "short_center"}, "lower")
    x = floor.ptap(x, LOWER_Y)

    # the bcm inputs rise to a channel above the logic, where each unit's bcm stub passes
    x = floor.logic(row_x, cell_y, [
        ("nor4_1", {"A": "bcm0", "B": "bcm1", "C": "bcm2", "D": "bcm3", "Y": "bcm_off"}, "top"),
        ("nand2_1", {"A": "tsh_late", "B": "bcm_off", "Y": "short_on_n"}),
        ("inv_1", {"A": "bcm_off", "Y": "bcm_any"}),
        ("inv_1", {"A": "short_on_n", "Y": "short_on"}),
        ("inv_1", {"A": "short_on", "Y": "short_on_late_n"}),
    ])
    x += 0.2
    x = floor.mosfet(x, pfet_y, "pfet_01v8", 0.42, 4, {"s": "vdd", "g": "tsh", "d": "tsh_late_n"}, "upper")
    x = floor.mosfet(x, pfet_y, "pfet_01v8", 0.42, 4, {"s": "vdd", "g": "tsh_late_n", "d": "tsh_late"}, "upper")
    rect(top, "nwell", row_x - 0.19, cell_y + 1.305, x, cell_y + 2.91)
    assert x < shared + PITCH, ("shared", x - shared)
    floor.escape("tsh", shared + SLOT_X, height, "m2", "strip")
    floor.escape("ib_vb", shared + SLOT_X + SLOT_PITCH, height, "m2", "strip")
    for k, ux in enumerate(units):
        floor.escape("bcm" + str(k), ux + SLOT_X + SLOT_PITCH * UNIT_SLOTS.index("bcm"), None, "link", "top")

    # VB generator and the short's charge dummy
    x = left + SLOT_X + SLOT_PITCH * GLOBAL_SLOTS + 0.4
    right = floor.pnp(x, upper_y, "ib_vb", "vss", "vss")
    x = floor.ptap(x, LOWER_Y)
    right = max(right, floor.dummy(x, LOWER_Y, 8, "short_center", "short_on_late_n"))
    assert right < shared, ("left", right - left)

    # transfer buses onto the summing nodes
    x = transfer + SLOT_X + 0.4
    x = floor.ptap(x, LOWER_Y)
    x = floor.mosfet(x, LOWER_Y, "nfet_01v8", 0.42, 0.15, {"s": "vss", "g": "bcm_any", "d": "bus_p"}, "lower")
    x = floor.mosfet(x, LOWER_Y, "nfet_g5v0d10v5", 0.42, 8, {"s": "bus_p", "g": "tsh", "d": "sum1p"}, "lower")
    x = floor.mosfet(x, LOWER_Y, "nfet_g5v0d10v5", 0.42, 8, {"s": "sum1n", "g": "tsh", "d": "bus_n"}, "lower")
    x = floor.mosfet(x, LOWER_Y, "nfet_01v8", 0.42, 0.15, {"s": "bus_n", "g": "bcm_any", "d": "vss"}, "lower")
    x = floor.ptap(x, LOWER_Y)
    assert x < seam, ("transfer", x - transfer)

    # reservoir units, one each side of the four units at the same pitch
    for column in (left, shared, transfer, seam):
        floor.mim(column, CAP_Y, RESERVOIR_CAP, "ib_vb", "vss", CAP_Y + UNIT_CAP - 0.6)

    # seam stubs, the lowest one furthest in, so that each rises clear of the others
    for k, (net, y0, y1) in enumerate(SEAM_STUBS):
        xk = width - 6.5 + k * 0.9
        rect(top, "met2", xk - 0.15, y0, width, y1)
        floor.escape(net, xk, (y0 + y1) / 2, "m2", "lower")
        floor.labels.append((net, (width - 2.0, y0, width, y1)))
    return width


# bus_p's track beyond its first drop, from the extracted buses: 38.3 fF against bus_n's 39.6 fF
# with the two tracks equally long, at 0.19 fF a micrometre; the row bus_balance checks the result
BUS_P_EXTRA = 6.8

SEAM_STUBS = [("vss", 0.5, 1.5), ("vdd", 2.5, 3.5), ("vcm", 4.75, 5.25), ("sum1p", 6.75, 7.25), ("sum1n", 8.75, 9.25)]

# The quiet nodes (the buses, the summing nodes, the short's centre, VB, vcm, each emitter and each
# PNP base) run between vss or vdd tracks, so that no switched line runs beside them. Unshielded,
# the short enable coupled 36 fC onto the centre and 6 fC onto each emitter, and a control edge on
# the base at the end of a window moved the slope by 1.7 %. The summing nodes share tracks with the
# units' emitters, which end before the transfer column.
FIXED_LOWER = {"vss": [0, 2, 4, 6, 8, 10, 12, 14, 16], "bus_p": [1], "bus_n": [3], "short_center": [5], "ib_vb": [7],
               "vcm": [11], "sum1p": [13], "sum1n": [15]}
FIXED_UPPER = {"vss": [0, 4, 6, 8], "vdd": [2], "vcm": [3], "ib_vb": [5]}
FIXED_UNIT = {("well", "lower"): [9], ("well", "upper"): [1], ("e", "lower"): [13], ("e", "upper"): [7]}


def greedy(keys, spans, first, lowest=lambda key: 0):
    """Tracks from index first up for keys, shared by keys whose spans are apart."""
    ends = {}
    index = {}
    for key in sorted(keys, key=lambda k: spans[k][0]):
        lo, hi = spans[key]
        t = max(first, lowest(key))
        while ends.get(t, -1e9) >= lo - 1.0:
            t += 1
        ends[t] = hi
        index[key] = [t]
    return index, max([first - 1] + list(ends)) + 1


def channels_of(escapes):
    sides = {}
    for net, ex, ey, kind, side in escapes:
        sides.setdefault(net, set()).add(side)
    return {net: (s & {"lower", "upper", "top"}) or {"upper"} for net, s in sides.items()}


def spans_of(escapes, channels):
    spans = {}
    for net, ex, ey, kind, side in escapes:
        for channel in (channels[net] if side == "strip" else (side,)):
            lo, hi = spans.get((net, channel), (ex, ex))
            spans[(net, channel)] = (min(lo, ex), max(hi, ex))
    return spans


def allocate(unit, top):
    """Track indices of the unit's own nets (unit coordinates) and of every other net."""
    left, shared, units, transfer, seam, width = columns()
    unit_local = [e for e in unit.escapes if e[0] not in UNIT_GLOBAL]
    unit_global = [e for e in unit.escapes if e[0] in UNIT_GLOBAL]
    placed = [(n, snap(ex + ux), ey, kind, side) for ux in units for n, ex, ey, kind, side in unit_global]

    # links for nets of both channels that reach no slot
    global_channels = channels_of(placed + top.escapes)
    strip = {e[0] for e in top.escapes if e[4] == "strip"}
    links = [n for n in sorted(global_channels) if {"lower", "upper"} <= global_channels[n] and n not in strip]
    assert len(links) <= GLOBAL_SLOTS, links
    top.escapes += [(n, snap(left + SLOT_X + SLOT_PITCH * j), None, "link", "strip") for j, n in enumerate(links)]
    global_channels = channels_of(placed + top.escapes)
    global_spans = spans_of(placed + top.escapes, global_channels)
    local_channels = channels_of(unit_local)
    local_spans = spans_of(unit_local, local_channels)

    def lowest(key):
        for net, y0, y1 in SEAM_STUBS:
            if key == (net, "lower"):
                return int((y1 + 0.3 - FIRST_TRACK) / TRACK_PITCH) + 1
        return 0

    def crosses_units(key):
        lo, hi = global_spans[key]
        return hi > units[0] and lo < units[-1] + PITCH

    tracks = {("unit",) + k: v for k, v in FIXED_UNIT.items()}
    local_tracks, count = greedy([k for k in local_spans if k[1] == "lower" and k not in FIXED_UNIT], local_spans, 17)
    tracks.update({("unit",) + k: v for k, v in local_tracks.items()})
    lower = [k for k in global_spans if k[1] == "lower" and k[0] not in FIXED_LOWER]
    quiet, _ = greedy([k for k in lower if not crosses_units(k)], global_spans, 17, lowest)
    crossing, lower_count = greedy([k for k in lower if crosses_units(k)], global_spans, count, lowest)
    tracks.update(quiet)
    tracks.update(crossing)
    tracks.update({(net, "lower"): v for net, v in FIXED_LOWER.items()})
    lower_count = max([lower_count] + [t + 1 for v in quiet.values() for t in v])

    upper = [k for k in global_spans if k[1] == "upper" and k[0] not in FIXED_UPPER]
    crossing, count = greedy([k for k in upper if crosses_units(k)], global_spans, 9)
    tracks.update(crossing)
    tracks.update({(net, "upper"): v for net, v in FIXED_UPPER.items()})
    local_tracks, upper_count = greedy([k for k in local_spans if k[1] == "upper" and k not in FIXED_UNIT], local_spans, count)
    tracks.update({("unit",) + k: v for k, v in local_tracks.items()})
    quiet, quiet_count = greedy([k for k in upper if not crosses_units(k)], global_spans, count)
    tracks.update(quiet)
    upper_count = max(upper_count, quiet_count)

    top_tracks, top_count = greedy([k for k in global_spans if k[1] == "top"], global_spans, 0)
    tracks.update(top_tracks)
    return tracks, local_spans, global_spans, {"lower": lower_count, "upper": upper_count, "top": top_count}


def drops(floor, escapes, track_y, scope, height):
    """Vias at every escape and met2 drops onto the net's tracks in the escape's channels."""
    cell = floor.cell
    for net, ex, ey, kind, side in escapes:
        if kind == "li":
            rect(cell, "mcon", ex - 0.085, ey - 0.085, ex + 0.085, ey + 0.085)
            via_stack(cell, ex, ey, "met1", "met2")
        elif kind == "m1":
            via_stack(cell, ex, ey, "met1", "met2")
        elif kind == "m3":
            via_stack(cell, ex, ey, "met2", "met3")
        elif kind == "m4":
            via_stack(cell, ex, ey, "met2", "met4")
        levels = []
        for (name, channel), ys in track_y[scope].items():
            if name == net and (side == channel or (side == "strip" and channel != "top")):
                levels += ys
        assert levels, (net, side)
        for ty in levels:
            via_stack(cell, ex, ty, "met1", "met2")
        if ey is not None:
            levels.append(ey)
        if max(levels) > min(levels):
            rect(cell, "met2", ex - 0.07, min(levels), ex + 0.07, max(levels))
        if kind == "m2" and ey == height and scope == "top":
            floor.labels.append((net, (ex - 0.07, height - 0.5, ex + 0.07, height)))


def build():
    units, width = columns()[2], columns()[5]

    # A trial placement finds every net's span. Rows keep their x positions, and only their
    # heights follow from the number of tracks.
    trial_unit, trial_top = Floor(gdstk.Cell("trial_unit")), Floor(gdstk.Cell("trial_top"))
    draw_unit(trial_unit, 100.0, 110.0)
    draw_shared(trial_top, 100.0, 110.0)
    tracks, local_spans, global_spans, counts = allocate(trial_unit, trial_top)

    # Each bus is charged from ground to the summing nodes' common mode at every transfer, so a
    # difference in their wiring capacitance is an offset charge that grows with that common mode.
    # bus_p therefore runs on past its last drop, as far as bus_n, and BUS_P_EXTRA beyond its first
    # for bus_n's longer drops and closer bottom plates.
    lo_p, hi_p = global_spans[("bus_p", "lower")]
    lo_n, hi_n = global_spans[("bus_n", "lower")]
    global_spans[("bus_p", "lower")] = (lo_p - BUS_P_EXTRA, max(hi_p, lo_p + hi_n - lo_n))
    upper_first = snap(FIRST_TRACK + TRACK_PITCH * counts["lower"] + CHANNEL_GAP)
    upper_y = snap(upper_first + TRACK_PITCH * (counts["upper"] - 1) + 0.75)
    top_first = snap(upper_y + 4.6)
    height = snap(max(top_first + TRACK_PITCH * counts["top"] + 0.3, CAP_Y + UNIT_CAP + 0.8))
    first = {"lower": FIRST_TRACK, "upper": upper_first, "top": top_first}

    # the unit, drawn once
    unit = Floor(gdstk.Cell("saat_fe_unit"))
    draw_unit(unit, upper_y, height)
    track_y = {"unit": {}, "top": {}}
    for key, indices in tracks.items():
        scope = "unit" if key[0] == "unit" else "top"
        net, channel = key[-2:]
        track_y[scope][(net, channel)] = [snap(first[channel] + TRACK_PITCH * t) for t in indices]
    for net in UNIT_GLOBAL:
        for channel in ("lower", "upper"):
            if (net, channel) in track_y["top"]:
                track_y["unit"][(net, channel)] = track_y["top"][(net, channel)]
    for (net, channel), (lo, hi) in local_spans.items():
        for ty in track_y["unit"][(net, channel)]:
            rect(unit.cell, "met1", lo - 0.16, ty - TRACK_WIDTH / 2, hi + 0.16, ty + TRACK_WIDTH / 2)
    drops(unit, unit.escapes, track_y, "unit", height)

    # four units, the shared parts and the global tracks
    top = Floor(gdstk.Cell("saat_fe"))
    for k, ux in enumerate(units):
        top.cell.add(gdstk.Reference(unit.cell, (ux, 0)))
        for j, name in enumerate(UNIT_SLOTS[:7]):
            slot = snap(ux + SLOT_X + SLOT_PITCH * j)
            rect(top.cell, "met2", slot - 0.07, height - 0.5, slot + 0.07, height)
            top.labels.append((name + str(k), (slot - 0.07, height - 0.5, slot + 0.07, height)))
    draw_shared(top, upper_y, height)
    top.escapes += [e for e in trial_top.escapes if e[3] == "link" and e[4] == "strip"]
    for (net, channel), (lo, hi) in global_spans.items():
        for ty in track_y["top"][(net, channel)]:
            rect(top.cell, "met1", lo - 0.16, ty - TRACK_WIDTH / 2, hi + 0.16, ty + TRACK_WIDTH / 2)
    drops(top, top.escapes, track_y, "top", height)

    for net, box in top.labels:
        dv.label(top.cell, "met2", net, *dv.center(box), pin=True, box=box)
    dv.boundary(top.cell, 0, 0, width, height)
    return top.cell, unit, top, track_y


if __name__ == "__main__":
    dv.write(sys.argv[1], build()[0])

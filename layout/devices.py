# SKY130 drawing primitives shared by the saat layouts
import math
import os

import gdstk

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvi": (75, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "npc": (95, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}

LABELS = {name: (LAYERS[name][0], 5) for name in ("poly", "li", "met1", "met2", "met3", "met4", "met5")}
PINS = {name: (LAYERS[name][0], 16) for name in ("li", "met1", "met2", "met3", "met4", "met5")}

METALS = ["li", "met1", "met2", "met3", "met4"]

# cut between a layer and the one above: size, spacing, enclosure below, enclosure above
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.08, 0.06),
    "met1": ("via", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "met3": ("via3", 0.20, 0.20, 0.09, 0.065),
}

# smallest square pad that meets each layer's minimum area
MIN_PAD = {"li": 0.33, "met1": 0.29, "met2": 0.32, "met3": 0.5, "met4": 0.5}

KINDS = {
    "nfet_01v8": dict(channel="n", implants=[]),
    "nfet_01v8_lvt": dict(channel="n", implants=["lvtn"]),
    "pfet_01v8": dict(channel="p", implants=[]),
    "pfet_01v8_lvt": dict(channel="p", implants=["lvtn"]),
    "pfet_01v8_hvt": dict(channel="p", implants=["hvtp"]),
    "nfet_g5v0d10v5": dict(channel="n", implants=["hvi"]),
    "pfet_g5v0d10v5": dict(channel="p", implants=["hvi"]),
}

_count = {}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def unique(name):
    _count[name] = _count.get(name, 0) + 1
    return name if _count[name] == 1 else f"{name}_{_count[name]}"


def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
    box = (snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
    cell.add(gdstk.rectangle(box[:2], box[2:], layer=layer_number, datatype=datatype))
    return box


def wire(cell, layer, points, width):
    """Manhattan wire as one rectangle a segment, each reaching half a width past its ends."""
    half = width / 2
    boxes = []
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        boxes.append(rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half))
    return boxes


def label(cell, layer, text, x, y, pin=False, box=None):
    layer_number, texttype = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))
    if pin and box is not None:
        rect(cell, PINS[layer], *box)


def boundary(cell, x0, y0, x1, y1):
    return rect(cell, "boundary", x0, y0, x1, y1)


def grow(box, margin):
    return (box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)


def center(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def shift(box, dx, dy):
    return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))


def cut_array(cell, layer, box, size, space, margin):
    """Fill box, less margin on every side, with as many cuts as fit; returns their bounding box."""
    pitch = size + space
    width, height = box[2] - box[0] - 2 * margin, box[3] - box[1] - 2 * margin
    columns = max(1, int(math.floor((width - size) / pitch + 1e-6)) + 1)
    rows = max(1, int(math.floor((height - size) / pitch + 1e-6)) + 1)
    x_first = snap((box[0] + box[2]) / 2 - ((columns - 1) * pitch + size) / 2)
    y_first = snap((box[1] + box[3]) / 2 - ((rows - 1) * pitch + size) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = x_first + i * pitch, y_first + j * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return (x_first, y_first, snap(x_first + (columns - 1) * pitch + size), snap(y_first + (rows - 1) * pitch + size))


def via_stack(cell, x, y, bottom, top, columns=1, rows=1):
    """Cuts and pads from bottom to top (poly, diff, tap, li, met1 .. met4) centred on x, y.

    A diff or tap bottom gets only its licon and li pad, since the caller draws the diffusion.
    Returns the pad of every layer drawn."""
    pads = {}
    start = bottom
    if bottom in ("poly", "diff", "tap"):
        array = _cut_block(cell, x, y, "licon", 0.17, 0.17, columns, rows)
        if bottom == "poly":
            pads["poly"] = rect(cell, "poly", *grow(array, 0.08))
            rect(cell, "npc", *grow(array, 0.1))
        pads["li"] = _pad(cell, "li", array, 0.08)
        start = "li"
    levels = METALS[METALS.index(start):METALS.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        name, size, space, below, above = CUTS[lower]
        array = _cut_block(cell, x, y, name, size, space, columns, rows)
        pads[lower] = _merge(cell, lower, pads.get(lower), _pad_box(lower, array, below))
        pads[upper] = _merge(cell, upper, None, _pad_box(upper, array, above))
    return pads


def _cut_block(cell, x, y, layer, size, space, columns, rows):
    pitch = size + space
    width, height = (columns - 1) * pitch + size, (rows - 1) * pitch + size
    x0, y0 = snap(x - width / 2), snap(y - height / 2)
    for i in range(columns):
        for j in range(rows):
            rect(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return (x0, y0, snap(x0 + width), snap(y0 + height))


def _pad_box(layer, array, enclosure):
    box = grow(array, enclosure)
    side = MIN_PAD[layer]
    cx, cy = center(box)
    return (min(box[0], cx - side / 2), min(box[1], cy - side / 2), max(box[2], cx + side / 2), max(box[3], cy + side / 2))


def _pad(cell, layer, array, enclosure):
    return rect(cell, layer, *_pad_box(layer, array, enclosure))


def _merge(cell, layer, old, box):
    if old is not None:
        box = (min(old[0], box[0]), min(old[1], box[1]), max(old[2], box[2]), max(old[3], box[3]))
        if box == old:
            return old
    return rect(cell, layer, *box)


class Device:
    """A drawn cell with its terminal rectangles in the cell's own coordinates."""

    def __init__(self, cell, terminals, bbox):
        self.cell = cell
        self.terminals = terminals
        self.bbox = bbox

    @property
    def width(self):
        return snap(self.bbox[2] - self.bbox[0])

    @property
    def height(self):
        return snap(self.bbox[3] - self.bbox[1])

    def cells(self):
        return [self.cell] + list(self.cell.dependencies(True))


def place(parent, device, x, y, x_reflection=False):
    """Place device with its lower-left bbox corner at x, y; returns its terminals in parent's coordinates.

    With x_reflection the device is mirrored top to bottom first."""
    x0, y0, x1, y1 = device.bbox
    if x_reflection:
        origin = (snap(x - x0), snap(y + y1))
        parent.add(gdstk.Reference(device.cell, origin, x_reflection=True))

        def move(box):
            return (snap(box[0] + origin[0]), snap(origin[1] - box[3]), snap(box[2] + origin[0]), snap(origin[1] - box[1]))
    else:
        origin = (snap(x - x0), snap(y - y0))
        parent.add(gdstk.Reference(device.cell, origin))

        def move(box):
            return shift(box, *origin)
    return {name: [move(box) for box in boxes] for name, boxes in device.terminals.items()}


def _contact_column(cell, x0, x1, y0, y1):
    """licon, li, mcon and met1 over one source or drain (or tap) region from y0 to y1."""
    xc = (x0 + x1) / 2
    span = (xc - 0.085, y0 + 0.06, xc + 0.085, y1 - 0.06)
    if span[3] - span[1] < 0.17:
        span = (span[0], (y0 + y1) / 2 - 0.085, span[2], (y0 + y1) / 2 + 0.085)
    licons = cut_array(cell, "licon", span, 0.17, 0.17, 0)
    li = rect(cell, "li", licons[0], licons[1] - 0.085, licons[2], licons[3] + 0.085)
    mcon_span = (li[0], li[1] + 0.02, li[2], li[3] - 0.02)
    mcons = cut_array(cell, "mcon", mcon_span, 0.17, 0.19, 0)
    return _met1_strip(cell, mcons)


def _met1_strip(cell, mcons):
    """met1 over a column of mcons, long enough for the layer's minimum area."""
    x0, y0, x1, y1 = mcons[0] - 0.03, mcons[1] - 0.06, mcons[2] + 0.03, mcons[3] + 0.06
    short = 0.37 - (y1 - y0)
    if short > 0:
        y0, y1 = y0 - short / 2, y1 + short / 2
    return rect(cell, "met1", x0, y0, x1, y1)


def mosfet(kind, w, l, fingers=1, gate="top", tap=None, name=None):
    """One SKY130 MOSFET, fingers side by side along x, the channel width along y.

    Sources and drains alternate from the left (s, d, s, ...), each with a met1 strip over its
    diffusion. The gates are joined by a poly bar above (gate="top") or below the diffusion, with
    a met1 bar over its contacts. tap="left", "right" or "both" adds a body tap column, on the
    well (n tap) of a pfet and on the substrate (p tap) of an nfet.
    Terminals: "s" and "d" (one met1 box a region), "g" (the met1 bar), "b" (the tap strips)."""
    spec = KINDS[kind]
    thick = "hvi" in spec["implants"]
    name = unique(name or f"{kind}_w{w:g}_l{l:g}_nf{fingers}".replace(".", "p"))
    cell = gdstk.Cell(name)
    sd = 0.29
    w, l = snap(w), snap(l)

    # diffusion and gates
    length = (fingers + 1) * sd + fingers * l
    rect(cell, "diff", 0, 0, length, w)
    gates = []
    for k in range(fingers):
        x0 = sd + k * (sd + l)
        gates.append((snap(x0), snap(x0 + l)))

    # gate contacts on a poly bar
    up = gate == "top"
    gap = 0.30
    bar_y0, bar_y1 = (w + gap - 0.08, w + gap + 0.25) if up else (-gap - 0.25, -gap + 0.08)
    bar_x0 = min(gates[0][0], (gates[0][0] + gates[-1][1]) / 2 - 0.165)
    bar_x1 = max(gates[-1][1], (gates[0][0] + gates[-1][1]) / 2 + 0.165)
    poly_bar = rect(cell, "poly", bar_x0, bar_y0, bar_x1, bar_y1)
    for x0, x1 in gates:
        if up:
            rect(cell, "poly", x0, -0.13, x1, bar_y0)
        else:
            rect(cell, "poly", x0, bar_y1, x1, w + 0.13)
    licon_span = (poly_bar[0] + 0.08, poly_bar[1] + 0.08, poly_bar[2] - 0.08, poly_bar[3] - 0.08)
    licons = cut_array(cell, "licon", licon_span, 0.17, 0.17, 0)
    rect(cell, "npc", *grow(licons, 0.1))
    gate_li = rect(cell, "li", licons[0] - 0.08, licons[1] - 0.08, licons[2] + 0.08, licons[3] + 0.08)
    mcons = cut_array(cell, "mcon", (gate_li[0], licons[1], gate_li[2], licons[3]), 0.17, 0.19, 0)
    gate_met1 = rect(cell, "met1", mcons[0] - 0.06, mcons[1] - 0.06, mcons[2] + 0.06, mcons[3] + 0.06)

    # sources and drains
    terminals = {"s": [], "d": [], "g": [gate_met1], "b": []}
    for k in range(fingers + 1):
        x0 = k * (sd + l)
        strip = _contact_column(cell, x0, x0 + sd, 0, w)
        terminals["s" if k % 2 == 0 else "d"].append(strip)

    # body taps
    channel = spec["channel"]
    tap_sides = {"left": ["left"], "right": ["right"], "both": ["left", "right"]}.get(tap, [])
    taps = []
    tap_height = max(w, 0.41)
    tap_space = 0.27 if not thick else 0.37
    for side in tap_sides:
        tx0 = -tap_space - sd if side == "left" else length + tap_space
        box = rect(cell, "tap", tx0, (w - tap_height) / 2, tx0 + sd, (w + tap_height) / 2)
        taps.append(box)
        terminals["b"].append(_contact_column(cell, box[0], box[2], box[1] + 0.06, box[3] - 0.06))

    # implants split halfway between diffusion and tap
    middle = tap_space / 2
    implant = "nsdm" if channel == "n" else "psdm"
    opposite = "psdm" if channel == "n" else "nsdm"
    left_margin = middle if "left" in tap_sides else 0.125
    right_margin = middle if "right" in tap_sides else 0.125
    rect(cell, implant, -left_margin, -0.125, length + right_margin, w + 0.125)
    for box in taps:
        left = box[0] - (0.125 if box[0] > length else middle)
        right = box[2] + (middle if box[0] > length else 0.125)
        rect(cell, opposite, left, box[1] - 0.125, right, box[3] + 0.125)

    # threshold and oxide layers
    core = (min([0] + [b[0] for b in taps]), min(-0.13, bar_y0), max([length] + [b[2] for b in taps]), max(w + 0.13, bar_y1))
    for layer in spec["implants"]:
        margin = 0.18 if layer != "hvi" else 0.2
        if layer == "hvi":
            hvi = grow(core, margin)
            if channel == "p":
                hvi = grow((min([0] + [b[0] for b in taps]), 0, max([length] + [b[2] for b in taps]), w), 0.33)
                hvi = (min(hvi[0], core[0] - margin), min(hvi[1], core[1] - margin), max(hvi[2], core[2] + margin), max(hvi[3], core[3] + margin))
            rect(cell, layer, *hvi)
        else:
            rect(cell, layer, -0.18, min(-0.18, bar_y0 - 0.05), length + 0.18, max(w + 0.18, bar_y1 + 0.05))
    well = None
    if channel == "p":
        well_margin = 0.33 if thick else 0.18
        well = _well(cell, grow((min([0] + [b[0] for b in taps]), 0, max([length] + [b[2] for b in taps]), w), well_margin))

    bbox = cell.bounding_box()
    bbox = (snap(bbox[0][0]), snap(bbox[0][1]), snap(bbox[1][0]), snap(bbox[1][1]))
    device = Device(cell, terminals, bbox)
    device.well = well
    return device


def _well(cell, box):
    """nwell over box, at least its minimum width of 0.84 either way."""
    cx, cy = center(box)
    half_x, half_y = max(box[2] - box[0], 0.84) / 2, max(box[3] - box[1], 0.84) / 2
    return rect(cell, "nwell", cx - half_x, cy - half_y, cx + half_x, cy + half_y)


def tap(kind, w, h, name=None):
    """Substrate (kind "p", to vss) or well (kind "n", drawn in its own nwell) contact w x h with met1 over it."""
    name = unique(name or f"{kind}tap_{w:g}x{h:g}".replace(".", "p"))
    cell = gdstk.Cell(name)
    w, h = max(snap(w), 0.29), max(snap(h), 0.41)
    box = rect(cell, "tap", 0, 0, w, h)
    rect(cell, "psdm" if kind == "p" else "nsdm", *grow(box, 0.125))
    if kind == "n":
        _well(cell, grow(box, 0.18))
    licon_span = (box[0] + 0.06, box[1] + 0.12, box[2] - 0.06, box[3] - 0.12)
    licons = cut_array(cell, "licon", licon_span, 0.17, 0.17, 0)
    li = rect(cell, "li", licons[0], licons[1] - 0.085, licons[2], licons[3] + 0.085)
    mcons = cut_array(cell, "mcon", (li[0], li[1] + 0.02, li[2], li[3] - 0.02), 0.17, 0.19, 0)
    met1 = _met1_strip(cell, mcons)
    bbox = cell.bounding_box()
    bbox = (snap(bbox[0][0]), snap(bbox[0][1]), snap(bbox[1][0]), snap(bbox[1][1]))
    return Device(cell, {"b": [met1]}, bbox)


def mim(w, l, name=None):
    """cap_mim_m3_1 of capm w x l: met3 bottom plate 0.14 around it, via3 array to a met4 top plate.

    Terminals: "top" (met4 over the capm) and "bottom" (the met3 plate)."""
    name = unique(name or f"mim_{w:g}x{l:g}".replace(".", "p"))
    cell = gdstk.Cell(name)
    capm = rect(cell, "capm", 0, 0, w, l)
    bottom = rect(cell, "met3", *grow(capm, 0.14))
    cut_array(cell, "via3", capm, 0.2, 0.2, 0.14)
    top = rect(cell, "met4", *capm)
    bbox = (bottom[0], bottom[1], bottom[2], bottom[3])
    return Device(cell, {"top": [top], "bottom": [bottom]}, bbox)


def kit_cell(path, name):
    """One cell of a kit GDS (with its children) as a gdstk cell, not copied into any file of ours.

    gdstk warns about every NODE record of the kit's libraries on stderr, so stderr is closed
    while it reads."""
    path = os.path.expandvars(path)
    saved = os.dup(2)
    try:
        with open(os.devnull, "w") as null:
            os.dup2(null.fileno(), 2)
            library = gdstk.read_gds(path)
    finally:
        os.dup2(saved, 2)
        os.close(saved)
    for cell in library.cells:
        if cell.name == name:
            return cell
    raise KeyError(f"{name} not in {path}")


PNP_GDS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
STDCELL_GDS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"


def write(path, top, *extra):
    """Write top and every cell it references into one GDS library."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    seen = set()
    for cell in [top, *top.dependencies(True), *extra]:
        if cell.name not in seen:
            seen.add(cell.name)
            library.add(cell)
    library.write_gds(path)


def place_at(parent, device, x, y):
    """Place device with its own origin (the lower-left corner of its diffusion) at x, y."""
    parent.add(gdstk.Reference(device.cell, (snap(x), snap(y))))
    return {name: [shift(box, x, y) for box in boxes] for name, boxes in device.terminals.items()}

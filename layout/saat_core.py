# saat_core: saat_fe, saat_sc1 and saat_ota abutted at their seams
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices as d

CHILDREN = ["saat_fe", "saat_sc1", "saat_ota"]

# core port or probed net: the child whose labelled stub carries it, and the child's name for it
PORTS = {name: ("saat_fe", name) for name in
         [f"{group}{k}" for group in ("pre", "emp", "bhi", "blo", "bcm", "tp", "tn") for k in range(4)] + ["tsh", "ib_vb"]}
PORTS.update({
    "vdd": ("saat_sc1", "vdd"),
    "vss": ("saat_sc1", "vss"),
    "vcm": ("saat_sc1", "vcm"),
    "sum1p": ("saat_sc1", "sum1p"),
    "sum1n": ("saat_sc1", "sum1n"),
    "rst1": ("saat_sc1", "rst1"),
    "x1p": ("saat_sc1", "x1p"),
    "x1n": ("saat_sc1", "x1n"),
    "ib1": ("saat_ota", "ib"),
    "cm_a": ("saat_ota", "cm_a"),
    "cm_b": ("saat_ota", "cm_b"),
})
METAL = {d.LABELS[name]: d.LAYERS[name] for name in d.LABELS}


def read(path, name):
    """The top cell of a child's GDS, with its own cells renamed apart from the other children's."""
    library = d.gdstk.read_gds(path)
    top = next(cell for cell in library.cells if cell.name == name)
    for cell in library.cells:
        if cell is not top and not cell.name.startswith(("sky130_", name)):
            cell.name = f"{name}_{cell.name}"
    return top


def outline(cell):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == d.LAYERS["boundary"]]
    (x0, y0), (x1, y1) = boxes[0]
    assert abs(x0) < 1e-6 and abs(y0) < 1e-6, f"{cell.name}: prBoundary does not start at the origin"
    return x1, y1


def stub(cell, text):
    """The labelled metal under a child's label, cut to a patch around the label."""
    found = [item for item in cell.labels if item.text == text]
    assert len(found) == 1, f"{cell.name}: {len(found)} labels {text}"
    item = found[0]
    layer = METAL[item.layer, item.texttype]
    x, y = item.origin
    window = d.gdstk.rectangle((x - 0.5, y - 0.5), (x + 0.5, y + 0.5))
    shapes = [polygon for polygon in cell.polygons
              if (polygon.layer, polygon.datatype) == layer and polygon.contain(item.origin)]
    assert shapes, f"{cell.name}: label {text} is on no metal"
    patch = d.gdstk.boolean(shapes[0], window, "and", layer=layer[0], datatype=layer[1])
    return patch, (x, y), layer


top = d.gdstk.Cell("saat_core")
folder = os.path.dirname(os.path.abspath(sys.argv[1]))
children = {name: read(os.path.join(folder, f"{name}.gds"), name) for name in CHILDREN}

# kit cells that two children both use are kept once
kit = {}
for child in children.values():
    for cell in [child, *child.dependencies(True)]:
        for reference in cell.references:
            name = reference.cell.name
            if name.startswith("sky130_"):
                reference.cell = kit.setdefault(name, reference.cell)

# fe | sc1 | ota, left to right from the origin
x = 0.0
offsets = {}
height = 0.0
for name in CHILDREN:
    child_width, child_height = outline(children[name])
    offsets[name] = x
    top.add(d.gdstk.Reference(children[name], (x, 0)))
    x = d.snap(x + child_width)
    height = max(height, child_height)
d.boundary(top, 0, 0, x, height)

# core labels on patches over the children's stubs
for port, (name, text) in PORTS.items():
    patches, (label_x, label_y), layer = stub(children[name], text)
    for patch in patches:
        patch.translate(offsets[name], 0)
        top.add(patch)
    label_layer = next(key for key, value in METAL.items() if value == layer)
    top.add(d.gdstk.Label(port, (d.snap(label_x + offsets[name]), d.snap(label_y)), layer=label_layer[0], texttype=label_layer[1]))

d.write(sys.argv[1], top)

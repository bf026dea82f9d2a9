"""SPICE netlist of kit-cell instances from a Yosys JSON netlist."""

import argparse
import json
import re
import sys

POWER = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
CONSTANT = {"0": "vss", "1": "vdd"}


def cell_pins(spice_text):
    """Port order of every .subckt in a SPICE library."""
    joined = re.sub(r"\n\+", " ", spice_text)
    pins = {}
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    return pins


def port_bits(port_name, port):
    width = len(port["bits"])
    if width == 1:
        return [port_name]
    offset = port.get("offset", 0)
    indices = range(offset, offset + width)
    if port.get("upto", 0):
        indices = reversed(indices)
    return [f"{port_name}_{index}" for index in indices]


def convert(design, library_pins, top):
    if top not in design.get("modules", {}):
        raise ValueError(f"module {top} is not in the netlist")
    module = design["modules"][top]

    names, ports = {}, []
    for port_name, port in module["ports"].items():
        for bit, name in zip(port["bits"], port_bits(port_name, port)):
            if bit in CONSTANT or bit in names:
                raise ValueError(f"port bit {name} is a constant or shares a net; insert buffers first")
            names[bit] = name
            ports.append(name)

    def net(bit):
        if bit in CONSTANT:
            return CONSTANT[bit]
        if isinstance(bit, str):
            raise ValueError(f"undefined bit {bit!r} in the netlist")
        return names.get(bit, f"n{bit}")

    lines = [f"* {top}: kit cells from synthesis", f".subckt {top} vdd vss " + " ".join(ports)]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in library_pins:
            raise ValueError(f"cell {name} is a {kind}, which the kit's SPICE does not define")
        nodes = []
        for pin in library_pins[kind]:
            if pin in POWER:
                nodes.append(POWER[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0]))
            elif cell.get("port_directions", {}).get(pin, "output") == "output":
                nodes.append(f"open_{index}_{pin.lower()}")
            else:
                raise ValueError(f"input {pin} of cell {name} is not connected")
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("library")
    parser.add_argument("output")
    parser.add_argument("--top", default="saat_ctrl")
    arguments = parser.parse_args()
    try:
        with open(arguments.netlist) as handle:
            design = json.load(handle)
        with open(arguments.library) as handle:
            library_pins = cell_pins(handle.read())
        text = convert(design, library_pins, arguments.top)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        sys.exit(f"spice_netlist: {error}")
    with open(arguments.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()

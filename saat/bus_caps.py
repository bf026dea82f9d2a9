"""The wiring capacitance of the two transfer buses in the extracted core, read after int1_settle.

Every transfer charges both buses from ground to the summing nodes' common mode, so a difference
between them is a differential charge in every cycle (4.7 fF cost 0.0006 to 0.001 in the loop's mu).
The script sums every extracted capacitor on each bus inside saat_core and prints both and their
difference. It fails when the core is not the extracted one or a bus has no capacitor.
"""

import os
import re
import sys
from pathlib import Path

BUSES = {"p": "xfe_bus_p", "n": "xfe_bus_n"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
VALUE = re.compile(r"^([-+0-9.eE]+)([fpna]?)f?$", re.I)


def farads(word):
    match = VALUE.match(word)
    if not match:
        raise ValueError(f"capacitor value {word!r} is not a number")
    return float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0)


def core_lines(text):
    """The lines of the saat_core subcircuit, with continuation lines joined."""
    lines, inside = [], False
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "saat_core":
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(words)
    raise ValueError("no saat_core subcircuit in the run's netlist")


def bus_farads(text):
    """The summed extracted capacitance on each transfer bus of saat_core, in farads."""
    total = {side: 0.0 for side in BUSES}
    count = {side: 0 for side in BUSES}
    for words in core_lines(text):
        if not words[0].lower().startswith("c") or len(words) < 4:
            continue
        for side, net in BUSES.items():
            if net in words[1:3]:
                total[side] += farads(words[3])
                count[side] += 1
    for side, net in BUSES.items():
        if count[side] == 0:
            sys.exit(f"no extracted capacitor on {net}: the core in this run is not the extracted one")
    return total


def main():
    total = bus_farads((Path(os.environ["SIGNOFF_DIR"]) / "cells.spice").read_text())
    print(f"bus_p_ff = {1e15 * total['p']:.4f}")
    print(f"bus_n_ff = {1e15 * total['n']:.4f}")
    print(f"bus_split_ff = {1e15 * (total['p'] - total['n']):.4f}")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Sizes of saat_ota from the gm/ID tables, for 100 nA sunk from ib."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table  # noqa: E402

GRID = 0.01
MIN_WIDTH = 0.42
REFERENCE = 100e-9
UNIT = 25e-9
THERMAL_VOLTAGE = 0.0265


def snap(width):
    """Width rounded to the kit grid, never below the minimum."""
    return max(MIN_WIDTH, round(width / GRID) * GRID)


def units(current):
    """Number of 25 nA unit devices that carry a current."""
    count = current / UNIT
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise ValueError(f"{current * 1e9:g} nA is not a whole number of {UNIT * 1e9:g} nA units")
    return round(count)


def headroom(diode_density, cascode_density, slope=1.5):
    """Weak-inversion voltage between a bias diode and a cascode gate, from their current densities per square."""
    if diode_density <= 0 or cascode_density <= 0:
        raise ValueError("current densities must be positive")
    return slope * THERMAL_VOLTAGE * math.log(diode_density / cascode_density)


def main():
    pair = Table("pfet_01v8_lvt")
    pfet = Table("pfet_01v8")
    nfet = Table("nfet_01v8")
    nlvt = Table("nfet_01v8_lvt")

    # branch currents
    tail = 2.5 * REFERENCE
    branch = tail / 2
    sink = tail / 2 + branch
    bias = UNIT

    # input pair in four fingers a side, L=4 for gain
    pair_length, pair_gmid, fingers = 4.0, 17, 4
    finger_width = snap(pair.width_for(pair_length, pair_gmid, branch / fingers))
    density, gain, transit, vgs = pair.at_gmid(pair_length, pair_gmid)
    print(f"input pair: gm {pair_gmid * branch * 1e6:.2f} uS a side, intrinsic gain {gain:.0f}, vsg {vgs:.2f} V")

    # mirrors are built of identical units, because the kit bins its models by width
    pmos_unit = (1.0, 8.0)
    nmos_unit = (0.5, 8.0)
    _, pgain, _, pvgs = pfet.at_gmid(pmos_unit[1], 14)
    print(f"PMOS unit w={pmos_unit[0]} l={pmos_unit[1]}: {UNIT / pmos_unit[0] * 1e9:.0f} nA/um, gm/ID 14 needs "
          f"{pfet.width_for(pmos_unit[1], 14, UNIT):.2f} um, vsg {pvgs:.2f} V")
    print(f"NMOS unit w={nmos_unit[0]} l={nmos_unit[1]}: gm/ID 20 needs {nfet.width_for(nmos_unit[1], 20, UNIT):.2f} um")
    print(f"units: ib diode {units(REFERENCE)}, tail {units(tail)}, top source {units(branch)} a side, "
          f"sink {units(sink)} a side, bias branches {units(bias)} each")

    # Cascodes in weak inversion, biased by long diodes at a much higher density. The n cascode's
    # gate area loads the folding nodes, so it stays short enough for 60 degrees in hold.
    ncascode = (10.0, 2.5)
    pcascode = (20.0, 0.5)
    ndiode = (MIN_WIDTH, 20.0)
    pdiode = (MIN_WIDTH, 20.0)
    nratio = (bias / (ndiode[0] / ndiode[1])) / (branch / (ncascode[0] / ncascode[1]))
    pratio = (bias / (pdiode[0] / pdiode[1])) / (branch / (pcascode[0] / pcascode[1]))
    _, ngain, _, _ = nlvt.at_gmid(ncascode[1], 22)
    print(f"n cascode w={ncascode[0]} l={ncascode[1]} (lvt, intrinsic gain {ngain:.0f}): density ratio {nratio:.0f}, "
          f"{headroom(nratio, 1):.2f} V plus the threshold step from lvt to the regular diode")
    print(f"p cascode w={pcascode[0]} l={pcascode[1]}: density ratio {pratio:.0f}, about {headroom(pratio, 1):.2f} V "
          f"across the top sources")

    print()
    print(f"input finger   pfet_01v8_lvt w={finger_width:.2f} l={pair_length:g}")
    print(f"PMOS unit      pfet_01v8     w={pmos_unit[0]:g} l={pmos_unit[1]:g}")
    print(f"NMOS unit      nfet_01v8     w={nmos_unit[0]:g} l={nmos_unit[1]:g}")
    print(f"n cascode      nfet_01v8_lvt w={ncascode[0]:g} l={ncascode[1]:g}")
    print(f"p cascode      pfet_01v8     w={pcascode[0]:g} l={pcascode[1]:g}")
    print(f"n bias diode   nfet_01v8     w={ndiode[0]:g} l={ndiode[1]:g}")
    print(f"p bias diode   pfet_01v8     w={pdiode[0]:g} l={pdiode[1]:g}")


if __name__ == "__main__":
    main()

"""Sizes of saat_bias from the gm/ID tables."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table  # noqa: E402

CORE_CURRENT = 30e-9
RATIO = 8
OTA_CURRENT = 100e-9
OTA2_CURRENT = 45e-9
VB_CURRENT = 10e-9
STRING_CURRENT = 30e-9
LEVEL_SHIFT_CURRENT = 10e-9
VCM = 0.70
BUFFER_CURRENT = 130e-9

# res_high_po body sheet resistance and head resistance of one segment
SHEET = 325.0
HEAD = 345.8
SEGMENT_WIDTH = 0.35
SEGMENT_LENGTH = 200.0


def vgs_at(table, length, density):
    row = table._row(length)
    per_um = table.id[row] / table.width
    return float(np.interp(np.log(density), np.log(per_um), table.vgs))


def density_at(table, length, vgs):
    row = table._row(length)
    return float(np.interp(vgs, table.vgs, table.id[row] / table.width))


def grid(value):
    return round(value, 2)


def main():
    nfet, pfet = Table("nfet_01v8"), Table("pfet_01v8_lvt")
    sizes = {}

    # core pair in weak inversion
    sizes["mna"] = grid(nfet.width_for(4, 23, CORE_CURRENT))
    density = CORE_CURRENT / sizes["mna"]
    delta = vgs_at(nfet, 4, density) - vgs_at(nfet, 4, density / RATIO)
    # The wide side's source sits at the resistor voltage, and body effect takes about 0.17 of it back.
    resistor_voltage = delta / 1.17
    resistance = resistor_voltage / CORE_CURRENT
    weff = SEGMENT_WIDTH - 0.001 - 0.0672 * (0.69 - SEGMENT_WIDTH)
    segment = SHEET * (SEGMENT_LENGTH + 0.247) / weff + HEAD / (weff + 0.1558)
    segments = int(resistance / segment)

    # mirrors and outputs
    sizes["mpa"] = grid(pfet.width_for(4, 17.5, CORE_CURRENT))
    # The output drains sit near 1.4 V against 0.47 V at mna, which adds about a third at L = 4.
    sizes["mo"] = grid(sizes["mna"] * OTA_CURRENT / CORE_CURRENT * 0.75)
    # The second OTA runs on less than half the first one's current, to stay within its budget.
    sizes["mo2"] = grid(sizes["mna"] * OTA2_CURRENT / CORE_CURRENT * 0.75)
    sizes["mvb"] = grid(sizes["mpa"] * VB_CURRENT / CORE_CURRENT)
    sizes["mps"] = grid(sizes["mpa"] * STRING_CURRENT / CORE_CURRENT)
    sizes["mnk"] = grid(sizes["mna"] * LEVEL_SHIFT_CURRENT / CORE_CURRENT)

    # vcm reference: a long stack near the zero-tempco point, 25 mV under vcm for the buffer offset
    stack_width = 0.55
    stack_density = density_at(nfet, 8, VCM - 0.025)
    # Body effect in the upper elements makes a series stack conduct like one device 1.4 times its length.
    stack_count = round(stack_width * stack_density / (STRING_CURRENT - LEVEL_SHIFT_CURRENT) / 1.4)

    # class-AB buffer. The followers carry about 0.7 of their mirror ratio at the operating point,
    # so the ratios are scaled up by 1.4.
    sizes["mn1"], sizes["mp1"] = 1.0, 1.0
    sizes["mn2"] = grid(sizes["mn1"] * round(BUFFER_CURRENT / STRING_CURRENT * 1.4))
    sizes["mp2"] = grid(sizes["mp1"] * round(BUFFER_CURRENT / LEVEL_SHIFT_CURRENT * 1.4))

    print(f"core: {CORE_CURRENT * 1e9:.0f} nA, dVgs {delta * 1e3:.1f} mV, R {resistance / 1e6:.2f} MOhm "
          f"= {segments} segments of {segment / 1e3:.0f} kOhm (w={SEGMENT_WIDTH}, l={SEGMENT_LENGTH})")
    print(f"vcm stack: {stack_count} x nfet_01v8 w={stack_width} l=8")
    for name, width in sizes.items():
        print(f"{name}: w={width}")
    if not 10 <= segments <= 16 or not 4 <= stack_count <= 8:
        sys.exit("sizes left the range the netlist was drawn for")


if __name__ == "__main__":
    main()

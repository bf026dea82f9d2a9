"""Sizes of the saat_fe capacitors and switches, checked at the slow and fast corners."""

import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table  # noqa: E402

KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# MIM capacitor: 2 fF/um2, each side grows by 0.15 um (kit parameters sw_cap_mim_ca, sw_cap_mim_dw)
MIM_DENSITY = 2e-15
MIM_GROWTH = 0.15
GRID = 0.01

CS = 490e-15
HALF_PERIOD = 0.5 / 32768
VDD_SLOW = 1.62
VCM = 0.72
SHARE_LEVEL = 0.65          # highest mean of the top plates at a transfer, slow corner
WELL_CAP = 10e-15           # PNP well (cjc 6.3 fF), switch drains and wiring
VB = 0.70                   # highest VB, slow corner
VB_DIP = 15e-3              # allowed dip when four wells step from ground to VB
SLOW_DERATE = 2.0           # tables are tt, 35 C; ss at 0 C near threshold is about this much weaker
BODY_SHIFT = 0.2            # threshold rise of an NMOS whose source sits near 0.7 V
SUM_DRIFT = 0.02            # summing node away from ground when the transfer switches are off
SUM_BUDGET = 100e-15        # net leakage allowed on sum1p against sum1n at fast, 70 C


def snap(value):
    return round(math.ceil(value / GRID - 1e-9) * GRID, 2)


def mim_side(capacitance):
    return round(math.sqrt(capacitance / MIM_DENSITY) - MIM_GROWTH, 2)


def resistance_per_um(device, length, vgs):
    """Triode resistance of a 1 um wide device, taken as 1/gm in saturation at the same VGS."""
    table = Table(device)
    row = table._row(length)
    gm = float(table.gm[row][abs(table.vgs - vgs).argmin()]) / table.width
    return 1 / gm


# name, device, L, gate drive above the source in V, largest on-resistance at slow in ohm, reason
SWITCHES = [
    ("pre", "pfet_g5v0d10v5", 1.0, VDD_SLOW, 1e6,
     "precharge well inside a half-period, L=1 for leakage"),
    ("emp", "nfet_g5v0d10v5", 0.5, VDD_SLOW, 1e6,
     "empties 0.6 V to microvolts within a half-period"),
    ("tsh", "nfet_01v8", 0.15, VDD_SLOW - SHARE_LEVEL - BODY_SHIFT, 100e3,
     "two in series share the top plates in well under 1 us"),
    ("tp, tn", "nfet_01v8", 0.15, VDD_SLOW, 25e3,
     "two in series far below the integrator's time constant, and L=0.15 leaks least of the thin devices"),
    ("bcm", "nfet_01v8", 0.15, VDD_SLOW, 30e3,
     "bottom plate back at ground within 20 ns of a window edge"),
    ("middle", "nfet_01v8", 0.15, VDD_SLOW, 30e3,
     "holds the stack's middle near ground while a window start drags the bottom plate below it"),
]
MINIMUM_WIDTH = {"pfet_g5v0d10v5": 0.42, "nfet_g5v0d10v5": 0.42, "nfet_01v8": 0.42,
                 "pfet_01v8_lvt": 0.42, "pfet_01v8": 0.42}


def size_switches(switches=SWITCHES, resistance=resistance_per_um):
    """{name: (device, W, L, estimated on-resistance at slow, limit, reason)}, W at least the minimum."""
    sizes = {}
    for name, device, length, drive, limit, reason in switches:
        per_um = SLOW_DERATE * resistance(device, length, drive)
        width = max(MINIMUM_WIDTH[device], snap(per_um / limit))
        sizes[name] = (device, width, length, per_um / width, limit, reason)
    return sizes


def dummy_width(devices, width):
    """Width at the same L that matches the channel area and gate edge of `devices` switches."""
    if not (devices >= 1 and width > 0):
        raise ValueError(f"need at least one device of positive width, got {devices} x {width}")
    return snap(devices * width)


def check_deck(sizes, corner, temp, vdd):
    """One ngspice run: on-resistance of each switch near its working level, and off leakage."""
    lines = [f"* saat_fe switch check at {corner}", f".lib {KIT_LIB} {corner}", f".temp {temp}",
             ".option gmin=1e-15", f"vdd vdd 0 {vdd}", f"vcm vcm 0 {VCM}"]
    cases = {
        # name: (drain, gate, source, bulk, drain level, source level) when on, then off
        "pre": ("vdd", "0", "vdd", "vdd", vdd - 0.01, None, "vdd", 0.45),
        "emp": ("0", "vdd", "0", "0", 0.01, None, "vcm", 0.45),
        "tsh": ("0", "vdd", "0", "0", SHARE_LEVEL + 0.01, SHARE_LEVEL, "vcm", 0.35),
        "tp, tn": ("0", "vdd", "0", "0", 0.01, None, "0", SUM_DRIFT),
        "bcm": ("0", "vdd", "0", "0", 0.01, None, "0", SUM_DRIFT),
        "middle": ("0", "vdd", "0", "0", 0.01, None, "0", SUM_DRIFT),
    }
    probes = []
    for index, (name, (device, width, length, *_)) in enumerate(sizes.items()):
        _, gate_on, source_on, bulk, drain_on, source_level, source_off, drain_off = cases[name]
        gate_off = "vdd" if gate_on == "0" else "0"
        area, perimeter = 0.29 * width, 2 * width + 0.58
        geometry = f"w={width} l={length} ad={area:.4f} as={area:.4f} pd={perimeter:.4f} ps={perimeter:.4f}"
        if source_level is not None:
            lines.append(f"vs{index} s{index} 0 {source_level}")
            source_on = f"s{index}"
        lines += [f"vd{index} d{index} 0 {drain_on}",
                  f"xon{index} d{index} {gate_on} {source_on} {bulk} sky130_fd_pr__{device} {geometry}",
                  f"vl{index} l{index} 0 {drain_off}",
                  f"xoff{index} l{index} {gate_off} {source_off} {bulk} sky130_fd_pr__{device} {geometry}"]
        probes.append(index)
    lines.append(".control")
    lines.append("op")
    for index in probes:
        lines.append(f"let r{index} = 0.01/abs(i(vd{index}))")
        lines.append(f"let k{index} = 1e15*i(vl{index})")
        lines.append(f"echo result {index} $&r{index} $&k{index}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_check(sizes, corner, temp, vdd):
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        Path(folder, "check.sp").write_text(check_deck(sizes, corner, temp, vdd))
        done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"switch check at {corner} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return parse_results(done.stdout, len(sizes))


def parse_results(text, count):
    """{index: (on-resistance in ohm, off leakage into the drain in fA)} from the check's log."""
    results = {}
    for line in text.splitlines():
        if line.startswith("result "):
            fields = line.split()
            if len(fields) != 4:
                raise ValueError(f"garbled result line: {line!r}")
            index, resistance, leakage = int(fields[1]), float(fields[2]), float(fields[3])
            if not resistance > 0:
                raise ValueError(f"on-resistance of switch {index} is not positive: {line!r}")
            results[index] = (resistance, leakage)
    if sorted(results) != list(range(count)):
        raise ValueError(f"expected results for {count} switches, found {sorted(results)}")
    return results


def summing_leakage_per_mv(leakage_fa, switches=4, drift=SUM_DRIFT):
    """Net leakage on a summing node in fA per mV of offset, from one switch's leakage at the drift level."""
    if not abs(leakage_fa) > 0:
        raise ValueError(f"transfer switch leakage must be a nonzero number, got {leakage_fa}")
    return switches * abs(leakage_fa) / (drift * 1e3)


def main():
    print(f"Cs: cap_mim_m3_1 w = l = {mim_side(CS)} um")
    reservoir = 4 * WELL_CAP * VB / VB_DIP
    print(f"VB reservoir: {reservoir * 1e12:.2f} pF needed, cap_mim_m3_1 w = l = {mim_side(2e-12)} um for 2 pF")

    sizes = size_switches()
    slow = run_check(sizes, "ss", 0, VDD_SLOW)
    fast = run_check(sizes, "ff", 70, 1.98)
    print(f"{'switch':8} {'device':16} {'W':>6} {'L':>5} {'R table':>9} {'R slow':>9} {'limit':>9} {'off, fast':>10}")
    for index, (name, (device, width, length, estimate, limit, reason)) in enumerate(sizes.items()):
        measured, leakage = slow[index][0], fast[index][1]
        print(f"{name:8} {device:16} {width:6.2f} {length:5.2f} {estimate / 1e3:7.1f} k "
              f"{measured / 1e3:7.1f} k {limit / 1e3:7.0f} k {leakage:7.1f} fA   {reason}")
        if measured > limit:
            sys.exit(f"{name}: {measured / 1e3:.1f} kohm at slow is above its limit")

    # settling at slow: precharge, top-plate short, bottom plate to ground and to sum1
    names = list(sizes)
    for label, resistance in (("precharge", slow[0][0]),
                              ("top-plate short", 2 * slow[names.index("tsh")][0]),
                              ("bottom plate to ground", slow[names.index("bcm")][0]),
                              ("transfer to sum1", 2 * slow[names.index("tp, tn")][0])):
        tau = resistance * CS
        print(f"{label}: time constant {tau * 1e9:.0f} ns, {HALF_PERIOD / tau:.0f} of them in a half-period")

    # two short devices in each unit, given back by one dummy on the centre
    device, width, length, *_ = sizes["tsh"]
    print(f"short dummy: {device} W = {dummy_width(8, width)} L = {length}, "
          f"the channel charge of the eight short devices")

    # four transfer switches on each summing node
    per_mv = summing_leakage_per_mv(fast[names.index("tp, tn")][1])
    print(f"sum1 leakage at fast: {per_mv:.1f} fA per mV between sum1p and sum1n, "
          f"{SUM_BUDGET * 1e15 / per_mv:.1f} mV reaches the {SUM_BUDGET * 1e15:.0f} fA budget")


if __name__ == "__main__":
    main()

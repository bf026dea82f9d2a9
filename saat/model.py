"""Runs of the real-number model: its parameter file, its scripts of tester steps and their readings."""

import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "model_tb"

GLOBAL_KEYS = ["cs_f", "cint1_f", "cs2_f", "cint2_f", "cff_f"]
POINT_KEYS = ["temp_c", "z_residue_v", "sum_leak_a", "cmp_offset_v"]
OTA_KEYS = {"ota1": ["offset_v", "gain", "ugf_hz", "noise_v2"], "ota2": ["gain", "ugf_hz"]}
UNIT_KEYS = ["c_node_f", "cs_f", "precharge_v", "hold_shift_s_v", "hold_shift_l_v"]


def write_params(params, path):
    """The model's parameter file from the block benches' figures, one 'point unit name value value' a line."""
    lines = [f"# corner {params.get('corner', '?')}, seed {params.get('seed', '?')}"]
    for key in GLOBAL_KEYS:
        lines.append(f"-1 -1 {key} {float(params[key]):.12e} 0")
    for p, point in enumerate(params["points"]):
        for key in POINT_KEYS:
            lines.append(f"{p} -1 {key} {float(point[key]):.12e} 0")
        for ota, keys in OTA_KEYS.items():
            for key in keys:
                lines.append(f"{p} -1 {ota}_{key} {float(point[ota][key]):.12e} 0")
        if len(point["units"]) != 4:
            raise ValueError(f"point {p} has {len(point['units'])} units, not 4")
        for u, unit in enumerate(point["units"]):
            for key in UNIT_KEYS:
                lines.append(f"{p} {u} {key} {float(unit[key]):.12e} 0")
            for v, i in zip(unit["v"], unit["i"], strict=True):
                lines.append(f"{p} {u} iv {float(v):.9e} {float(i):.9e}")
    Path(path).write_text("\n".join(lines) + "\n")


def run(params_file, steps, folder, name="model", binary=BINARY, timeout=120):
    """Run a script of steps on the model; returns what it printed. A failed run raises."""
    binary = Path(binary)
    if not binary.exists():
        raise FileNotFoundError(f"{binary} is missing: run 'make model' first")
    folder = Path(folder)
    script = folder / f"{name}.steps"
    # each step carries a number, as the testbench reads two fields a line
    script.write_text("\n".join(step if " " in step else f"{step} 0" for step in steps + ["end"]) + "\n")
    done = subprocess.run([str(binary), f"+params={Path(params_file).resolve()}", f"+script={script.resolve()}"],
                          cwd=folder,
                          capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "%Error" in done.stdout + done.stderr:
        raise RuntimeError(f"the model failed on {name}:\n{(done.stdout + done.stderr)[-2000:]}")
    return done.stdout


def readings(output):
    """(label, temp in C, ready, err, calibration) of each reading that a run printed."""
    found = re.findall(r"^reading (\S+) temp=(-?\d+) ready=(\d) err=(\d) calibration=(\d)$", output, re.M)
    if not found:
        raise ValueError("the model printed no reading")
    return [(label, int(temp) / 256, int(ready), int(err), int(cal)) for label, temp, ready, err, cal in found]


def decoded(output):
    """bits, x1, x2 state, VBE(t) and dVBE that a decode step printed."""
    values = {}
    for key in ("bits", "x1", "x2_state", "vbe_t", "dvbe"):
        match = re.search(rf"^{key} = (\S+)$", output, re.M)
        if match is None:
            raise ValueError(f"the model printed no {key}")
        values[key] = match.group(1)
    if not re.fullmatch(r"[01]+", values["bits"]):
        raise ValueError(f"the bits are garbled: {values['bits']}")
    bits = np.array([int(b) for b in values["bits"]])
    return bits, *(float(values[key]) for key in ("x1", "x2_state", "vbe_t", "dvbe"))


def diode_unit(temp_c, saturation=1e-17, ideality=1.0, cs=490e-15, grid=(0.25, 0.95, 141)):
    """A unit with an ideal diode and no other effect, for tests and known answers."""
    thermal = 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
    v = np.linspace(*grid)
    return {"v": v, "i": saturation * np.exp(v / (ideality * thermal)), "c_node_f": cs, "cs_f": cs,
            "precharge_v": 1.8, "hold_shift_s_v": 0.0, "hold_shift_l_v": 0.0}


def ideal_params(temps_c=(35.0,), cs=490e-15):
    """Parameters of an ideal loop: ideal diodes, exact capacitor ratios, no offset, huge gain."""
    points = []
    for temp in temps_c:
        points.append({"temp_c": temp, "z_residue_v": 0.0, "sum_leak_a": 0.0, "cmp_offset_v": 0.0,
                       "ota1": {"offset_v": 0.0, "gain": 1e12, "ugf_hz": 1e9, "noise_v2": 0.0},
                       "ota2": {"gain": 1e12, "ugf_hz": 1e9},
                       "units": [diode_unit(temp, cs=cs) for _ in range(4)]})
    return {"corner": "ideal", "seed": 0, "cs_f": cs, "cint1_f": 2 * cs, "cs2_f": 250e-15,
            "cint2_f": 500e-15, "cff_f": 500e-15, "points": points}

"""The model's parameters from the block benches, at one corner and seed, in three ngspice sessions in turn.

As a bench of its own (block_params) it also prints the front-end that the parameters predict at the
run's temperature, to set beside fe_slope at the same corner.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from saat import model, runs

# capacitors of the loop as drawn; the units' own Cs and node capacitance are measured
CS = 490e-15
CINT1 = 980e-15
CS2 = 100e-15
CINT2 = 200e-15
CFF = 200e-15

POINT_LINE = re.compile(r"^point (\d+) (\w+) (.+)$", re.M)


def deck_for(name, temps, noise=False):
    """A bench deck with the run's temperature points, and the noise run where it is asked for."""
    text = (runs.ROOT / "benches" / name).read_text()
    default = "set temps = ( 35 )"
    if default not in text:
        raise ValueError(f"{name} no longer holds its temperature line")
    text = text.replace(default, "set temps = ( " + " ".join(f"{t:g}" for t in temps) + " )")
    if noise:
        if "set with_noise = 0" not in text:
            raise ValueError(f"{name} has no noise switch")
        text = text.replace("set with_noise = 0", "set with_noise = 1")
    return text


def rising_grid(v, i):
    """The part of an I(V) sweep below the top where the current rises, as the model needs it."""
    keep = len(v) - 1
    while keep > 0 and 0 < i[keep - 1] < i[keep]:
        keep -= 1
    if len(v) - keep < 20:
        raise ValueError(f"the emitter current rises over only {len(v) - keep} points of the sweep")
    return v[keep:], i[keep:]


def check_diode(v, i, temp):
    """The sweep must show a junction: ideality near one where the windows end, or the bench is broken."""
    window = (i > 1e-11) & (i < 1e-8)
    if window.sum() < 3:
        raise ValueError(f"at {temp} C the emitter current never passes from 10 pA to 10 nA")
    thermal = 1.380649e-23 * (temp + 273.15) / 1.602176634e-19
    ideality = np.diff(v[window]) / (thermal * np.diff(np.log(i[window])))
    if not np.all((ideality > 0.95) & (ideality < 1.2)):
        raise ValueError(f"at {temp} C the emitter's ideality is {ideality.min():.3f} to {ideality.max():.3f}")


def check_ota(figures, name, temp):
    """An OTA whose operating point is not the working one has no gain, and its UGF was never found."""
    if not figures["gain"] > 100:
        raise ValueError(f"at {temp} C the {name} OTA's gain is {figures['gain']:g}, so its operating point is wrong")
    if not figures["ugf_hz"] > 0:
        raise ValueError(f"at {temp} C the {name} OTA's gain never crossed one")


def values_of(text, k, name, count):
    """The numbers that the deck echoed for one point and name."""
    found = [line for point, key, line in POINT_LINE.findall(text) if int(point) == k and key == name]
    if len(found) != 1:
        raise ValueError(f"point {k}: {len(found)} lines of {name}, not one")
    numbers = [float(word) for word in found[0].split()]
    if len(numbers) != count or not np.all(np.isfinite(numbers)):
        raise ValueError(f"point {k}: {name} is {found[0]!r}")
    return numbers


def measure(folder, temps, noise=False):
    """Run the block benches at these temperatures and return the model's parameters."""
    folder = Path(folder)
    temps = [float(t) for t in temps]
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs.link(folder, "cells", runs.ROOT / "cells")
    # One session at a time: signoff gives each command one core, and three sessions side by side
    # in every model run starved loop64 of its core until it ran out of time. Each session is a deck,
    # with its text where the run's temperatures are written into it.
    sessions = (("model_params", deck_for("model_params.sp", temps, noise)),
                ("model_fe", deck_for("model_fe.sp", temps)),
                ("model_cmp", None))
    texts = {}
    for name, written in sessions:
        deck = f"{name}.sp"
        if written is not None:
            deck = f"{name}_run.sp"
            (folder / deck).write_text(written)
        texts[name] = runs.finish(*runs.start(deck, folder, name, copy=written is None, yielding=True),
                                  name, folder)
    text = texts["model_params"] + texts["model_fe"]
    cmp_offset = runs.printed(texts["model_cmp"], "offset_v")
    # model_fe empties the units at its first point only
    z_residue = values_of(text, 0, "z_residue_v", 1)[0]

    points = []
    for k, temp in enumerate(temps):
        sweep = np.loadtxt(folder / f"model_iv_{k}", ndmin=2)
        sweep = sweep[np.argsort(sweep[:, 0])]
        if sweep.shape[1] != 8:
            raise ValueError(f"model_iv_{k} has {sweep.shape[1]} columns, not 8")
        c_node = values_of(text, k, "c_node_f", 4)
        shift_s = values_of(text, k, "hold_shift_s_v", 4)
        units = []
        for u in range(4):
            v, i = rising_grid(sweep[:, 2 * u], sweep[:, 2 * u + 1])
            check_diode(v, i, temp)
            units.append({"v": v, "i": i, "c_node_f": c_node[u], "cs_f": CS, "precharge_v": vdd,
                          "hold_shift_s_v": shift_s[u], "hold_shift_l_v": shift_s[u]})
        ota1 = {"offset_v": values_of(text, k, "ota1_offset_v", 1)[0],
                "gain": values_of(text, k, "ota1_gain", 1)[0],
                "ugf_hz": values_of(text, k, "ota1_ugf_hz", 1)[0],
                "noise_v2": values_of(text, k, "ota1_noise_v2", 1)[0]}
        ota2 = {"gain": values_of(text, k, "ota2_gain", 1)[0],
                "ugf_hz": values_of(text, k, "ota2_ugf_hz", 1)[0]}
        check_ota(ota1, "first", temp)
        check_ota(ota2, "second", temp)
        points.append({
            "temp_c": temp,
            "z_residue_v": z_residue,
            "sum_leak_a": values_of(text, k, "sum_leak_a", 1)[0],
            "cmp_offset_v": cmp_offset,
            "ota1": ota1,
            "ota2": ota2,
            "units": units,
        })
    return {"corner": os.environ.get("SIGNOFF_CORNER", "?"), "seed": os.environ.get("SIGNOFF_SEED", "?"),
            "cs_f": CS, "cint1_f": CINT1, "cs2_f": CS2, "cint2_f": CINT2, "cff_f": CFF, "points": points}


def main():
    folder = runs.run_folder()
    temp = float(os.environ["SIGNOFF_TEMP"])
    values = measure(folder, [temp])
    model.write_params(values, folder / "model_params.txt")
    point = values["points"][0]
    print(f"ota1_offset_mv = {1000 * point['ota1']['offset_v']:.4f}")
    print(f"sum_leak_pa = {1e12 * point['sum_leak_a']:.4f}")
    print(f"z_residue_mv = {1000 * point['z_residue_v']:.4f}")
    print(f"cmp_offset_mv = {1000 * point['cmp_offset_v']:.4f}")
    print(f"ota1_gain_db = {20 * np.log10(point['ota1']['gain']):.2f}")

    # the front-end that the model's window integration predicts, to set beside fe_slope
    output = model.run(folder / "model_params.txt", ["reset 0", "decode 8"], folder, "front")
    bits, x1, x2, vbe, dvbe = model.decoded(output)
    print(f"vbe_t_mv = {1000 * vbe:.4f}")
    print(f"dvbe_mv = {1000 * dvbe:.4f}")
    print(f"mu_front = {2 * dvbe / vbe:.6f}")
    print(f"cpu_s = {runs.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

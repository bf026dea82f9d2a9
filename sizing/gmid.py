"""gm/ID tables of the kit's MOSFETs, swept by ngspice at typical, 35 C.

Run as a script to (re)build build/gmid/<device>.npz; import it for lookups.
"""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

# device: (polarity, lengths in um)
DEVICES = {
    "nfet_01v8": (+1, [0.15, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "pfet_01v8": (-1, [0.15, 0.3, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "nfet_01v8_lvt": (+1, [0.15, 0.3, 0.5, 1.0, 2.0, 2.5, 4.0, 8.0]),
    "pfet_01v8_lvt": (-1, [0.35, 0.5, 1.0, 2.0, 4.0, 8.0]),
    "nfet_g5v0d10v5": (+1, [0.5, 1.0, 2.0, 4.0]),
    "pfet_g5v0d10v5": (-1, [0.5, 1.0, 2.0, 4.0]),
}
WIDTH = 2.0
VDS = 0.6
QUANTITIES = ("id", "gm", "gds", "cgg")


def deck(device, lengths, temp):
    polarity = DEVICES[device][0]
    lines = [f"* gm/ID sweep of {device}", f".lib {KIT_LIB} tt", f".temp {temp}",
             f"vg g 0 0", f"vd d 0 {polarity * VDS}"]
    saves = []
    for index, length in enumerate(lengths):
        diffusion = 0.29 * WIDTH
        lines.append(f"x{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
                     f"ad={diffusion:.3f} as={diffusion:.3f} pd={2 * WIDTH + 0.58:.3f} ps={2 * WIDTH + 0.58:.3f}")
        saves += [f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]" for quantity in QUANTITIES]
    lines += [".control", "save " + " ".join(saves), f"dc vg 0 {polarity * 1.8} {polarity * 0.005}",
              "wrdata table.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, folder, temp=35):
    polarity, lengths = DEVICES[device]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    (folder / "sweep.sp").write_text(deck(device, lengths, temp))
    done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "table.txt").exists():
        raise RuntimeError(f"ngspice failed on {device}: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    raw = np.loadtxt(folder / "table.txt")
    # wrdata writes (sweep, value) pairs for every vector
    values = raw[:, 1::2].reshape(len(raw), len(lengths), len(QUANTITIES))
    vgs = np.abs(raw[:, 0])
    table = {quantity: np.abs(values[:, :, index]).T for index, quantity in enumerate(QUANTITIES)}
    return dict(vgs=vgs, length=np.array(lengths), width=WIDTH, vds=VDS, **table)


def build(devices, out=TABLES):
    out.mkdir(parents=True, exist_ok=True)
    for device in devices:
        table = sweep(device, out / f"run_{device}")
        np.savez(out / f"{device}.npz", **table)
        print(f"{device}: {len(table['length'])} lengths, {len(table['vgs'])} points")


class Table:
    """Lookups in one device's sweep, per um of width."""

    def __init__(self, device, folder=TABLES):
        path = folder / f"{device}.npz"
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: run 'make gmid' first")
        data = np.load(path)
        self.device = device
        self.vgs, self.lengths, self.width = data["vgs"], data["length"], float(data["width"])
        self.id, self.gm, self.gds, self.cgg = (data[name] for name in QUANTITIES)

    def _row(self, length):
        matches = np.flatnonzero(np.isclose(self.lengths, length))
        if not len(matches):
            raise ValueError(f"{self.device} was swept at L = {list(self.lengths)} um, not {length}")
        return matches[0]

    def at_gmid(self, length, gm_id):
        """(current density A/um, intrinsic gain gm/gds, transit frequency Hz, vgs) at a gm/ID on the moderate-to-weak side."""
        row = self._row(length)
        ratio = self.gm[row] / np.maximum(self.id[row], 1e-30)
        # The binned models give a gm/ID with humps, so take the crossing nearest strong inversion.
        above = np.flatnonzero((ratio >= gm_id) & (self.id[row] > 1e-13))
        if not len(above) or above[-1] + 1 >= len(ratio):
            raise ValueError(f"gm/ID {gm_id} is outside {ratio.min():.1f} to {ratio.max():.1f} for {self.device} L={length}")
        lower, upper = above[-1], above[-1] + 1
        share = (ratio[lower] - gm_id) / (ratio[lower] - ratio[upper])

        def pick(values):
            return float(values[lower] + share * (values[upper] - values[lower]))

        density = pick(self.id[row]) / self.width
        gain = pick(self.gm[row] / np.maximum(self.gds[row], 1e-30))
        transit = pick(self.gm[row] / (2 * np.pi * np.maximum(self.cgg[row], 1e-30)))
        return density, gain, transit, pick(self.vgs)

    def width_for(self, length, gm_id, current):
        """Width in um that carries current at the given gm/ID."""
        return current / self.at_gmid(length, gm_id)[0]


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("devices", nargs="*", default=list(DEVICES))
    arguments = parser.parse_args()
    try:
        build(arguments.devices)
    except (RuntimeError, KeyError) as error:
        sys.exit(str(error))

"""Calibration residue of a sign-off run's model_cal seeds, with averaged readings and a drift correction.

usage: python3 model/cal_drift.py RUN_FOLDER [READINGS]
"""

import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from saat import model  # noqa: E402
from saat.model_runs import DUTIES, READY_LIMIT  # noqa: E402

ENDS = ((0, 1), (1, 0))
SLOPES = (0.0, -0.02, -0.035, -0.05)


def mean_reading(params, folder, duty, offsets, start, end, readings):
    """Mean of corrected readings at point end after a power-up and calibration at point start.

    Averaging takes out the spread from one conversion to the next at 45 and 55 % duty, so what is
    left is the offset that the calibration did not remove.
    """
    steps = [f"duty {duty}", f"offsets {offsets}", "trim 0", f"point {start}", "reset",
             f"ready {READY_LIMIT}", f"point {end}", "read 0", "read 0"] + ["read 1"] * readings
    values = [r[1] for r in model.readings(model.run(params, steps, folder, "study")) if r[0] == "1"]
    if len(values) != readings:
        raise ValueError(f"{params}: {len(values)} readings, not {readings}")
    return float(np.mean(values))


def residue(params, folder, duty, start, end, readings):
    return (mean_reading(params, folder, duty, 1, start, end, readings)
            - mean_reading(params, folder, duty, 0, start, end, readings))


def with_offset(text, point, value):
    """The parameter file with the first OTA's offset at one point replaced.

    A controller that scaled the stored offset by (1 + k (T - Tcal)/70 C) would leave the offset at
    the read point less k times the calibration's, which is what the study hands to the model.
    """
    pattern = re.compile(rf"^{point} -1 ota1_offset_v \S+ 0$", re.M)
    if len(pattern.findall(text)) != 1:
        raise ValueError(f"no single ota1_offset_v line for point {point}")
    return pattern.sub(f"{point} -1 ota1_offset_v {value:.12e} 0", text)


def offsets_of(text):
    found = dict(re.findall(r"^(\d) -1 ota1_offset_v (\S+) 0$", text, re.M))
    return {int(point): float(value) for point, value in found.items()}


def spread(values):
    values = np.array(values)
    return abs(values.mean()) + 3 * values.std(ddof=1)


def main():
    run = Path(sys.argv[1])
    readings = int(sys.argv[2]) if len(sys.argv) > 2 else 8
    folders = sorted((run / "spec" / "model_cal").glob("*_sample_*"))
    if not folders:
        sys.exit(f"{run} holds no model_cal runs")
    work = Path(tempfile.mkdtemp(prefix="cal_drift_"))
    for corner in ("tt", "slow", "fast"):
        seeds = [f for f in folders if f.name.startswith(corner + "_")]
        if not seeds:
            sys.exit(f"{run} holds no model_cal run at {corner}")
        averaged, corrected = [], {slope: [] for slope in SLOPES}
        for folder in seeds:
            params = folder / "model_params.txt"
            averaged.append(max((residue(params, work, duty, start, end, readings)
                                 for duty in DUTIES for start, end in ENDS), key=abs))
            text = params.read_text()
            offset = offsets_of(text)
            for slope in SLOPES:
                worst = []
                for start, end in ENDS:
                    step = 1 if end > start else -1
                    edited = work / "edited_params.txt"
                    edited.write_text(with_offset(text, end, offset[end] - slope * step * offset[start]))
                    worst.append(residue(edited, work, 0.5, start, end, readings))
                corrected[slope].append(max(worst, key=abs))
        print(f"{corner} averaged_residual_3sigma_c = {spread(averaged):.3f} ({len(seeds)} seeds, "
              f"{readings} readings a side)")
        for slope in SLOPES:
            print(f"{corner} corrected_k{slope:+.3f}_3sigma_c = {spread(corrected[slope]):.3f}")


if __name__ == "__main__":
    main()

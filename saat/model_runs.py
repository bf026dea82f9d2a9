"""The model's benches: calibration residue, accuracy after trim and resolution, at one corner and seed.

Each run measures its own parameters through the block benches at the temperatures that it needs,
then runs the controller around the model.
"""

import os
import sys
from pathlib import Path

import numpy as np

from saat import decode, model, params, runs

FAR_END = {0.0: 70.0, 20.0: 70.0, 35.0: 0.0, 50.0: 0.0, 70.0: 0.0}
TRIM_TEMP = 35.0
CYCLES = 177
DUTIES = (0.45, 0.5, 0.55)

# cycles to the first reading: wait, normal conversion, up to three calibrations and the reading
READY_LIMIT = 8 + 5 * 177 + 64
# readings taken after the die reaches a new temperature, of which the last counts
SETTLE_READINGS = 3


def last_reading(output, label="read"):
    found = [reading for reading in model.readings(output) if reading[0] == label]
    if not found:
        raise ValueError(f"the model printed no reading labelled {label}")
    name, temp, ready, err, calibration = found[-1]
    if not ready or err or calibration:
        raise ValueError(f"the last reading is not a corrected one: ready {ready}, err {err}")
    return temp


def measured(folder, temps, noise=False):
    """The block benches at these temperatures, written as the model's parameter file."""
    values = params.measure(folder, list(temps), noise)
    path = folder / "model_params.txt"
    model.write_params(values, path)
    index = {round(point["temp_c"], 3): k for k, point in enumerate(values["points"])}
    return path, index


def calibrate_and_read(path, index, folder, name, calibrate_at, read_at, duty=0.5, offsets=True, trim=0):
    """Power up and calibrate at one temperature, then read at another once the readings follow it."""
    steps = [f"duty {duty}", f"offsets {int(offsets)}", f"trim {trim}", f"point {index[calibrate_at]}",
             "reset", f"ready {READY_LIMIT}", f"point {index[read_at]}"]
    steps += ["read 0"] * (SETTLE_READINGS - 1) + ["read 1"]
    output = model.run(path, steps, folder, name)
    return last_reading(output, "1")


def worse(values):
    """The value of largest magnitude, keeping its sign."""
    values = list(values)
    return max(values, key=abs)


def calibration(folder):
    """Offset left after calibrating at one end of the range and reading at the other, in C."""
    path, index = measured(folder, [0.0, 70.0])
    residuals = {}
    for duty in DUTIES:
        for start, end in ((0.0, 70.0), (70.0, 0.0)):
            name = f"cal_d{round(100 * duty)}_{round(start)}"
            with_offsets = calibrate_and_read(path, index, folder, name, start, end, duty, True)
            without = calibrate_and_read(path, index, folder, name + "_ideal", start, end, duty, False)
            residuals[(duty, start)] = with_offsets - without
    for duty in DUTIES:
        print(f"residual_d{round(100 * duty)}_c = "
              f"{worse(residuals[(duty, start)] for start in (0.0, 70.0)):.5f}")
    print(f"residual_c = {worse(residuals.values()):.5f}")


def accuracy(folder, temp):
    """Error at one temperature after a one-point trim at 35 C and a power-up at the far end."""
    temp = float(temp)
    if temp not in FAR_END:
        raise ValueError(f"model_acc reads at 0, 20, 50 or 70 C, not {temp}")
    far = FAR_END[temp]
    path, index = measured(folder, sorted({TRIM_TEMP, temp, far}))

    # the tester's trim at 35 C
    output = model.run(path, ["offsets 1", f"point {index[TRIM_TEMP]}", "reset", f"ready {READY_LIMIT}",
                              f"trim_search {TRIM_TEMP}"], folder, "trim")
    trim = [line.split("=")[1] for line in output.splitlines() if line.startswith("trim = ")]
    if len(trim) != 1:
        raise ValueError("the trim search printed no trim word")
    trim = int(trim[0])

    reading = calibrate_and_read(path, index, folder, "read", far, temp, 0.5, True, trim)

    # the loop's own mu at this temperature, from a conversion's bits and its final state
    output = model.run(path, ["offsets 1", f"point {index[temp]}", "reset", f"decode {CYCLES}"], folder, "mu")
    bits, x1_state, x2_state, vbe, dvbe = model.decoded(output)
    print(f"mu = {decode.mu_from_bits(bits, x2_state, vbe):.6f}")
    print(f"trim_word = {trim}")
    print(f"reading_c = {reading:.4f}")
    print(f"err_c = {reading - temp:.4f}")


def resolution(folder, temp, readings=20):
    """rms spread of readings at one temperature with the noise estimate on, in mK."""
    path, index = measured(folder, [float(temp)], noise=True)
    steps = ["offsets 1", "noise 7", f"point {index[float(temp)]}", "reset", f"ready {READY_LIMIT}"]
    steps += ["read 1"] * readings
    output = model.run(path, steps, folder, "noise")
    values = np.array([reading[1] for reading in model.readings(output) if reading[0] == "1"])
    if len(values) != readings:
        raise ValueError(f"{len(values)} readings, not {readings}")
    print("res_mk is an estimate: the model's noise is sized from .noise and kT/C, since ngspice's devices "
          "are silent in a transient")
    print(f"res_mk = {1000 * values.std(ddof=1):.3f}")


def main():
    folder = runs.run_folder()
    temp = float(os.environ["SIGNOFF_TEMP"])
    bench = sys.argv[1] if len(sys.argv) > 1 else ""
    if bench == "cal":
        calibration(folder)
    elif bench == "acc":
        accuracy(folder, temp)
    elif bench == "res":
        resolution(folder, temp)
    else:
        sys.exit("usage: python3 -m saat.model_runs cal|acc|res")
    print(f"cpu_s = {runs.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

"""Whole modulator at transistor level: decode mu from 64 normal cycles and compare it with a front-end run."""

import os
import sys
from pathlib import Path

import numpy as np

from saat import decode, model, params, runs, waves

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "ctrl" / "saat_ctrl_cosim.so"
HALF_PERIOD = 1 / 65536
CYCLES = 64
LOOP_VECTORS = ["x1p", "x1n", "x2p", "x2n", "bs", "rst1", "tsh", "mode", "run"]

# x1 = v(x1p) - v(x1n) rises on bs = 0 cycles, as the decoder's loop assumes
X1_SIGN = +1
# the comparator reads the second integrator's state plus x1 through Cff = Cint2
FEED_FORWARD = 1.0


def cycle_starts(run, vdd, cycles=CYCLES):
    """h0 of each of the first cycles of the first conversion, from the transfer pulses after the reset."""
    time = run["time"]
    released = waves.falling_edges(time, run["rst1"], vdd / 2)
    if not len(released):
        raise ValueError("rst1 never falls: the integrators were never released")
    transfers = waves.rising_edges(time, run["tsh"], vdd / 2)
    transfers = transfers[transfers > released[0]]
    if len(transfers) < cycles:
        raise ValueError(f"only {len(transfers)} transfers after the release, not {cycles}")
    return transfers[:cycles] - 34 * HALF_PERIOD


def decode_loop(run, vdd, vbe, cycles=CYCLES):
    """(mu, first-order mu, bits, x2 state, x1 steps) of the first conversion of a run."""
    time = run["time"]
    starts = cycle_starts(run, vdd, cycles)
    if np.any(waves.value_at(time, run["mode"], starts + 6.5 * HALF_PERIOD) > vdd / 2):
        raise ValueError("the decoded cycles are not all in normal mode")
    bits = (waves.value_at(time, run["bs"], starts + 6.5 * HALF_PERIOD) > vdd / 2).astype(int)
    x1 = X1_SIGN * (run["x1p"] - run["x1n"])
    x2 = run["x2p"] - run["x2n"]

    # x1 steps at each transfer (h34), read in the hold half-periods around it
    before = waves.value_at(time, x1, starts + 33.5 * HALF_PERIOD)
    after = waves.value_at(time, x1, starts + 35.5 * HALF_PERIOD)
    steps = after - before
    if bits.min() == bits.max():
        raise ValueError(f"every bit is {bits[0]}: the loop does not balance")
    if not (steps[bits == 0].mean() > 0 > steps[bits == 1].mean()):
        raise ValueError("x1 does not rise on bs = 0 cycles and fall on bs = 1 cycles: a sign in the loop is wrong")

    # second integrator's state after the last cycle, read at h36 of that cycle
    end = starts[-1] + 36.5 * HALF_PERIOD
    x1_state = float(waves.value_at(time, x1, end))
    x2_state = float(waves.value_at(time, x2, end)) - FEED_FORWARD * x1_state
    return (decode.mu_from_bits(bits, x2_state, vbe), decode.mu_first_order(bits, x1_state, vbe),
            bits, x2_state, steps)


def front_end_values(text):
    """VBE(t) and dVBE that the front-end deck printed."""
    return runs.printed(text, "vbe_t"), runs.printed(text, "dvbe")


def model_loop(folder, temp):
    """mu decoded from the model's first 64 cycles, and the mu that its front-end predicts."""
    model.write_params(params.measure(folder, [temp]), folder / "model_params.txt")
    output = model.run(folder / "model_params.txt", ["reset", f"decode {CYCLES}"], folder, "loop64_model")
    bits, x1_state, x2_state, vbe, dvbe = model.decoded(output)
    return decode.mu_from_bits(bits, x2_state, vbe), 2 * dvbe / vbe


def main():
    folder = runs.run_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs.link(folder, "saat_ctrl_cosim.so", COSIM)

    loop = runs.start("loop64.sp", folder, "loop64")
    front = runs.start("loop64_fe.sp", folder, "loop64_fe")
    front_text = runs.finish(*front, "loop64_fe", folder)
    runs.finish(*loop, "loop64", folder)

    vbe, dvbe = front_end_values(front_text)
    mu_front = 2 * dvbe / vbe
    run = waves.read_wrdata(folder / "loop64_waves.txt", LOOP_VECTORS)
    mu_loop, mu_first, bits, x2_state, steps = decode_loop(run, vdd, vbe)
    print(f"ones = {int(bits.sum())}")
    print(f"x2_state_mv = {1000 * x2_state:.4f}")
    print(f"step0_mv = {1000 * steps[bits == 0].mean():.4f}")
    print(f"step1_mv = {1000 * steps[bits == 1].mean():.4f}")
    print(f"vbe_t_mv = {1000 * vbe:.4f}")
    print(f"mu_front = {mu_front:.6f}")
    print(f"mu_loop = {mu_loop:.6f}")
    print(f"mu_first_order = {mu_first:.6f}")
    print(f"mu_err = {mu_loop - mu_front:.6f}")

    # the model on this corner's block parameters, for the same start-up wait and 64 cycles
    mu_model, mu_model_front = model_loop(folder, float(os.environ["SIGNOFF_TEMP"]))
    print(f"mu_model = {mu_model:.6f}")
    print(f"model_dmu = {mu_model - mu_loop:.6f}")
    print(f"model_front_dmu = {mu_model_front - mu_front:.6f}")
    print(f"cpu_s = {runs.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

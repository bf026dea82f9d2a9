"""ctrl_bench: saat_ctrl around the real-number model, case by case, against ctrl_math and the die temperature."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from saat import ctrl_math, model, runs

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "ctrl_bench" / "ctrl_bench"

BOLTZMANN_Q = 1.380649e-23 / 1.602176634e-19
HALF_PERIOD = 1 / 65536
CS = 490e-15
TEMPS = (0.0, 35.0, 70.0)

# A 3-sigma first-OTA offset and a comparator offset, so that the calibration has something to remove
OTA1_OFFSET_V = 10e-3
CMP_OFFSET_V = 5e-3

# The reading may miss the die temperature by the quantisation of a 177-cycle conversion.
TOLERANCE_C = 0.15
# A reading against the same steps in floating point on the same counts, and a trimmed reading less
# the untrimmed one against the same difference in floating point
ARITHMETIC_TOLERANCE_C = 2 / 256

MODEL, STUCK0, STUCK1, TOGGLE = 0, 1, 2, 3


# The units are ideal diodes whose saturation current is chosen at each temperature so that the front-end
# follows the controller's own map and its VBE(t) law exactly. Any error beyond the quantisation of the
# conversion is then the controller's, and the model's own accuracy is left to model_acc.
def diode_params(linear, temps=TEMPS):
    """Ideal-diode units whose dVBE is (k/q) ln 32 (T + T0) and whose VBE(t)/dVBE is the map's 2/mu."""
    a, b, t0 = linear
    values = model.ideal_params(temps, cs=CS)
    for point in values["points"]:
        temp = point["temp_c"]
        thermal = BOLTZMANN_Q * (temp + 273.15)
        dvbe = BOLTZMANN_Q * math.log(32) * (temp + t0)
        y = (a - b * temp) / (temp + t0)
        saturation = CS * thermal / (HALF_PERIOD * math.exp(y * dvbe / thermal))
        units = []
        for _ in range(4):
            unit = model.diode_unit(temp, saturation=saturation, cs=CS)
            # the L sample sits lower by the part of dVBE that VT ln 32 leaves out
            unit["hold_shift_l_v"] = -(dvbe - thermal * math.log(32))
            units.append(unit)
        point["units"] = units
        point["ota1"]["offset_v"] = OTA1_OFFSET_V
        point["cmp_offset_v"] = CMP_OFFSET_V
    return values


@dataclass
class Case:
    name: str
    steps: list
    trim: int = 0
    # die temperature of each normal conversion by its number after the last reset, where it is checked
    truth: dict = field(default_factory=dict)
    expect_err: bool = False
    # Verilator has no unknown values, so such a case also runs the sequencer's testbench in Icarus
    icarus_bits: str = None


def power_up(point, conversions):
    return [f"point {point}", "offsets 1", "reset", f"conversions {conversions}"]


def cases():
    hot, cold = TEMPS.index(70.0), TEMPS.index(0.0)
    typical = TEMPS.index(35.0)
    found = []
    for k, temp in enumerate(TEMPS):
        found.append(Case(f"conversion_{temp:.0f}c", power_up(k, 5), truth={1: temp, 2: temp}))
    found += [
        Case("bs_stuck_0", [f"source {STUCK0}"] + power_up(typical, 6), expect_err=True),
        Case("bs_stuck_1", [f"source {STUCK1}"] + power_up(typical, 6), expect_err=True),
        Case("bs_toggling", [f"source {TOGGLE}"] + power_up(typical, 5), icarus_bits="toggle"),
        Case("calibration_retry", [f"source {STUCK1}"] + power_up(typical, 2) + [f"source {MODEL}", "conversions 4"],
             truth={1: 35.0, 2: 35.0}),
        Case("reset_in_normal_conversion", power_up(typical, 4) + ["cycles 90", "reset", "conversions 5"],
             truth={1: 35.0, 2: 35.0}),
        Case("reset_in_calibration", power_up(typical, 1) + ["cycles 90", "reset", "conversions 5"],
             truth={1: 35.0, 2: 35.0}),
        Case("trim_min", ["trim -128"] + power_up(typical, 5), trim=-128),
        Case("trim_max", ["trim 127"] + power_up(typical, 5), trim=127),
        # Each reading rescales the offset by the previous reading's VBE, so after a step of 70 C the
        # readings settle over two conversions. The third and fourth after the step are checked.
        Case("calibration_cold_reading_hot", power_up(cold, 3) + [f"point {hot}", "conversions 5"],
             truth={1: 0.0, 4: 70.0, 5: 70.0}),
        Case("calibration_hot_reading_cold", power_up(hot, 3) + [f"point {cold}", "conversions 5"],
             truth={1: 70.0, 4: 0.0, 5: 0.0}),
    ]
    return found


def build():
    """The bench's binary, remade when the controller, the model or the bench has changed."""
    done = subprocess.run(["make", "--no-print-directory", "-s", str(BINARY.relative_to(ROOT))], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0 or not BINARY.exists():
        sys.exit(f"the ctrl_bench build failed:\n{(done.stdout + done.stderr)[-3000:]}")


def run(case, params_file, folder):
    script = folder / f"{case.name}.steps"
    script.write_text("\n".join(step if " " in step else f"{step} 0" for step in case.steps + ["end"]) + "\n")
    done = subprocess.run([str(BINARY), f"+params={params_file}", f"+script={script}"], cwd=folder,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{case.name}.log").write_text(output)
    if done.returncode != 0 or "%Error" in output or "%Fatal" in output:
        raise RuntimeError(f"the simulation stopped: {output[-1500:]}")
    return output


def run_icarus(case, folder):
    """Misses of the sequencer's testbench in Icarus with the case's bit stream."""
    image = folder / "saat_ctrl_tb.vvp"
    sources = [ROOT / "rtl" / "saat_ctrl.sv", ROOT / "tests" / "ctrl" / "saat_ctrl_tb.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        return [f"iverilog failed: {done.stderr[-1500:]}"]
    done = subprocess.run(["vvp", "-n", str(image), f"+bits={case.icarus_bits}"], cwd=folder, capture_output=True,
                          text=True)
    output = done.stdout + done.stderr
    (folder / f"{case.name}_icarus.log").write_text(output)
    found = dict(re.findall(r"^(failures|unknown_bits) = (\d+)$", output, re.M))
    if done.returncode != 0 or "ERROR" in output or set(found) != {"failures", "unknown_bits"}:
        return [f"the Icarus testbench did not finish: {output[-1500:]}"]
    misses = [line for line in output.splitlines() if line.startswith("FAIL")][:5]
    if int(found["failures"]) or int(found["unknown_bits"]):
        misses.append(f"Icarus: {found['failures']} failures, {found['unknown_bits']} unknown output bits")
    else:
        print(f"case {case.name}: Icarus sequencer testbench, no failure and no unknown output bit")
    return misses


LINE = re.compile(r"^(conversion|reset) (.*)$")


def events(output):
    """('reset' or 'conversion', fields) in the order printed, and the unknown bits."""
    found = []
    for line in output.splitlines():
        match = LINE.match(line)
        if match:
            fields = {key: int(value) for key, value in re.findall(r"(\w+)=(-?\d+)", match.group(2))}
            found.append((match.group(1), fields))
    unknown = re.search(r"^unknown_bits = (\d+)$", output, re.M)
    if unknown is None:
        raise RuntimeError("the bench printed no unknown_bits")
    return found, int(unknown.group(1))


@dataclass
class Outcome:
    misses: list = field(default_factory=list)
    # reading by normal conversion after the last reset, in C, with the exact value of the same counts
    readings: dict = field(default_factory=dict)
    exact: dict = field(default_factory=dict)
    mu_cal: float = None
    mus: list = field(default_factory=list)
    ready: bool = False
    err: bool = False


def replay(case, found, linear):
    """Walk the printed conversions with the reference arithmetic, and list every disagreement."""
    outcome = Outcome()
    reference = None
    normal = 0
    weights = ctrl_math.weight_sum()
    for kind, values in found:
        if kind == "reset":
            if (values["temp"], values["ready"], values["err"]) != (0, 0, 0):
                outcome.misses.append(f"outputs not cleared by reset: {values}")
            reference = ctrl_math.Controller(linear)
            normal = 0
            outcome.readings.clear()
            outcome.mus.clear()
            outcome.mu_cal = None
            continue
        if reference is None or values["cycles"] != ctrl_math.CYCLES:
            continue
        stage = reference.stage
        mode = 1 if stage == ctrl_math.CALIBRATION else 0
        if values["mode"] != mode:
            outcome.misses.append(f"mode {values['mode']} in a {stage} conversion")
        if stage != ctrl_math.NORMAL:
            reference.conversion(values["sum"], case.trim)
            if stage == ctrl_math.CALIBRATION:
                outcome.mu_cal = values["sum"] / weights
        expected = (reference.temp if reference.ready else 0, int(reference.ready), int(reference.err))
        printed = (values["temp"], values["ready"], values["err"])
        if printed != expected:
            outcome.misses.append(f"after {stage} conversion: temp, ready, err {printed}, reference {expected}")
        if stage == ctrl_math.NORMAL:
            if reference.ready and normal > 0:
                outcome.readings[normal] = values["temp"] / 256
            reference.conversion(values["sum"], case.trim)
            normal += 1
            outcome.mus.append(values["sum"] / weights)
    outcome.ready = bool(reference and reference.ready)
    outcome.err = bool(reference and reference.err)
    if outcome.ready and outcome.mu_cal is not None and outcome.mus:
        exact = ctrl_math.exact_readings(outcome.mu_cal, outcome.mus, linear, case.trim)
        outcome.exact = {k + 1: value for k, value in enumerate(exact)}
    return outcome


def judge(case, output, linear, untrimmed):
    found, unknown = events(output)
    outcome = replay(case, found, linear)
    misses = list(outcome.misses)
    if unknown:
        misses.append(f"{unknown} unknown output bits")
    if not any(kind == "conversion" for kind, _ in found):
        misses.append("no conversion ended")
    if case.expect_err:
        if not outcome.err or outcome.ready:
            misses.append(f"err {int(outcome.err)} and ready {int(outcome.ready)} after three calibrations")
    elif outcome.err or not outcome.ready:
        misses.append(f"err {int(outcome.err)} and ready {int(outcome.ready)} at the end")
    for number, temp in case.truth.items():
        reading = outcome.readings.get(number)
        if reading is None:
            misses.append(f"no reading {number}")
        elif abs(reading - temp) > TOLERANCE_C:
            misses.append(f"reading {number} is {reading:.3f} C at {temp:.1f} C")
        else:
            print(f"case {case.name}: reading {number} {reading:.3f} C at {temp:.1f} C")
    for number, reading in outcome.readings.items():
        exact = outcome.exact.get(number)
        if exact is None:
            misses.append(f"no exact value for reading {number}")
        elif abs(reading - exact) > ARITHMETIC_TOLERANCE_C:
            misses.append(f"reading {number} is {reading:.4f} C, {exact:.4f} C in floating point")
    if case.trim:
        for number in (1, 2):
            if untrimmed is None or number not in outcome.readings or number not in untrimmed.readings:
                misses.append(f"no reading {number} to compare with the untrimmed run")
                continue
            moved = outcome.readings[number] - untrimmed.readings[number]
            expected = outcome.exact[number] - untrimmed.exact[number]
            print(f"case {case.name}: reading {number} moved {moved:+.3f} C, exact {expected:+.3f} C")
            if abs(moved - expected) > ARITHMETIC_TOLERANCE_C:
                misses.append(f"reading {number} moved {moved:+.3f} C, not {expected:+.3f} C")
    return outcome, misses


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_bench" / "run"))
    folder.mkdir(parents=True, exist_ok=True)
    build()
    linear = ctrl_math.read_linear()
    params_file = folder / "ctrl_bench_params.txt"
    model.write_params(diode_params(linear), params_file)

    failed = []
    outcomes = {}
    for case in cases():
        try:
            output = run(case, params_file, folder)
            outcome, misses = judge(case, output, linear, outcomes.get("conversion_35c"))
            outcomes[case.name] = outcome
            if case.icarus_bits:
                misses += run_icarus(case, folder)
        except Exception as error:  # noqa: BLE001 - a crash fails its case and the rest still run
            misses = [f"{type(error).__name__}: {error}"]
        for miss in misses:
            print(f"case {case.name}: FAIL {miss}")
        if misses:
            failed.append(case.name)
        else:
            print(f"case {case.name}: pass")
    print(f"failed cases: {', '.join(failed) if failed else 'none'}")
    print(f"failures = {len(failed)}")
    print(f"cpu_s = {runs.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

"""saat_ctrl: the sequencer's testbench in Icarus, the reference arithmetic, and the checkers of its benches."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from saat import ctrl_bench, ctrl_math, ctrl_reset

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "saat_ctrl.sv", ROOT / "tests" / "ctrl" / "saat_ctrl_tb.sv"]
LINEAR = ctrl_math.read_linear()
CONSTANTS = ctrl_math.Constants.build(LINEAR)
W = ctrl_math.weight_sum()


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


# sequencer testbench

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    image = tmp_path_factory.mktemp("ctrl") / "saat_ctrl_tb.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image),
                           *map(str, SOURCES)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return image


def figures(output):
    found = dict(re.findall(r"^(failures|unknown_bits) = (\d+)$", output, re.M))
    if set(found) != {"failures", "unknown_bits"}:
        pytest.fail(f"the testbench ended without its figures:\n{output[-2000:]}")
    return {name: int(value) for name, value in found.items()}


@pytest.mark.parametrize("bits, conversions", [("loop", 4), ("period", 4), ("toggle", 4), ("stuck0", 6),
                                             ("stuck1", 6)])
def test_sequencer(compiled, bits, conversions):
    done = subprocess.run([tool("vvp"), "-n", str(compiled), f"+bits={bits}"], capture_output=True, text=True)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-2000:]
    assert "FAIL" not in output and "ERROR" not in output, output[-4000:]
    assert figures(output) == {"failures": 0, "unknown_bits": 0}
    assert output.count("conversion of 177 cycles checked") == conversions


def test_figures_must_be_printed():
    with pytest.raises(pytest.fail.Exception):
        figures("conversion of 177 cycles checked\n")


def test_garbled_figures_are_refused():
    with pytest.raises(pytest.fail.Exception):
        figures("failures = none\nunknown_bits = 0\n")


# reference arithmetic

def test_coi_weights():
    assert ctrl_math.coi_sum([1] * 177) == W == 15576
    assert ctrl_math.coi_sum([1] + [0] * 176) == 176
    assert ctrl_math.coi_sum([0] * 176 + [1]) == 0
    with pytest.raises(ValueError):
        ctrl_math.coi_sum([0, 2, 1])


def test_calibration_limit_is_a_quarter():
    # |2 (mu_cal - 1/2)| = |2C - W| / W, and W / 4 = 3894 exactly
    assert ctrl_math.calibrate((W + 3894) // 2, CONSTANTS).passed
    assert ctrl_math.calibrate((W - 3894) // 2, CONSTANTS).passed
    assert not ctrl_math.calibrate((W + 3896) // 2, CONSTANTS).passed
    assert not ctrl_math.calibrate(0, CONSTANTS).passed
    assert not ctrl_math.calibrate(W, CONSTANTS).passed


def test_map_is_the_fitted_form():
    a, b, t0 = LINEAR
    for mu in (0.28, 0.35, 0.48):
        y = 2 / mu
        assert ctrl_math.exact_celsius(mu, LINEAR) == pytest.approx((a - y * t0) / (y + b))
        assert ctrl_math.exact_celsius(mu, LINEAR, trim=100) == pytest.approx((a - (y + 100 / 1024) * t0)
                                                                             / (y + 100 / 1024 + b))


@pytest.mark.parametrize("coi", range(4000, 7700, 97))
def test_fixed_point_reading_follows_floating_point(coi):
    balanced = ctrl_math.calibrate(W // 2, CONSTANTS)
    for trim in (-128, 0, 127):
        temp, _ = ctrl_math.reading(coi, balanced, 1, 1, trim, CONSTANTS)
        exact = ctrl_math.exact_celsius(coi / W, LINEAR, trim)
        assert abs(temp / 256 - exact) < 2 / 256


def test_offset_is_subtracted_with_its_sign():
    coi = 5400
    for offset in (-300, 300):
        calibration = ctrl_math.calibrate((W + offset) // 2, CONSTANTS)
        temp, _ = ctrl_math.reading(coi, calibration, 1, 1, 0, CONSTANTS)
        exact = ctrl_math.exact_celsius(coi / W - offset / W, LINEAR)
        assert abs(temp / 256 - exact) < 2 / 256


def test_offset_rescaled_by_vbe_ratio():
    coi, offset = 5400, 1000
    calibration = ctrl_math.calibrate((W + offset) // 2, CONSTANTS)
    temp, _ = ctrl_math.reading(coi, calibration, 3, 4, 0, CONSTANTS)
    exact = ctrl_math.exact_celsius(coi / W - offset / W * 3 / 4, LINEAR)
    assert abs(temp / 256 - exact) < 2 / 256


def test_readings_saturate():
    high = ctrl_math.calibrate(W // 2 - 1000, CONSTANTS)
    temp, _ = ctrl_math.reading(W, high, 1, 1, 0, CONSTANTS)
    assert temp == 32767
    low = ctrl_math.calibrate(W // 2 + 1900, CONSTANTS)
    temp, _ = ctrl_math.reading(0, low, 1, 1, 0, CONSTANTS)
    assert -32768 <= temp < 0


def test_trim_out_of_range_is_refused():
    with pytest.raises(ValueError):
        ctrl_math.reading(5400, ctrl_math.calibrate(W // 2, CONSTANTS), 1, 1, 128, CONSTANTS)


def test_three_failed_calibrations_set_err():
    controller = ctrl_math.Controller(LINEAR)
    stages = [controller.conversion(coi) for coi in (5000, 0, 0, 0, 5000, 5000)]
    assert stages == ["first", "calibration", "calibration", "calibration", "normal", "normal"]
    assert controller.err and not controller.ready and controller.temp == 0


def test_second_calibration_may_pass():
    controller = ctrl_math.Controller(LINEAR)
    stages = [controller.conversion(coi) for coi in (5000, W, W // 2 + 50, 5400, 5400)]
    assert stages == ["first", "calibration", "calibration", "normal", "normal"]
    assert controller.ready and not controller.err


def test_vbe_of_calibration_is_the_first_reading():
    controller = ctrl_math.Controller(LINEAR)
    for coi in (5000, W // 2 + 300, 5400, 4900, 4900):
        controller.conversion(coi)
    _, v_first = ctrl_math.reading(5400, controller.calibration, 1, 1, 0, CONSTANTS)
    assert controller.v_cal == v_first != controller.v_prev


def test_linear_file_must_hold_three_names(tmp_path):
    path = tmp_path / "saat_linear.svh"
    path.write_text("localparam real LINEAR_A = 1.0;\nlocalparam real LINEAR_B = 2.0;\n")
    with pytest.raises(ValueError):
        ctrl_math.read_linear(path)


# checkers of ctrl_bench and ctrl_reset

def conversion(mode, coi, temp=0, ready=0, err=0, cycles=177):
    return ("conversion", {"cycles": cycles, "mode": mode, "sum": coi, "ones": 0, "temp": temp, "ready": ready,
                           "err": err})


def replayed(temp_second):
    case = ctrl_bench.Case("example", [])
    reference = ctrl_math.Controller(LINEAR)
    sums = [5000, W // 2 + 200, 5400, 5400]
    for coi in sums[:3]:
        reference.conversion(coi)
    found = [("reset", {"temp": 0, "ready": 0, "err": 0}), conversion(0, sums[0]), conversion(1, sums[1]),
             conversion(0, sums[2]), conversion(0, sums[3], temp_second(reference.temp), 1)]
    return ctrl_bench.replay(case, found, LINEAR)


def test_replay_agrees_with_the_reference():
    outcome = replayed(lambda temp: temp)
    assert outcome.misses == [] and outcome.ready and 1 in outcome.readings


def test_replay_catches_one_lsb():
    outcome = replayed(lambda temp: temp + 1)
    assert len(outcome.misses) == 1


def test_replay_catches_a_wrong_mode():
    found = [("reset", {"temp": 0, "ready": 0, "err": 0}), conversion(1, 5000)]
    outcome = ctrl_bench.replay(ctrl_bench.Case("example", []), found, LINEAR)
    assert outcome.misses


DUMP = """$timescale 1ps $end
$scope module top $end
$var reg 4 ! count [3:0] $end
$var wire 1 " ready $end
$scope function helper $end
$var reg 2 # local [1:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
bx1x !
x"
#100
b10 !
0"
"""


def test_dump_counts_unknown_bits(tmp_path):
    path = tmp_path / "dump.vcd"
    path.write_text(DUMP)
    signals, changes = ctrl_reset.read_dump(path)
    assert sorted(name for name, _ in signals.values()) == ["top.count", "top.ready"]
    assert dict(ctrl_reset.unknown_at(signals, changes, 0)) == {"top.count": 3, "top.ready": 1}
    assert ctrl_reset.unknown_at(signals, changes, 100) == []

"""Sequencer of saat_ctrl in Icarus, through its self-checking testbench."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "saat_ctrl.sv", ROOT / "tests" / "ctrl" / "saat_ctrl_tb.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    image = tmp_path_factory.mktemp("ctrl") / "saat_ctrl_tb.vvp"
    done = subprocess.run([tool("iverilog"), "-g2012", "-o", str(image), *map(str, SOURCES)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return image


def figures(output):
    found = dict(re.findall(r"^(failures|unknown_bits) = (\d+)$", output, re.M))
    if set(found) != {"failures", "unknown_bits"}:
        pytest.fail(f"the testbench ended without its figures:\n{output[-2000:]}")
    return {name: int(value) for name, value in found.items()}


@pytest.mark.parametrize("plusargs", [[], ["+pattern"]], ids=["loop", "period_four"])
def test_sequencer(compiled, plusargs):
    done = subprocess.run([tool("vvp"), "-n", str(compiled), *plusargs], capture_output=True, text=True,
                          timeout=300)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output[-2000:]
    assert "FAIL" not in output, output[-4000:]
    assert figures(output) == {"failures": 0, "unknown_bits": 0}
    assert output.count("conversion of 177 cycles checked") == 3


def test_figures_must_be_printed():
    with pytest.raises(pytest.fail.Exception):
        figures("conversion of 177 cycles checked\n")


def test_garbled_figures_are_refused():
    with pytest.raises(pytest.fail.Exception):
        figures("failures = none\nunknown_bits = 0\n")

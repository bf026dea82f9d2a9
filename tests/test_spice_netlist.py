import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "rtl"))
import spice_netlist  # noqa: E402


@pytest.fixture
def design():
    return json.loads((CASES / "spice_netlist_small.json").read_text())


@pytest.fixture
def pins():
    return spice_netlist.cell_pins((CASES / "spice_netlist_cells.spice").read_text())


def instances(text):
    return {line.split()[-1]: line.split()[1:-1] for line in text.splitlines() if line.startswith("x")}


def test_ports_follow_the_module_with_bits_from_zero(design, pins):
    text = spice_netlist.convert(design, pins, "small")
    assert ".subckt small vdd vss clk data_0 data_1 q low" in text


def test_pins_follow_the_kit_order_with_power_and_ties(design, pins):
    cells = instances(spice_netlist.convert(design, pins, "small"))
    assert cells["sky130_fd_sc_hd__dfrtp_1"] == ["clk", "n7", "vdd", "vss", "vss", "vdd", "vdd", "q"]
    assert cells["sky130_fd_sc_hd__nand2_1"] == ["data_0", "data_1", "vss", "vss", "vdd", "vdd", "n7"]
    assert cells["sky130_fd_sc_hd__conb_1"][-1] == "low"
    assert cells["sky130_fd_sc_hd__conb_1"][-2].startswith("open_")


def test_continued_subckt_lines_are_read(pins):
    assert pins["sky130_fd_sc_hd__conb_1"] == ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]


def test_unknown_cell_fails(design, pins):
    design["modules"]["small"]["cells"]["gate"]["type"] = "sky130_fd_sc_hd__nand9_1"
    with pytest.raises(ValueError, match="does not define"):
        spice_netlist.convert(design, pins, "small")


def test_open_input_fails(design, pins):
    del design["modules"]["small"]["cells"]["gate"]["connections"]["B"]
    with pytest.raises(ValueError, match="not connected"):
        spice_netlist.convert(design, pins, "small")


def test_aliased_output_ports_fail(design, pins):
    design["modules"]["small"]["ports"]["low"]["bits"] = [5]
    with pytest.raises(ValueError, match="insert buffers"):
        spice_netlist.convert(design, pins, "small")


def test_missing_top_fails(design, pins):
    with pytest.raises(ValueError, match="not in the netlist"):
        spice_netlist.convert(design, pins, "other")

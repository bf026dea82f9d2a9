import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import size_fe  # noqa: E402


def test_mim_side_gives_the_sampling_capacitor():
    assert size_fe.mim_side(490e-15) == pytest.approx(15.50, abs=0.005)
    assert size_fe.mim_side(2e-12) == pytest.approx(31.47, abs=0.005)


def test_mim_side_is_not_halved_or_doubled():
    assert size_fe.mim_side(4 * 490e-15) == pytest.approx(2 * 15.65 - 0.15, abs=0.01)


def fixed_resistance(values):
    return lambda device, length, vgs: values[device]


SWITCHES = [
    ("wide", "nfet_01v8", 0.15, 0.8, 10e3, "needs width"),
    ("small", "pfet_01v8", 0.15, 0.8, 10e3, "minimum is enough"),
]


@pytest.mark.parametrize("order", [SWITCHES, SWITCHES[::-1]])
def test_width_is_the_larger_of_need_and_minimum(order):
    resistance = fixed_resistance({"nfet_01v8": 25e3, "pfet_01v8": 1e3})
    sizes = size_fe.size_switches(order, resistance)
    # 2 x 25 kohm um over 10 kohm is 5 um, while 2 kohm um needs only 0.2 um
    assert sizes["wide"][1] == pytest.approx(5.0)
    assert sizes["small"][1] == pytest.approx(0.42)
    assert sizes["wide"][3] == pytest.approx(10e3)


def test_resistance_from_the_tables_falls_with_drive():
    strong = size_fe.resistance_per_um("nfet_01v8", 0.15, 1.2)
    weak = size_fe.resistance_per_um("nfet_01v8", 0.15, 0.7)
    assert 1e3 < strong < 5e3
    assert weak > 3 * strong


def test_resistance_rejects_an_unswept_length():
    with pytest.raises(ValueError):
        size_fe.resistance_per_um("nfet_01v8", 0.17, 1.0)


def test_parse_results_reads_every_switch():
    text = "noise\nresult 0 12000.0 33.9\nresult 1 5.0e4 -71.5\n"
    assert size_fe.parse_results(text, 2) == {0: (12000.0, 33.9), 1: (50000.0, -71.5)}


def test_parse_results_fails_on_a_missing_switch():
    with pytest.raises(ValueError, match="expected results for 2"):
        size_fe.parse_results("result 0 12000.0 33.9\n", 2)


def test_parse_results_fails_on_a_garbled_line():
    with pytest.raises(ValueError):
        size_fe.parse_results("result 0 12000.0\nresult 1 5.0e4 -71.5\n", 2)
    with pytest.raises(ValueError):
        size_fe.parse_results("result 0 nan 1\n", 1)


def test_summing_leakage_scales_to_four_switches_per_mv():
    # 200 fA from one switch at 20 mV is 10 fA/mV, four switches give 40 fA/mV
    assert size_fe.summing_leakage_per_mv(200.0) == pytest.approx(40.0)
    assert size_fe.summing_leakage_per_mv(-200.0) == pytest.approx(40.0)
    assert size_fe.summing_leakage_per_mv(200.0, switches=2, drift=0.01) == pytest.approx(40.0)


@pytest.mark.parametrize("leakage", [0.0, float("nan")])
def test_summing_leakage_rejects_no_reading(leakage):
    with pytest.raises(ValueError, match="nonzero"):
        size_fe.summing_leakage_per_mv(leakage)


def test_check_deck_turns_the_transfer_switch_on_from_ground():
    sizes = size_fe.size_switches(resistance=fixed_resistance(
        {"pfet_g5v0d10v5": 1e3, "nfet_g5v0d10v5": 1e3, "nfet_01v8": 1e3}))
    deck = size_fe.check_deck(sizes, "ss", 0, 1.62).splitlines()
    index = list(sizes).index("tp, tn")
    on = next(line for line in deck if line.startswith(f"xon{index} "))
    off = next(line for line in deck if line.startswith(f"xoff{index} "))
    assert on.split()[1:5] == [f"d{index}", "vdd", "0", "0"]
    assert off.split()[1:5] == [f"l{index}", "0", "0", "0"]
    assert f"vl{index} l{index} 0 {size_fe.SUM_DRIFT}" in deck


def test_dummy_matches_the_eight_short_devices():
    assert size_fe.dummy_width(8, 0.42) == pytest.approx(3.36)
    assert size_fe.dummy_width(4, 0.42) == pytest.approx(1.68)


@pytest.mark.parametrize("devices, width", [(0, 0.42), (8, 0.0), (8, float("nan"))])
def test_dummy_rejects_no_devices(devices, width):
    with pytest.raises(ValueError, match="at least one device"):
        size_fe.dummy_width(devices, width)

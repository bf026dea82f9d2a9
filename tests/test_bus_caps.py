import pytest

from saat import bus_caps

CORE = """* two buses, one capacitor on a continuation line
.subckt saat_core vdd vss
c1 xfe_bus_p vss 20f
c2 xfe_bus_p xfe_bus_n
+ 1.5e-15
c3 vss xfe_bus_n 0.02p
c4 other vss 7f
r1 xfe_bus_p vss 10
.ends
.subckt elsewhere a b
c9 xfe_bus_p b 1p
.ends
"""


def test_sums_each_bus_inside_the_core_only():
    total = bus_caps.bus_farads(CORE)
    assert total["p"] == pytest.approx(21.5e-15)
    assert total["n"] == pytest.approx(21.5e-15)


def test_a_core_without_extracted_buses_fails():
    with pytest.raises(SystemExit, match="not the extracted one"):
        bus_caps.bus_farads(".subckt saat_core a b\nc1 a b 1f\n.ends\n")


def test_no_core_fails():
    with pytest.raises(ValueError, match="no saat_core"):
        bus_caps.bus_farads(".subckt other a b\n.ends\n")


def test_a_value_it_cannot_read_fails():
    with pytest.raises(ValueError, match="not a number"):
        bus_caps.farads("3u")

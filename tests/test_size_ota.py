import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import size_ota  # noqa: E402


def test_snap_rounds_to_the_grid_and_keeps_the_minimum():
    assert size_ota.snap(2.554) == pytest.approx(2.55)
    assert size_ota.snap(2.556) == pytest.approx(2.56)
    assert size_ota.snap(0.1) == pytest.approx(0.42)


def test_units_count_the_branch_currents():
    assert size_ota.units(100e-9) == 4
    assert size_ota.units(250e-9) == 10
    assert size_ota.units(125e-9) == 5


def test_units_refuse_a_current_between_units():
    with pytest.raises(ValueError, match="unit"):
        size_ota.units(30e-9)
    with pytest.raises(ValueError):
        size_ota.units(0.0)


def test_headroom_is_the_log_of_the_density_ratio():
    assert size_ota.headroom(100, 1) == pytest.approx(1.5 * 0.0265 * math.log(100))
    assert size_ota.headroom(100, 10) == pytest.approx(1.5 * 0.0265 * math.log(10))


def test_headroom_changes_sign_when_the_densities_swap():
    assert size_ota.headroom(200, 10) > 0
    assert size_ota.headroom(10, 200) == pytest.approx(-size_ota.headroom(200, 10))


def test_headroom_rejects_a_missing_density():
    with pytest.raises(ValueError, match="positive"):
        size_ota.headroom(0, 10)

"""Reading the block benches' output into the model's parameters."""

import numpy as np
import pytest

from saat import params

THERMAL_35 = 1.380649e-23 * 308.15 / 1.602176634e-19


def diode(v, saturation=1e-17):
    return saturation * np.exp(v / THERMAL_35)


def test_grid_keeps_the_rising_part_below_the_top():
    v = np.linspace(0.25, 0.85, 61)
    i = diode(v)
    i[:5] = 1e-13
    grid_v, grid_i = params.rising_grid(v, i)
    assert grid_v[0] == pytest.approx(v[4]) or grid_v[0] == pytest.approx(v[5])
    assert np.all(np.diff(grid_i) > 0)


def test_grid_that_barely_rises_fails():
    v = np.linspace(0.25, 0.85, 61)
    i = np.where(v > 0.83, diode(v), -1e-9)
    with pytest.raises(ValueError, match="rises over only"):
        params.rising_grid(v, i)


def test_a_resistive_sweep_is_no_junction():
    v = np.linspace(0.3, 0.85, 56)
    with pytest.raises(ValueError, match="ideality"):
        params.check_diode(v, v / 1e9, 35.0)
    params.check_diode(v, diode(v), 35.0)


def test_echoed_values_are_read_once_and_whole():
    text = "point 0 c_node_f 1e-13 2e-13 3e-13 4e-13\npoint 1 c_node_f 1e-13 2e-13 3e-13\n"
    assert params.values_of(text, 0, "c_node_f", 4) == [1e-13, 2e-13, 3e-13, 4e-13]
    with pytest.raises(ValueError):
        params.values_of(text, 1, "c_node_f", 4)
    with pytest.raises(ValueError):
        params.values_of(text, 2, "c_node_f", 4)
    with pytest.raises(ValueError):
        params.values_of("point 0 ota1_gain nan\n", 0, "ota1_gain", 1)


def test_decks_take_the_temperature_points_and_the_noise_switch():
    text = params.deck_for("model_params.sp", [0.0, 35.0, 70.0], noise=True)
    assert "set temps = ( 0 35 70 )" in text
    assert "set with_noise = 1" in text
    assert "set with_noise = 0" in params.deck_for("model_params.sp", [35.0])
    with pytest.raises(ValueError):
        params.deck_for("model_fe.sp", [35.0], noise=True)


def test_an_ota_off_its_working_point_is_refused():
    params.check_ota({"gain": 4023.0, "ugf_hz": 9.6e5}, "first", 35.0)
    with pytest.raises(ValueError, match="operating point"):
        params.check_ota({"gain": 0.7, "ugf_hz": 9.6e5}, "first", 35.0)
    with pytest.raises(ValueError, match="operating point"):
        params.check_ota({"gain": float("nan"), "ugf_hz": 9.6e5}, "second", 0.0)
    with pytest.raises(ValueError, match="crossed one"):
        params.check_ota({"gain": 6547.0, "ugf_hz": 0.0}, "second", 70.0)

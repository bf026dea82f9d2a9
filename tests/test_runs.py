import pytest

from saat import runs


def test_printed_takes_the_last_value():
    text = "analog_uw = 1.0\nnoise\nanalog_uw = 2.5e+00\nctrl_uw = 0.18\n"
    assert runs.printed(text, "analog_uw") == 2.5
    assert runs.printed(text, "ctrl_uw") == 0.18


def test_printed_does_not_match_a_longer_name():
    with pytest.raises(ValueError, match="printed no"):
        runs.printed("total_analog_uw = 3.0\n", "analog_uw")


def test_printed_rejects_garbage():
    with pytest.raises(ValueError, match="no number"):
        runs.printed("analog_uw = failed\n", "analog_uw")
    with pytest.raises(ValueError, match="printed no"):
        runs.printed("", "analog_uw")


def test_link_refuses_a_missing_target(tmp_path):
    with pytest.raises(SystemExit):
        runs.link(tmp_path, "lib.so", tmp_path / "missing.so")


def test_link_points_at_the_target(tmp_path):
    target = tmp_path / "built.so"
    target.write_text("x")
    runs.link(tmp_path, "lib.so", target)
    assert (tmp_path / "lib.so").resolve() == target.resolve()

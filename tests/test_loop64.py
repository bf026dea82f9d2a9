import numpy as np
import pytest

from saat import decode, loop64, waves

HALF = loop64.HALF_PERIOD
VDD = 1.8


def synthetic_run(mu, vbe=0.55, cycles=66, release_cycle=2, x1_sign=+1, drop_int2=False):
    """Waveforms of an ideal loop sampled as the transistor run would be: one point every quarter half-period."""
    step = HALF / 4
    total = (release_cycle + cycles) * 37 * HALF
    time = np.arange(0, total, step)
    h = np.floor(time / HALF).astype(int)
    cycle, phase = h // 37, h % 37
    run = {name: np.zeros_like(time) for name in loop64.LOOP_VECTORS}
    run["time"] = time
    run["rst1"] = np.where(cycle < release_cycle, VDD, 0.0)
    run["tsh"] = np.where(phase == 34, VDD, 0.0)

    x1 = x2 = 0.0
    dvbe = mu * vbe / 2
    x1_wave, x2_wave, bs_wave = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    bit = 0
    for n in range(release_cycle, release_cycle + cycles):
        for p in range(37):
            if p == 2 and not drop_int2:
                x2 += decode.INT2_GAIN * x1
            if p == 4:
                bit = int(x2 + x1 > 0)
            if p == 34:
                x1 += decode.INT1_GAIN * (2 * dvbe - vbe * bit)
            where = (cycle == n) & (phase == p)
            x1_wave[where] = x1
            x2_wave[where] = x2 + x1
            bs_wave[where] = VDD * bit
    run["x1p"] = 0.7 + x1_sign * x1_wave / 2
    run["x1n"] = 0.7 - x1_sign * x1_wave / 2
    run["x2p"] = 0.7 + x2_wave / 2
    run["x2n"] = 0.7 - x2_wave / 2
    run["bs"] = bs_wave
    return run


@pytest.mark.parametrize("mu", [0.3, 0.3871, 0.45])
def test_decode_of_synthetic_run_is_exact(mu):
    found, first, bits, _, steps = loop64.decode_loop(synthetic_run(mu), VDD, 0.55)
    assert found == pytest.approx(mu, abs=1e-9)
    assert first == pytest.approx(mu, abs=1e-9)
    assert len(bits) == loop64.CYCLES


def test_steps_follow_the_bits():
    _, _, bits, _, steps = loop64.decode_loop(synthetic_run(0.4), VDD, 0.55)
    assert steps[bits == 0] == pytest.approx(0.5 * 0.4 * 0.55)
    assert steps[bits == 1] == pytest.approx(0.5 * (0.4 * 0.55 - 0.55))


def test_swapped_integrator_sign_fails():
    with pytest.raises(ValueError, match="sign"):
        loop64.decode_loop(synthetic_run(0.4, x1_sign=-1), VDD, 0.55)


def test_dead_second_integrator_is_seen():
    # the loop still balances as first order, but the second-order decode no longer matches
    found, *_ = loop64.decode_loop(synthetic_run(0.4, drop_int2=True), VDD, 0.55)
    assert abs(found - 0.4) > 2e-3


def test_too_short_run_fails():
    with pytest.raises(ValueError, match="transfers"):
        loop64.decode_loop(synthetic_run(0.4, cycles=20), VDD, 0.55)


def test_never_released_fails():
    run = synthetic_run(0.4)
    run["rst1"][:] = VDD
    with pytest.raises(ValueError, match="released"):
        loop64.decode_loop(run, VDD, 0.55)


def test_front_end_values_are_read():
    assert loop64.front_end_values("vbe_t = 5.5e-01\ndvbe = 1.1e-01\n") == (0.55, 0.11)
    with pytest.raises(ValueError):
        loop64.front_end_values("vbe_t = 5.5e-01\n")


def test_wrdata_reader_rejects_garbage(tmp_path):
    bad = tmp_path / "waves.txt"
    bad.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(ValueError):
        waves.read_wrdata(bad, ["a"])
    with pytest.raises(FileNotFoundError):
        waves.read_wrdata(tmp_path / "missing.txt", ["a"])


def test_wrdata_reader_reads_columns(tmp_path):
    good = tmp_path / "waves.txt"
    good.write_text("0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    found = waves.read_wrdata(good, ["a", "b"])
    assert list(found["a"]) == [1, 2, 3] and list(found["b"]) == [5, 6, 7]


def test_edges_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert waves.rising_edges(time, values, 0.5) == pytest.approx([0.5])
    assert waves.falling_edges(time, values, 0.5) == pytest.approx([2.5])

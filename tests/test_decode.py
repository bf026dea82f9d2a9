import numpy as np
import pytest

from saat import decode


@pytest.mark.parametrize("mu", [0.28, 1 / 3, 0.4137, 0.48])
def test_second_order_decode_is_exact_on_an_ideal_loop(mu):
    bits, x1, x2 = decode.run_loop(mu, 64, vbe=0.55)
    x2_final = x2[-1]
    assert decode.mu_from_bits(bits, x2_final, 0.55) == pytest.approx(mu, abs=1e-12)


def test_first_order_decode_is_exact_on_an_ideal_loop():
    bits, x1, _ = decode.run_loop(0.3712, 64, vbe=0.6)
    assert decode.mu_first_order(bits, x1[-1], 0.6) == pytest.approx(0.3712, abs=1e-12)


def test_bits_alone_miss_by_the_residue():
    bits, x1, x2 = decode.run_loop(0.35, 64)
    x2_final = x2[-1]
    exact = decode.mu_from_bits(bits, x2_final, 0.5)
    without = decode.mu_from_bits(bits, 0.0, 0.5)
    assert abs(exact - without) > 1e-5


def test_swapped_residue_sign_is_caught():
    bits, x1, x2 = decode.run_loop(0.41, 64)
    x2_final = x2[-1]
    assert abs(decode.mu_from_bits(bits, -x2_final, 0.5) - 0.41) > 2e-4


def test_factor_two_in_vbe_is_caught():
    # a short conversion, so that the residue weighs enough to show the scale
    bits, x1, x2 = decode.run_loop(0.3, 8, vbe=0.5)
    assert decode.mu_from_bits(bits, x2[-1], 0.5) == pytest.approx(0.3, abs=1e-12)
    assert abs(decode.mu_from_bits(bits, x2[-1], 1.0) - 0.3) > 1e-3
    assert abs(decode.mu_from_bits(bits, x2[-1], 0.25) - 0.3) > 1e-3


def test_weights_fall_with_cycle():
    weights = decode.coi_weights(4)
    assert list(weights) == [3, 2, 1, 0]


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        decode.mu_from_bits([0, 1, 2], 0.0, 0.5)
    with pytest.raises(ValueError):
        decode.mu_from_bits([0, 1, 1], 0.0, 0.0)
    with pytest.raises(ValueError):
        decode.mu_from_bits([1], 0.0, 0.5)

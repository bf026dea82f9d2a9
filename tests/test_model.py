"""The real-number model on loops with known answers."""

import pytest

from saat import decode, model


@pytest.fixture(scope="module", autouse=True)
def built():
    if not model.BINARY.exists():
        pytest.fail(f"{model.BINARY} is missing: run 'make model' first")


def conversion(params, folder, cycles=64):
    model.write_params(params, folder / "params.txt")
    return model.decoded(model.run(folder / "params.txt", ["reset", f"decode {cycles}"], folder))


def test_ideal_loop_decodes_exactly(tmp_path):
    bits, x1, x2, vbe, dvbe = conversion(model.ideal_params(), tmp_path)
    assert dvbe == pytest.approx(1.380649e-23 * 308.15 / 1.602176634e-19 * 3.4657359, rel=1e-4)
    assert decode.mu_from_bits(bits, x2, vbe) == pytest.approx(2 * dvbe / vbe, abs=1e-5)


def test_doubled_capacitor_ratio_is_caught(tmp_path):
    params = model.ideal_params()
    params["cint1_f"] = params["cs_f"]
    bits, x1, x2, vbe, dvbe = conversion(params, tmp_path)
    # The loop still balances, so only the residue carries the ratio: 4e-4 here against 1e-7 ideal.
    assert abs(decode.mu_from_bits(bits, x2, vbe) - 2 * dvbe / vbe) > 1e-4


def test_offset_moves_mu_by_its_charge(tmp_path):
    params = model.ideal_params()
    params["points"][0]["ota1"]["offset_v"] = 2e-3
    bits, x1, x2, vbe, dvbe = conversion(params, tmp_path)
    # 2 Cs of plate on each side carry the split, so the charge is 2 Vos a cycle and mu moves by 2 Vos/VBE
    assert decode.mu_from_bits(bits, x2, vbe) - 2 * dvbe / vbe == pytest.approx(2 * 2e-3 / vbe, rel=0.05)


def test_missing_parameter_fails(tmp_path):
    params = model.ideal_params()
    del params["points"][0]["ota1"]["gain"]
    with pytest.raises(KeyError):
        model.write_params(params, tmp_path / "params.txt")
    model.write_params(model.ideal_params(), tmp_path / "params.txt")
    lines = (tmp_path / "params.txt").read_text().splitlines()
    (tmp_path / "params.txt").write_text("\n".join(line for line in lines if "ota1_gain" not in line) + "\n")
    with pytest.raises(RuntimeError, match="misses a parameter"):
        model.run(tmp_path / "params.txt", ["reset", "decode 64"], tmp_path)


def test_garbled_line_fails(tmp_path):
    model.write_params(model.ideal_params(), tmp_path / "params.txt")
    with open(tmp_path / "params.txt", "a") as file:
        file.write("0 0 c_node_f lots 0\n")
    with pytest.raises(RuntimeError, match="unreadable"):
        model.run(tmp_path / "params.txt", ["reset", "decode 64"], tmp_path)


def test_whole_conversion_decodes_before_the_reset(tmp_path):
    # the last cycle of a conversion is followed by the integrators' reset, which must not be read
    bits, x1, x2, vbe, dvbe = conversion(model.ideal_params(), tmp_path, cycles=177)
    assert x2 != 0.0
    assert decode.mu_from_bits(bits, x2, vbe) == pytest.approx(2 * dvbe / vbe, abs=1e-5)

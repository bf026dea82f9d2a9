import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "sizing"))
import gmid  # noqa: E402


def square_law_table(folder):
    """A device whose current is 1 uA/um at gm/ID 10 and rises as vgs^2 above a 0.4 V threshold."""
    vgs = np.linspace(0, 1.8, 361)
    overdrive = np.maximum(vgs - 0.4, 1e-3)
    current = 1e-6 * (overdrive / 0.2) ** 2 * gmid.WIDTH
    gm = 2 * current / overdrive
    gds = current / 10
    cgg = np.full_like(vgs, 1e-15)
    np.savez(folder / "square.npz", vgs=vgs, length=np.array([1.0]), width=gmid.WIDTH,
             vds=gmid.VDS, id=current[None], gm=gm[None], gds=gds[None], cgg=cgg[None])


def test_lookup_on_a_known_device(tmp_path):
    square_law_table(tmp_path)
    table = gmid.Table("square", folder=tmp_path)
    density, gain, transit, vgs = table.at_gmid(1.0, 10.0)
    assert density == pytest.approx(1e-6, rel=0.01)
    assert vgs == pytest.approx(0.6, abs=0.005)
    assert gain == pytest.approx(100, rel=0.01)
    assert table.width_for(1.0, 10.0, 4e-6) == pytest.approx(4.0, rel=0.01)


def test_higher_gm_id_means_lower_density(tmp_path):
    square_law_table(tmp_path)
    table = gmid.Table("square", folder=tmp_path)
    assert table.at_gmid(1.0, 20.0)[0] < table.at_gmid(1.0, 5.0)[0]


def test_unswept_length_and_range_fail(tmp_path):
    square_law_table(tmp_path)
    table = gmid.Table("square", folder=tmp_path)
    with pytest.raises(ValueError, match="swept"):
        table.at_gmid(0.5, 10.0)
    with pytest.raises(ValueError, match="outside"):
        table.at_gmid(1.0, 5000.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="make gmid"):
        gmid.Table("nothing", folder=tmp_path)

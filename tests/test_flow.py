import pytest

from saat import flow

SETUP_HOLD = """\
Startpoint: bs (input port clocked by clk)
         12731.109   slack (MET)
worst slack max 12731.109
            -0.031   slack (VIOLATED)
worst slack min -0.031
"""


def test_known_slack():
    assert flow.worst_slack(SETUP_HOLD, "max") == pytest.approx(12731.109)
    assert flow.worst_slack(SETUP_HOLD, "min") == pytest.approx(-0.031)


@pytest.mark.parametrize("first, second", [(0.25, 0.093), (0.093, 0.25)])
def test_worst_of_two(first, second):
    text = f"worst slack min {first}\nworst slack min {second}\n"
    assert flow.worst_slack(text, "min") == pytest.approx(0.093)


@pytest.mark.parametrize("text", ["", "worst slack max 1.0\n", "worst slack min abc\n",
                                  "worst slack min nan\n"])
def test_missing_or_garbled_slack(text):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(text, "min")


ROUTE_LOG = """\
    Completing 90% with 45 violations.
[INFO DRT-0199]   Number of violations = 45.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
"""
DRC_REPORT = """\
violation type: Short
    srcs: net1 net2
violation type: Metal Spacing
    srcs: net3
"""


def test_route_counts():
    assert flow.drc_count(ROUTE_LOG, DRC_REPORT) == 2
    assert flow.antenna_count(ROUTE_LOG) == 3


def test_route_count_missing_or_disagreeing():
    with pytest.raises(flow.ReportError):
        flow.drc_count("[INFO DRT-0199]   Number of violations = 3.\n", DRC_REPORT)
    with pytest.raises(flow.ReportError):
        flow.drc_count("detailed_route crashed\n", "")
    with pytest.raises(flow.ReportError):
        flow.antenna_count("[INFO ANT-0002] Found 0 net violations.\n")


def test_check_setup_section():
    flow.check_constrained("check_setup begin\ncheck_setup end\nworst slack max 1.0\n")
    with pytest.raises(flow.ReportError):
        flow.check_constrained("worst slack max 1.0\n")
    with pytest.raises(flow.ReportError):
        flow.check_constrained("check_setup begin\nWarning: There is 1 unconstrained endpoint.\n"
                               "check_setup end\n")
    with pytest.raises(flow.ReportError):
        flow.check_constrained("check_setup begin\nopenroad crashed\n")


def test_derate_and_files(tmp_path):
    flow.check_derate("set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n")
    with pytest.raises(flow.ReportError):
        flow.check_derate("set_timing_derate -early 0.9000\nset_timing_derate -late 1.0500\n")
    with pytest.raises(flow.ReportError):
        flow.read(tmp_path / "5_route_drc.rpt")
    assert flow.cell_count("      861 8.78E+03 cells\n") == 861
    with pytest.raises(flow.ReportError):
        flow.cell_count("Chip area 8775.9\n")

"""The controller through the stock OpenROAD flow: routed slack at each corner, and routing violations."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
RUN = "sky130hd/saat_ctrl/base"
SDC = ROOT / "flow" / "constraint.sdc"

# The kit has no library at 0 or 70 C, so each corner is timed with the libraries on either side of
# its temperature, one at a time, and the worse slack counts. The flow repairs against the first.
CORNERS = {
    "slow": ["sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ss_100C_1v60.lib"],
    "fast": ["sky130_fd_sc_hd__ff_n40C_1v95.lib", "sky130_fd_sc_hd__ff_100C_1v95.lib"],
}

# One library's timing on the routed database, against the committed constraints.
# check_setup prints nothing when every endpoint is constrained.
STA = """\
set_cmd_units -time ns
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
foreach side {{max min}} {{
  report_checks -path_delay $side -group_path_count 1 -rise_to [get_clocks clk] -format end
  report_checks -path_delay $side -group_path_count 1 -fall_to [get_clocks clk] -format end
  report_checks -path_delay $side -group_path_count 1 -digits 3
  report_worst_slack -$side -digits 3
}}
"""


class ReportError(ValueError):
    pass


def worst_slack(text, side):
    """The worst of the 'worst slack' lines for one side (max: setup, min: hold) in an STA log."""
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.MULTILINE)
    if not found:
        raise ReportError(f"the timing report has no 'worst slack {side}' line")
    try:
        values = [float(value) for value in found]
    except ValueError:
        values = []
    if not values or not all(math.isfinite(value) for value in values):
        raise ReportError(f"the timing report gives worst slack {side} as {found}")
    return min(values)


def check_constrained(text):
    """check_setup must have run and found nothing unconstrained."""
    found = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise ReportError("the timing log has no check_setup section")
    if found.group(1).strip():
        raise ReportError(f"check_setup reports: {found.group(1).strip()}")


def check_derate(sdc):
    """The constraints must carry the 5 % derate, early and late."""
    early = re.search(r"^set_timing_derate -early 0\.950*\s*$", sdc, re.MULTILINE)
    late = re.search(r"^set_timing_derate -late 1\.050*\s*$", sdc, re.MULTILINE)
    if not (early and late):
        raise ReportError("the constraints have no 0.95 early and 1.05 late derate")


def drc_count(route_log, drc_report):
    """Detailed-route violations: the router's own count, which must agree with its report's entries."""
    found = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", route_log)
    if not found:
        raise ReportError("the route log has no final violation count (DRT-0199)")
    count = int(found[-1])
    entries = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if entries != count:
        raise ReportError(f"the router counts {count} violations and its report lists {entries}")
    return count


def antenna_count(route_log):
    """Nets that break the antenna rule in the last check after detailed routing."""
    nets = re.findall(r"ANT-0002\]\s+Found (\d+) net violations", route_log)
    pins = re.findall(r"ANT-0001\]\s+Found (\d+) pin violations", route_log)
    if not nets or not pins:
        raise ReportError("the route log has no antenna check (ANT-0001, ANT-0002)")
    return int(nets[-1])


def cell_count(synth_stat):
    found = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", synth_stat, re.MULTILINE)
    if not found:
        raise ReportError("the synthesis statistics give no cell count")
    return int(found.group(1))


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def library_timing(results, library, folder):
    """Run OpenSTA on the routed design with one library alone; return its log."""
    name = library.removeprefix("sky130_fd_sc_hd__").removesuffix(".lib")
    liberty = KIT_LIB / library
    if not liberty.is_file():
        raise ReportError(f"{liberty} is missing")
    script = folder / f"sta_{name}.tcl"
    script.write_text(STA.format(liberty=liberty, results=results, sdc=SDC))
    log = folder / f"sta_{name}.log"
    with open(log, "w") as out:
        code = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                              stdout=out, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if code != 0 or re.search(r"^\[?ERROR", text, re.MULTILINE):
        raise ReportError(f"OpenSTA failed with {name} (exit {code}); see {log}")
    check_constrained(text)
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "work"
    if subprocess.run(["sh", str(ROOT / "flow" / "run.sh"), str(work)]).returncode != 0:
        sys.exit(f"the flow failed; see {work / 'flow.log'}")

    results = work / "results" / RUN
    reports = work / "reports" / RUN
    try:
        figures = {"cells": cell_count(read(reports / "synth_stat.txt"))}
        check_derate(read(SDC))
        for corner, libraries in CORNERS.items():
            logs = [library_timing(results, library, folder) for library in libraries]
            figures[f"setup_slack_{corner}_ns"] = min(worst_slack(text, "max") for text in logs)
            figures[f"hold_slack_{corner}_ns"] = min(worst_slack(text, "min") for text in logs)
        route_log = read(work / "logs" / RUN / "5_2_route.log")
        drc = drc_count(route_log, read(reports / "5_route_drc.rpt"))
        read(reports / "drt_antennas.log")
        antenna = antenna_count(route_log)
    except ReportError as error:
        sys.exit(str(error))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"route_violations = {drc + antenna}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()

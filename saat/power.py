"""Supply power: the analog blocks at transistor level with the controller in d_cosim, and the
controller's kit-cell netlist from the kit's Liberty with the switching activity of a gate-level run."""

import os
import re
import subprocess
import sys
from pathlib import Path

from saat import loop64, runs

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
CONTROLLER = ROOT / "build" / "ctrl" / "saat_ctrl.v"
ACTIVITY_BENCH = ROOT / "benches" / "ctrl_activity.sv"
PERIOD_NS = 1e9 / 32768

# The kit has no 35 C library; the nearest typical one is at 25 C and 1.8 V.
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"

POWER = """\
read_liberty {liberty}
read_verilog {netlist}
link_design saat_ctrl
create_clock -name clk -period {period} [get_ports clk]
read_vcd -scope ctrl_activity/dut {vcd}
report_power -digits 6
"""


def checked(command, folder, name, timeout):
    """Run a tool in the run folder; its output, or an exit with its log."""
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.exit(f"{name} failed (exit {done.returncode}); see {folder / (name + '.log')}")
    return done.stdout + done.stderr


def controller_power(folder):
    """(internal, switching, leakage, total) in uW over one conversion period with its arithmetic."""
    verilog = KIT / "verilog"
    checked(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "ctrl_activity.vvp",
             "-s", "ctrl_activity", str(verilog / "primitives.v"), str(verilog / "sky130_fd_sc_hd.v"),
             str(CONTROLLER), str(ACTIVITY_BENCH)], folder, "ctrl_activity_build", 300)
    checked(["vvp", "-n", "ctrl_activity.vvp", "+vcd=ctrl_activity.vcd"], folder, "ctrl_activity", 600)
    (folder / "ctrl_power.tcl").write_text(POWER.format(liberty=LIBERTY, netlist=CONTROLLER, period=PERIOD_NS,
                                                        vcd="ctrl_activity.vcd"))
    report = checked(["sta", "-no_splash", "-exit", "ctrl_power.tcl"], folder, "ctrl_power", 300)
    annotated = re.search(r"Annotated (\d+) pin activities", report)
    if annotated is None or int(annotated.group(1)) == 0:
        sys.exit("OpenSTA annotated no switching activity from the gate-level run")
    total = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", report, re.M)
    if total is None:
        sys.exit("OpenSTA's power report has no Total line")
    return tuple(1e6 * float(value) for value in total.groups())


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs.link(folder, "saat_ctrl_cosim.so", loop64.COSIM)
    if not CONTROLLER.exists():
        sys.exit(f"{CONTROLLER} is missing: run 'make synth' first")

    analog = runs.start("power_analog.sp", folder, "power_analog")
    internal_uw, switching_uw, leakage_uw, controller_uw = controller_power(folder)
    analog_uw = runs.printed(runs.finish(*analog, "power_analog", folder), "analog_uw")
    print(f"analog_uw = {analog_uw:.4f}")
    print(f"ctrl_internal_uw = {internal_uw:.4f}")
    print(f"ctrl_switching_uw = {switching_uw:.4f}")
    print(f"ctrl_leakage_uw = {leakage_uw:.4f}")
    print(f"ctrl_uw = {controller_uw:.4f}")
    print(f"total_uw = {analog_uw + controller_uw:.4f}")
    print(f"cpu_s = {runs.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

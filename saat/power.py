"""Supply power: the analog blocks with the controller in d_cosim, plus the controller's kit cells alone."""

import os
import sys
from pathlib import Path

from saat import loop64, runs

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CONTROLLER = ROOT / "build" / "ctrl" / "saat_ctrl.spice"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    runs.link(folder, "saat_ctrl_cosim.so", loop64.COSIM)
    runs.link(folder, "kit_cells.spice", KIT_CELLS)
    if not CONTROLLER.exists():
        sys.exit(f"{CONTROLLER} is missing: run 'make synth' first")

    analog = runs.start("power_analog.sp", folder, "power_analog")
    controller = runs.start("power_ctrl.sp", folder, "power_ctrl")
    analog_uw = runs.printed(runs.finish(*analog, "power_analog", folder), "analog_uw")
    controller_uw = runs.printed(runs.finish(*controller, "power_ctrl", folder), "ctrl_uw")
    print(f"analog_uw = {analog_uw:.4f}")
    print(f"ctrl_uw = {controller_uw:.4f}")
    print(f"total_uw = {analog_uw + controller_uw:.4f}")
    print(f"cpu_s = {runs.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

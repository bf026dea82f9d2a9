"""ngspice runs of the project's own decks inside a signoff command bench."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_folder():
    """The run folder that signoff gives a command bench, holding its header and netlist."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    for name in ("header.spice", "cells.spice"):
        if not (folder / name).exists():
            sys.exit(f"{folder / name} is missing")
    return folder


def start(deck, folder, name, copy=True, yielding=False):
    """Copy benches/<deck> into the run folder, unless it was written there, and start ngspice on it.

    A yielding run is niced, so that the short model runs give way to loop64's long transistor run,
    which is the last to finish.
    """
    if copy:
        shutil.copy(ROOT / "benches" / deck, folder / deck)
    log = open(folder / f"{name}.log", "w")
    # line-buffered, so that progress lines reach the log while the run goes on
    command = ["stdbuf", "-oL", "ngspice", "-b", deck]
    if yielding:
        command = ["nice", "-n", "10"] + command
    return subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT), log


def finish(process, log, name, folder):
    """Wait for a run; exit with a message if it failed, else return its log."""
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0 or "simulation(s) aborted" in text or "Timestep too small" in text:
        sys.exit(f"ngspice failed on {name} (exit {code}); see {folder / (name + '.log')}")
    return text


def printed(text, name):
    """The last value printed as 'name = number'."""
    found = [line.split("=", 1)[1].split()[0] for line in text.splitlines()
             if "=" in line and line.split("=", 1)[0].strip() == name]
    if not found:
        raise ValueError(f"the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise ValueError(f"the run printed {name} = {found[-1]}, which is no number") from None


def link(folder, name, target):
    """Link a built file into the run folder, or exit if it was never built."""
    target = Path(target)
    if not target.exists():
        sys.exit(f"{target} is missing: run 'make' first")
    place = folder / name
    place.unlink(missing_ok=True)
    place.symlink_to(target)


def child_cpu_seconds():
    """CPU time of every finished child of this process so far: ngspice, model, logic and flow runs."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime

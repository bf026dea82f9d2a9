"""ctrl_reset: unknown bits of saat_ctrl after reset, over every signal that Icarus dumps of it."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from saat import runs

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "saat_ctrl.sv", ROOT / "tests" / "ctrl" / "ctrl_reset.sv"]

# Locals of functions and tasks hold nothing between calls, so they are not state.
SKIPPED_SCOPES = {"function", "task"}


def tool(name):
    path = shutil.which(name)
    if path is None:
        sys.exit(f"{name} is not installed")
    return path


def read_dump(path):
    """Signals of the dump as {id: [name, width]} and their changes as [(time, id, value)]."""
    signals, changes = {}, []
    scopes = []
    time = 0
    in_header = True
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if in_header:
            if words[0] == "$scope":
                scopes.append((words[1], words[2]))
            elif words[0] == "$upscope":
                scopes.pop()
            elif words[0] == "$var":
                if not any(kind in SKIPPED_SCOPES for kind, _ in scopes):
                    name = ".".join(scope for _, scope in scopes) + "." + words[4]
                    signals.setdefault(words[3], [name, int(words[2])])
            elif words[0] == "$enddefinitions":
                in_header = False
            continue
        if words[0].startswith("#"):
            time = int(words[0][1:])
        elif words[0][0] in "bBrR":
            changes.append((time, words[1], words[0][1:].lower()))
        elif words[0][0] in "01xXzZ" and not words[0].startswith("$"):
            changes.append((time, words[0][1:], words[0][0].lower()))
    return signals, changes


def unknown_at(signals, changes, time):
    """Signals with an x or z bit at a time (changes at that very time count), and their unknown bits."""
    values = {}
    for when, ident, value in changes:
        if when > time:
            break
        values[ident] = value
    found = []
    for ident, (name, width) in signals.items():
        value = values.get(ident)
        if value is None:
            found.append((name, width))
            continue
        if re.fullmatch(r"[-+0-9.e]+", value) and not re.fullmatch(r"[01]+", value):
            continue
        # a vector's value drops leading zeros, and a leading x or z stands for its missing bits
        padded = value.rjust(width, value[0] if value[0] in "xz" else "0")
        bits = sum(bit in "xz" for bit in padded)
        if bits:
            found.append((name, bits))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ctrl_reset"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "ctrl_reset.vvp"
    dump = folder / "ctrl_reset.vcd"
    done = subprocess.run([tool("iverilog"), "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image),
                           *map(str, SOURCES)], capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit(f"iverilog failed:\n{done.stderr[-3000:]}")
    done = subprocess.run([tool("vvp"), "-n", str(image), f"+dump={dump}"], cwd=folder, capture_output=True,
                          text=True)
    output = done.stdout + done.stderr
    (folder / "ctrl_reset.log").write_text(output)
    if done.returncode != 0 or "ERROR" in output:
        sys.exit(f"the reset test failed to run:\n{output[-3000:]}")

    checks = re.findall(r"^check (\w+) (\d+)$", output, re.M)
    if [name for name, _ in checks] != ["asserted", "held", "released", "running"]:
        sys.exit(f"the reset test did not reach its checks:\n{output[-3000:]}")
    header = Path(dump).read_text()[:2000]
    if not re.search(r"\$timescale\s+1ps\s+\$end", header):
        sys.exit("the dump is not in picoseconds, as the checks' times are")
    signals, changes = read_dump(dump)
    if not any(name.endswith(".temp") for name, _ in signals.values()):
        sys.exit("the dump holds no controller outputs")

    total = 0
    for name, time in checks:
        unknown = unknown_at(signals, changes, int(time))
        bits = sum(count for _, count in unknown)
        total += bits
        listed = ", ".join(f"{signal} ({count})" for signal, count in unknown[:12])
        print(f"check {name}: {bits} unknown bits in {len(signals)} signals{': ' + listed if listed else ''}")
    print(f"unknown_bits = {total}")
    print(f"cpu_s = {runs.child_cpu_seconds():.1f}")


if __name__ == "__main__":
    main()

"""CPU seconds of each bench of a sign-off run, summed over its runs.

A command bench prints its own CPU time (cpu_s: its ngspice, model, logic and flow runs together);
a deck's log holds ngspice's total analysis time, which leaves out the reading of the models.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

SOURCES = (
    ("command", "command.log", re.compile(r"^cpu_s = ([0-9.]+)$", re.M)),
    ("deck", "run.log", re.compile(r"^Total analysis time \(seconds\) = ([0-9.]+)$", re.M)),
)


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    totals = defaultdict(lambda: [0, 0.0, 0])
    for kind, log_name, pattern in SOURCES:
        for log in sorted(root.glob(f"*/spec/*/*/{log_name}")):
            config, bench = log.parts[-5], log.parts[-3]
            found = pattern.findall(log.read_text(errors="replace"))
            entry = totals[(config, bench, kind)]
            entry[0] += 1
            if found:
                entry[1] += float(found[-1])
            else:
                entry[2] += 1
    if not totals:
        sys.exit(f"no bench runs under {root}")
    print(f"{'configuration':14} {'bench':14} {'kind':8} {'runs':>5} {'cpu_s':>9} {'no time':>8}")
    for (config, bench, kind), (count, seconds, missing) in sorted(totals.items()):
        print(f"{config:14} {bench:14} {kind:8} {count:5d} {seconds:9.0f} {missing:8d}")
    print(f"all benches: {sum(entry[1] for entry in totals.values()) / 60:.1f} CPU-minutes")


if __name__ == "__main__":
    main()

"""CPU seconds that each command bench of a sign-off run printed (cpu_s), summed over its runs."""

import re
import sys
from collections import defaultdict
from pathlib import Path


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff")
    totals = defaultdict(lambda: [0, 0.0, 0])
    for log in sorted(root.glob("*/spec/*/*/command.log")):
        config, bench = log.parts[-5], log.parts[-3]
        found = re.findall(r"^cpu_s = ([0-9.]+)$", log.read_text(errors="replace"), re.M)
        entry = totals[(config, bench)]
        entry[0] += 1
        if found:
            entry[1] += float(found[-1])
        else:
            entry[2] += 1
    if not totals:
        sys.exit(f"no command bench runs under {root}")
    print(f"{'configuration':14} {'bench':14} {'runs':>5} {'cpu_s':>9} {'no cpu_s':>9}")
    for (config, bench), (count, seconds, missing) in sorted(totals.items()):
        print(f"{config:14} {bench:14} {count:5d} {seconds:9.0f} {missing:9d}")


if __name__ == "__main__":
    main()

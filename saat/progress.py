"""Run a command and echo the progress lines that a simulation log gains meanwhile."""

import subprocess
import sys
import time
from pathlib import Path

MARK = "progress:"


def new_lines(log, offset):
    """Progress lines written to log after offset, and the offset after them."""
    try:
        with open(log, "rb") as file:
            file.seek(offset)
            data = file.read()
    except FileNotFoundError:
        return [], 0
    end = data.rfind(b"\n") + 1
    lines = data[:end].decode(errors="replace").splitlines()
    return [line.strip() for line in lines if line.strip().startswith(MARK)], offset + end


def main(argv, interval=5):
    if len(argv) < 3 or argv[1] != "--":
        sys.exit("usage: python3 -m saat.progress LOG -- COMMAND ...")
    log = Path(argv[0])
    log.unlink(missing_ok=True)
    process = subprocess.Popen(argv[2:])
    offset = 0
    while process.poll() is None:
        time.sleep(interval)
        lines, offset = new_lines(log, offset)
        for line in lines:
            print(line, flush=True)
    return process.returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

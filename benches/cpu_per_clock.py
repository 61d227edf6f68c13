#!/usr/bin/env python3
# ============================================================================
# cpu_per_clock.py  CPU seconds a clock from an ngspice bench log
# ============================================================================
import os
import re
import sys

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
TIME = re.compile(rf"^\s*Transient analysis time\s*=\s*{NUMBER}\s*$")
CLOCKS = re.compile(r"^\s*(\w+)_clocks\s*=\s*(\S+)\s*$")
CLOCK_COUNT = re.compile(rf"^{NUMBER}$")


class LogError(Exception):
    pass


def cpu_per_clock(text):
    times, clocks = [], []
    for line in text.splitlines():
        if "Transient analysis time" in line:
            match = TIME.match(line)
            if not match:
                raise LogError(f"unparsed time line: {line.strip()}")
            times.append(float(match[1]))
        elif match := CLOCKS.match(line):
            if not CLOCK_COUNT.match(match[2]):
                raise LogError(f"unparsed clock count: {line.strip()}")
            count = float(match[2])
            if count != int(count) or count < 1:
                raise LogError(f"clock count is not a whole positive number: {line.strip()}")
            clocks.append(int(count))
    # rusage trantime adds up over the transients of one circuit, so the last
    # value covers them all and the clock counts printed after each are summed.
    if not times:
        raise LogError("no transient time in the log")
    if len(times) != len(clocks):
        raise LogError(f"{len(times)} transient times but {len(clocks)} clock counts")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise LogError("transient time falls between runs, so it is not cumulative")
    if times[-1] <= 0:
        raise LogError("transient time is not positive")
    return times[-1] / sum(clocks)


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log")
    try:
        with open(path, errors="replace") as log:
            value = cpu_per_clock(log.read())
    except (OSError, ValueError, LogError) as error:
        print(f"cpu_per_clock: {path}: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s_per_clock = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
# ============================================================================
# cpu_per_clock.py  CPU seconds a clock from an ngspice bench log
# ============================================================================
import argparse
import os
import re
import sys

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
TIME = re.compile(rf"^\s*Transient analysis time\s*=\s*{NUMBER}\s*$")
CLOCKS = re.compile(r"^\s*(\w+)_clocks\s*=\s*(\S+)\s*$")
CLOCK_COUNT = re.compile(rf"^{NUMBER}$")


class LogError(Exception):
    pass


def take_time(line, times):
    """Add the time of a 'Transient analysis time' line; False for any other."""
    if "Transient analysis time" not in line:
        return False
    match = TIME.match(line)
    if not match:
        raise LogError(f"unparsed time line: {line.strip()}")
    times.append(float(match[1]))
    return True


def last_time(times):
    # rusage trantime adds up over the transients of one circuit, and a
    # reset starts it again, so the last value covers every run only where
    # the times never fall.
    if not times:
        raise LogError("no transient time in the log")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise LogError("transient time falls between runs, so it is not cumulative")
    if times[-1] <= 0:
        raise LogError("transient time is not positive")
    return times[-1]


def take_clocks(line, clocks, name=None):
    """Add the count of a 'NAME_clocks = N' line, of the given NAME only
    where one is given; False for any other."""
    match = CLOCKS.match(line)
    if not match or (name is not None and match[1] != name):
        return False
    if not CLOCK_COUNT.match(match[2]):
        raise LogError(f"unparsed clock count: {line.strip()}")
    count = float(match[2])
    if count != int(count) or count < 1:
        raise LogError(f"clock count is not a whole positive number: {line.strip()}")
    clocks.append(int(count))
    return True


def cpu_per_clock(text):
    times, clocks = [], []
    for line in text.splitlines():
        if not take_time(line, times):
            take_clocks(line, clocks)
    if times and len(times) != len(clocks):
        raise LogError(f"{len(times)} transient times but {len(clocks)} clock counts")
    return last_time(times) / sum(clocks)


def cpu_total(text):
    """CPU seconds of all transients of a bench without a clock."""
    times = []
    for line in text.splitlines():
        take_time(line, times)
    return last_time(times)


def main(argv):
    parser = argparse.ArgumentParser(prog="cpu_per_clock",
                                     description="CPU seconds a clock from an ngspice bench log")
    parser.add_argument("--total", action="store_true",
                        help="CPU seconds of all transients, for a bench without a clock")
    parser.add_argument("log", nargs="?",
                        default=os.path.join(os.environ.get("SIGNOFF_DIR", ""), "run.log"))
    options = parser.parse_args(argv[1:])
    try:
        with open(options.log, errors="replace") as log:
            text = log.read()
        value = cpu_total(text) if options.total else cpu_per_clock(text)
    except (OSError, ValueError, LogError) as error:
        print(f"cpu_per_clock: {options.log}: {error}", file=sys.stderr)
        return 1
    if options.total:
        print(f"cpu_s = {value:.6g}")
    else:
        print(f"cpu_s_per_clock = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

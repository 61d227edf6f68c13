# ============================================================================
# pending.py  Result of an own check against the pending list
# ============================================================================

import argparse
import fnmatch
import pathlib
import sys

KEY_PARTS = (2, 3)


class Unreadable(Exception):
    pass


def rows(path):
    """Key and reason of every row; a blank line or '#' line is none."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise Unreadable(f"no pending list {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or len(fields[0].split(":")) not in KEY_PARTS:
            raise Unreadable(f"{path.name} line {number}: {line}")
        found.append((fields[0], fields[1].strip()))
    return found


def covers(pattern, key):
    """A row NAME:CHECK covers every item of that check."""
    wanted = pattern.split(":")
    given = key.split(":")
    if len(wanted) == 2:
        given = given[:2]
    return len(wanted) == len(given) and all(
        fnmatch.fnmatchcase(part, want) for part, want in zip(given, wanted))


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--list", default="signoff/pending")
    parser.add_argument("--result", type=int, required=True)
    parser.add_argument("key")
    options = parser.parse_args(arguments)

    if len(options.key.split(":")) != 3:
        print(f"{options.key}: a result is keyed NAME:CHECK:ITEM")
        return 2
    try:
        reasons = [reason for pattern, reason in rows(options.list) if covers(pattern, options.key)]
    except Unreadable as error:
        print(f"{options.key}: {error}")
        return 2

    if options.result == 0 and reasons:
        print(f"{options.key}: passes, so its pending row must be removed")
        return 1
    if options.result == 0:
        return 0
    if reasons:
        print(f"open: {options.key}  {reasons[0]}")
        return 0
    print(f"{options.key}: FAILED")
    return 1


if __name__ == "__main__":
    sys.exit(main())

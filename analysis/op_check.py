#!/usr/bin/env python3
"""Operating-point faults in ngspice logs"""

import re
import sys

FAULTS = re.compile(r"singular matrix|transient op|gmin stepping failed|source stepping failed|no convergence", re.I)


def faults(text):
    """The log lines that show an operating point that did not converge on its own."""
    return [line.strip() for line in text.splitlines() if FAULTS.search(line)]


def main(paths):
    if not paths:
        print("usage: op_check.py RUN_LOG ...", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            with open(path, errors="replace") as stream:
                text = stream.read()
        except OSError as error:
            print(f"op_check: {path}: cannot be read ({error.strerror})")
            failed = True
            continue
        if "Doing analysis at TEMP" not in text:
            print(f"op_check: {path}: no analysis ran")
            failed = True
            continue
        found = faults(text)
        for line in found[:5]:
            print(f"op_check: {path}: {line}")
        if found:
            failed = True
        else:
            print(f"op_check: {path}: operating point converged directly")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

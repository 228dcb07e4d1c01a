# ==============================================================================
# trim.py  Check of the bench's trim search
# ==============================================================================
"""Check that a bench kept the trim code whose pole is nearest its target.

The search logs its target, one line for every code it measures and one for
the code it keeps, with poles in MHz::

    trim search: target_mhz 10
    trim search: code 16 pole_mhz 9.204000e+00
    trim search: chosen 12
"""
import argparse
import re
import sys
from pathlib import Path

from altphase_sizer import DesignError
from altphase_sizer.measure import read_number, run_folder

PREFIX = "trim search:"
CODES  = range(32)

INTEGER = re.compile(r"[+-]?\d+")


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def read_code(field, number):
    if not INTEGER.fullmatch(field):
        raise DesignError(f"log line {number}: trim code {field!r} is not an integer")
    code = int(field)
    if code not in CODES:
        raise DesignError(f"log line {number}: trim code {code} is outside {CODES[0]} to {CODES[-1]}")
    return code


def read_frequency(field, number, name):
    value = read_number(field, f"log line {number}: {name}")
    if value <= 0:
        raise DesignError(f"log line {number}: {name} {field} is not positive")
    return value * 1e6


def parse_search(text):
    """Target in Hz, measured (code, pole in Hz) pairs in log order, and the chosen code."""
    targets = []
    search = []
    tried = {}
    chosen = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith(PREFIX):
            continue

        fields = line[len(PREFIX):].split()
        if len(fields) == 2 and fields[0] == "target_mhz":
            targets.append((read_frequency(fields[1], number, "target_mhz"), number))
        elif len(fields) == 4 and fields[0] == "code" and fields[2] == "pole_mhz":
            code = read_code(fields[1], number)
            pole = read_frequency(fields[3], number, "pole_mhz")
            if code in tried:
                raise DesignError(f"trim code {code} was measured twice (log lines {tried[code]} and {number})")
            tried[code] = number
            search.append((code, pole))
        elif len(fields) == 2 and fields[0] == "chosen":
            chosen.append((read_code(fields[1], number), number))
        else:
            raise DesignError(f"log line {number}: expected 'target_mhz X', 'code N pole_mhz X' or "
                              f"'chosen N' after {PREFIX!r}, got {line!r}")

    if not targets:
        raise DesignError("the trim search logged no target (no 'trim search: target_mhz' line)")
    if len(targets) > 1:
        lines = ", ".join(str(number) for _, number in targets)
        raise DesignError(f"the trim search logged a target {len(targets)} times (log lines {lines})")
    if not search:
        raise DesignError("the log holds no trim search (no 'trim search: code' line)")
    if not chosen:
        raise DesignError("the trim search has no chosen code (no 'trim search: chosen' line)")
    if len(chosen) > 1:
        lines = ", ".join(str(number) for _, number in chosen)
        raise DesignError(f"the trim search chose a code {len(chosen)} times (log lines {lines})")
    code, number = chosen[0]
    if code not in tried:
        raise DesignError(f"log line {number}: chosen code {code} was never measured")
    return targets[0][0], search, code


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def nearest_code(search, target_hz):
    """Code whose pole is nearest `target_hz`, the lower code on a tie."""
    if not search:
        raise DesignError("no trim codes to choose from")
    code, _ = min(search, key=lambda pair: (abs(pair[1] - target_hz), pair[0]))
    return code


def check_search(search, target_hz):
    """The nearest code, after checking that its neighbours were measured and
    that the pole falls as the code rises, which the search relies on."""
    ordered = sorted(search)
    for (low, low_pole), (high, high_pole) in zip(ordered, ordered[1:]):
        if high_pole >= low_pole:
            raise DesignError(f"the pole does not fall as the code rises: code {low} gives "
                              f"{low_pole / 1e6:.9g} MHz and code {high} gives {high_pole / 1e6:.9g} MHz")
    code = nearest_code(search, target_hz)
    measured = dict(search)
    missing = [near for near in (code - 1, code + 1) if near in CODES and near not in measured]
    if missing:
        raise DesignError(f"code {code} is nearest {target_hz / 1e6:g} MHz, but its neighbour "
                          f"{' and '.join(map(str, missing))} was not measured")
    return code


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m altphase_sizer.measure.trim",
                                     description="Check the trim code kept by a bench's trim search.")
    parser.add_argument("log", nargs="?", help="bench log (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    try:
        path = Path(args.log) if args.log else run_folder() / "run.log"
        target, search, chosen = parse_search(path.read_text(encoding="utf-8", errors="replace"))
        code = check_search(search, target)
    except (DesignError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    if code != chosen:
        poles = dict(search)
        print(f"trim: the bench kept code {chosen} ({poles[chosen] / 1e6:.9g} MHz) but code {code} "
              f"({poles[code] / 1e6:.9g} MHz) is nearest {target / 1e6:g} MHz", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

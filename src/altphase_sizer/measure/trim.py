# ==============================================================================
# trim.py  Check of the bench's trim searches
# ==============================================================================
"""Check that a bench kept, for every trim, the code nearest its target.

The searches run in the order of the table below. Each logs its target, one
line for every code it measures and one for the code it keeps, with gains in
dB at the frequency of its target line and poles in MHz. The nominal case of
the ngspice test in tests/test_trim.py logs::

    trim search gtrim: target_db 0 at_hz 10000
    trim search gtrim: code 8 gain_db 0.5
    ...
    trim search gtrim: chosen 4
    trim search r1: target_db 0 at_hz 3E+07
    trim search r1: code 8 gain_db -1.016
    ...
    trim search r1: chosen 1
    trim search: target_mhz 10
    trim search: code 16 pole_mhz 9.0912
    ...
    trim search: chosen 12
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, NamedTuple, Optional

from altphase_sizer import DesignError
from altphase_sizer.measure import read_number, run_folder

PREFIX = "trim search"

HEADER  = re.compile(rf"{PREFIX}(?: (\w+))?:")
INTEGER = re.compile(r"[+-]?\d+")

# echo prints 6 significant digits, so a frequency logged from the pole target
# can differ from three times the logged target in the last digit
FREQUENCY_TOLERANCE = 2e-5


@dataclass(frozen=True)
class Trim:
    name: str
    result: str
    codes: range
    quantity: str
    figure: str
    target: str
    unit: str
    scale: float
    rises: bool
    positive: bool
    at_hz: Optional[Callable[[float], float]] = None

    @property
    def label(self):
        return f"{PREFIX} {self.name}" if self.name else PREFIX

    def show(self, value):
        return f"{value / self.scale:.9g} {self.unit}"


# ------------------------------------------------------------------------------
# Searches in the order they run
# ------------------------------------------------------------------------------
# at_hz gives the frequency of a gain from the C1 search's target in Hz.

GTRIM = Trim(name="gtrim", result="gtrim_code", codes=range(16), rises=True,  positive=False,
             figure="gain_db",  target="target_db",  unit="dB",  scale=1.0,
             quantity="gain at low frequency",  at_hz=lambda pole_hz: 10e3)
R1    = Trim(name="r1",    result="r1_code",    codes=range(16), rises=False, positive=False,
             figure="gain_db",  target="target_db",  unit="dB",  scale=1.0,
             quantity="gain at high frequency", at_hz=lambda pole_hz: 3 * pole_hz)
C1    = Trim(name="",      result="trim_code",  codes=range(32), rises=False, positive=True,
             figure="pole_mhz", target="target_mhz", unit="MHz", scale=1e6,
             quantity="pole")

TRIMS   = (GTRIM, R1, C1)
BY_NAME = {trim.name: trim for trim in TRIMS}


class SearchLog(NamedTuple):
    target: float
    at_hz: Optional[float]
    search: list
    chosen: int
    lines: list


# ------------------------------------------------------------------------------
# Log parsing
# ------------------------------------------------------------------------------

def shaped(fields, words):
    """Whether `fields` has the fixed `words`, with a value wherever a word is None."""
    return len(fields) == len(words) and all(word in (None, field) for field, word in zip(fields, words))


def read_code(field, number, trim):
    if not INTEGER.fullmatch(field):
        raise DesignError(f"log line {number}: trim code {field!r} is not an integer")
    code = int(field)
    if code not in trim.codes:
        raise DesignError(f"log line {number}: trim code {code} is outside "
                          f"{trim.codes[0]} to {trim.codes[-1]}")
    return code


def read_value(field, number, name, trim):
    """A logged figure or target in SI units."""
    value = read_number(field, f"log line {number}: {name}")
    if trim.positive and value <= 0:
        raise DesignError(f"log line {number}: {name} {field} is not positive")
    return value * trim.scale


def read_frequency(field, number):
    value = read_number(field, f"log line {number}: at_hz")
    if value <= 0:
        raise DesignError(f"log line {number}: at_hz {field} is not positive")
    return value


def read_line(trim, line, fields, number, found):
    """Files one line of the search of `trim` in `found`."""
    target = (trim.target, None, "at_hz", None) if trim.at_hz else (trim.target, None)
    if shaped(fields, target):
        at_hz = read_frequency(fields[3], number) if trim.at_hz else None
        found["target"].append((read_value(fields[1], number, trim.target, trim), at_hz, number))
    elif shaped(fields, ("code", None, trim.figure, None)):
        code = read_code(fields[1], number, trim)
        value = read_value(fields[3], number, trim.figure, trim)
        earlier = [seen for tried, _, seen in found["codes"] if tried == code]
        if earlier:
            raise DesignError(f"{trim.label}: trim code {code} was measured twice "
                              f"(log lines {earlier[0]} and {number})")
        found["codes"].append((code, value, number))
    elif shaped(fields, ("chosen", None)):
        found["chosen"].append((read_code(fields[1], number, trim), number))
    else:
        words = " ".join(word or "X" for word in target)
        raise DesignError(f"log line {number}: expected '{words}', 'code N {trim.figure} X' or "
                          f"'chosen N' after '{trim.label}:', got {line!r}")


def check_lines(trim, found):
    """The search of `trim` from its filed lines, once they are complete."""
    label = trim.label
    targets, codes, chosen = found["target"], found["codes"], found["chosen"]
    if not targets:
        raise DesignError(f"the {label} logged no target (no '{label}: {trim.target}' line)")
    if len(targets) > 1:
        lines = ", ".join(str(number) for *_, number in targets)
        raise DesignError(f"the {label} logged a target {len(targets)} times (log lines {lines})")
    if not codes:
        raise DesignError(f"the log holds no {label} (no '{label}: code' line)")
    if not chosen:
        raise DesignError(f"the {label} has no chosen code (no '{label}: chosen' line)")
    if len(chosen) > 1:
        lines = ", ".join(str(number) for _, number in chosen)
        raise DesignError(f"the {label} chose a code {len(chosen)} times (log lines {lines})")
    code, number = chosen[0]
    if code not in [tried for tried, _, _ in codes]:
        raise DesignError(f"log line {number}: chosen code {code} was never measured")

    target, at_hz, first = targets[0]
    return SearchLog(target, at_hz, [(code, value) for code, value, _ in codes], code,
                     [first, *(line for *_, line in codes), number])


def parse_log(text):
    """Every search of the log, by trim name: its target, its measured
    (code, value) pairs in log order and its chosen code, in SI units."""
    found = {trim.name: {"target": [], "codes": [], "chosen": []} for trim in TRIMS}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line.startswith(PREFIX):
            continue
        header = HEADER.match(line)
        if not header or (header[1] or "") not in BY_NAME:
            raise DesignError(f"log line {number}: {line!r} names no trim search")
        trim = BY_NAME[header[1] or ""]
        read_line(trim, line, line[header.end():].split(), number, found[trim.name])

    logs = {trim.name: check_lines(trim, found[trim.name]) for trim in TRIMS}

    # target, codes and choice of every search, the searches in table order
    sequence = [(number, trim) for trim in TRIMS for number in logs[trim.name].lines]
    for (before, _), (after, trim) in zip(sequence, sequence[1:]):
        if after < before:
            order = ", ".join(f"'{each.label}:'" for each in TRIMS)
            raise DesignError(f"log line {after} of the {trim.label} is out of order after log line {before}: "
                              f"the searches run as {order}, each logging its target, its codes and its choice")

    pole_hz = logs[C1.name].target
    for trim in TRIMS:
        at_hz = logs[trim.name].at_hz
        if trim.at_hz and not math.isclose(at_hz, trim.at_hz(pole_hz), rel_tol=FREQUENCY_TOLERANCE):
            raise DesignError(f"the {trim.label} measured at {at_hz:.6g} Hz, not at "
                              f"{trim.at_hz(pole_hz):.6g} Hz")
    return logs


def parse_search(text, trim=C1):
    """Target, measured (code, value) pairs and chosen code of one search, after reading the whole log."""
    log = parse_log(text)[trim.name]
    return log.target, log.search, log.chosen


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def nearest_code(search, target):
    """Code whose value is nearest `target`, the lower code on a tie."""
    if not search:
        raise DesignError("no trim codes to choose from")
    code, _ = min(search, key=lambda pair: (abs(pair[1] - target), pair[0]))
    return code


def check_search(search, target, trim=C1):
    """The nearest code, after checking that its neighbours were measured and
    that the figure moves with the code in the trim's direction, which the
    search relies on."""
    ordered = sorted(search)
    for (low, low_value), (high, high_value) in zip(ordered, ordered[1:]):
        if high_value == low_value or (high_value > low_value) != trim.rises:
            raise DesignError(f"the {trim.quantity} does not {'rise' if trim.rises else 'fall'} as the "
                              f"code rises: code {low} gives {trim.show(low_value)} and code {high} "
                              f"gives {trim.show(high_value)}")
    code = nearest_code(search, target)
    measured = dict(search)
    missing = [near for near in (code - 1, code + 1) if near in trim.codes and near not in measured]
    if missing:
        raise DesignError(f"{trim.label}: code {code} is nearest {trim.show(target)}, but its neighbour "
                          f"{' and '.join(map(str, missing))} was not measured")
    return code


def check_log(text):
    """The chosen code of every trim, by its printed name."""
    logs = parse_log(text)
    results = {}
    for trim in TRIMS:
        log = logs[trim.name]
        code = check_search(log.search, log.target, trim)
        if code != log.chosen:
            values = dict(log.search)
            raise DesignError(f"the {trim.label} kept code {log.chosen} ({trim.show(values[log.chosen])}) but "
                              f"code {code} ({trim.show(values[code])}) is nearest {trim.show(log.target)}")
        results[trim.result] = code
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m altphase_sizer.measure.trim",
                                     description="Check the trim codes kept by a bench's trim searches.")
    parser.add_argument("log", nargs="?", help="bench log (default $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)

    try:
        path = Path(args.log) if args.log else run_folder() / "run.log"
        results = check_log(path.read_text(encoding="utf-8", errors="replace"))
    except (DesignError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, code in results.items():
        print(f"{name} = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# __init__.py  Figures computed from bench results
# ==============================================================================
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from altphase_sizer import DesignError

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?|[+-]?(?:nan|inf(?:inity)?)", re.IGNORECASE)
FIGURE_NAME = re.compile(r"[a-z][a-z0-9_]*")


def run_folder(given=None):
    """The bench run's folder: the one given, or signoff's $SIGNOFF_DIR."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DesignError("no run folder given and SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise DesignError(f"no run folder at {folder}")
    return folder


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_number(field, where):
    if not NUMBER.fullmatch(field):
        raise DesignError(f"{where}: {field!r} is not a number")
    value = float(field)
    if not math.isfinite(value):
        raise DesignError(f"{where}: {field} is not finite")
    return value


def read_wrdata(path, quantity, minimum=2):
    """Time (s) and current (A) from a two-column wrdata file.

    `quantity` names the current in the messages (for example "supply current").
    """
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"no {quantity} waveform at {path}")

    rows = []
    with path.open(encoding="utf-8", errors="replace") as lines:
        for number, line in enumerate(lines, start=1):
            fields = line.split()
            if not fields:
                continue
            where = f"{path.name} line {number}"
            if len(fields) != 2:
                raise DesignError(f"{where}: expected time and current, got {len(fields)} fields")
            rows.append([read_number(field, where) for field in fields])

    if not rows:
        raise DesignError(f"{path} holds no samples")
    if len(rows) < minimum:
        raise DesignError(f"{path} holds {len(rows)} samples, fewer than {minimum}")

    table = np.array(rows, dtype=float)
    time, current = table[:, 0], table[:, 1]
    falls = np.flatnonzero(np.diff(time) <= 0)
    if len(falls):
        raise DesignError(f"{path.name}: time is not strictly rising after line {falls[0] + 1} "
                          f"({time[falls[0]]:g} s then {time[falls[0] + 1]:g} s)")
    return time, current


def sampled(axis, values, names):
    """A sampled axis and its values as 1-D arrays of equal length, finite, on a rising axis.

    `names` words the messages: the axis, its plural, the values, the whole
    and one of its points, for example ("time", "times", "current", "waveform", "sample").
    """
    axis_name, axis_plural, value_name, whole, point = names
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values)
    if axis.ndim != 1 or values.ndim != 1:
        raise DesignError(f"{axis_name} and {value_name} must be 1-D arrays")
    if len(axis) != len(values):
        raise DesignError(f"{len(axis)} {axis_plural} but {len(values)} {value_name} values")
    if len(axis) < 2:
        raise DesignError(f"a {whole} needs at least 2 {point}s, got {len(axis)}")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(values))):
        raise DesignError(f"{axis_name} or {value_name} holds nan or inf")
    if np.any(np.diff(axis) <= 0):
        raise DesignError(f"{axis_plural} are not strictly rising")
    return axis, values


def samples(time, current):
    """Checked time and current arrays of one waveform."""
    return sampled(time, np.asarray(current, dtype=float), ("time", "times", "current", "waveform", "sample"))


# ------------------------------------------------------------------------------
# Command line of a waveform figure
# ------------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    # Report a bad option as any other error rather than exit with argparse's code 2.
    def error(self, message):
        raise DesignError(message)


def waveform_parser(prog, description, figure, waveform):
    """Parser with the run folder and the --figure and --file options."""
    parser = Parser(prog=prog, description=description)
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--figure", default=figure, help=f"name of the printed figure (default {figure})")
    parser.add_argument("--file", default=waveform,
                        help=f"waveform, in the run folder unless absolute (default {waveform})")
    return parser


def report_waveform(label, parser, argv, figure_of):
    """Print `figure = value` from the run's output current, or the error and 1.

    figure_of(args, time, current) computes the value from the parsed options.
    """
    try:
        args = parser.parse_args(argv)
        if not FIGURE_NAME.fullmatch(args.figure):
            raise DesignError(f"figure name {args.figure!r} is not a lower-case identifier")
        folder = run_folder(args.folder)
        time, current = read_wrdata(folder / args.file, "output current")
        value = figure_of(args, time, current)
    except (DesignError, OSError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1

    print(f"{args.figure} = {value:.6g}")
    return 0

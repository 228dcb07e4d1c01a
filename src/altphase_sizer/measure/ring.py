# ==============================================================================
# ring.py  Fast ringing on the still bench's output current
# ==============================================================================
"""Fast ringing on the all-pass section's output current from the still bench.

The still bench drives 40 uA peak-to-peak at 10 kHz into the section for
100 us and writes the output current with ``linearize`` then ``wrdata
iout.txt iout`` (time in s and current in A on every line, 2 ns apart). A
centred moving average keeps the slow signal, and the peak-to-peak of what it
leaves, half a window in from each end, is the content that is not the
signal. An unstable conveyor loop oscillates near 69 MHz by some uA
peak-to-peak, and a still section leaves a few nA.
"""
import math
import sys

import numpy as np

from altphase_sizer import DesignError
from altphase_sizer.measure import report_waveform, samples, waveform_parser

WAVEFORM = "iout.txt"
FIGURE   = "ring_ua"
# Spans 14 periods of a 69 MHz ring, which averages out, and 1/500 of a 10 kHz period, which it follows.
WINDOW   = 200e-9
WINDOWS  = 5
STEPS    = 40

# The file's times carry 11 digits, so steps and spans are read to a part in a thousand.
SLACK = 1e-3


# ------------------------------------------------------------------------------
# Remainder
# ------------------------------------------------------------------------------

def uniform(time, current):
    """The waveform on a uniform grid at the record's median step."""
    step = float(np.median(np.diff(time)))
    if np.all(np.abs(np.diff(time) - step) <= SLACK * step):
        return time, current, step
    count = int(math.floor((time[-1] - time[0]) / step + SLACK)) + 1
    grid = time[0] + step * np.arange(count)
    return grid, np.interp(grid, time, current), step


def remainder(time, current, window=WINDOW):
    """Time (s) and current (A) left after a centred moving average `window` wide.

    Half a window is dropped at each end, where the average would be one-sided.
    """
    time, current = samples(time, current)
    if not (math.isfinite(window) and window > 0):
        raise DesignError(f"the window must be a positive time, got {window:g} s")

    # record and steps
    record = time[-1] - time[0]
    if record < WINDOWS * window * (1 - SLACK):
        raise DesignError(f"the record spans {record * 1e9:.6g} ns, less than {WINDOWS} windows "
                          f"of {window * 1e9:.6g} ns")
    coarsest = float(np.max(np.diff(time)))
    limit = window / STEPS
    if coarsest > limit * (1 + SLACK):
        raise DesignError(f"the waveform steps {coarsest * 1e9:.6g} ns, too coarse for a window "
                          f"of {window * 1e9:.6g} ns ({limit * 1e9:.6g} ns at most)")

    time, current, step = uniform(time, current)

    # odd count, so the average is centred on a sample
    half = int(round(window / (2 * step)))
    width = 2 * half + 1
    level = current - np.mean(current)
    sums = np.concatenate(([0.0], np.cumsum(level)))
    average = (sums[width:] - sums[:-width]) / width
    return time[half:len(time) - half], level[half:len(level) - half] - average


def ring_ua(time, current, window=WINDOW):
    """Peak-to-peak (uA) of the current left after the moving average."""
    _, left = remainder(time, current, window)
    return float(1e6 * (np.max(left) - np.min(left)))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = waveform_parser("python -m altphase_sizer.measure.ring",
                             "Report the fast ringing on the still bench's output current.", FIGURE, WAVEFORM)
    parser.add_argument("--window", type=float, default=WINDOW,
                        help=f"width of the moving average in s (default {WINDOW:g})")
    return report_waveform("ring", parser, argv,
                           lambda args, time, current: ring_ua(time, current, args.window))


if __name__ == "__main__":
    sys.exit(main())

# ==============================================================================
# thd.py  THD of the tran bench's output current
# ==============================================================================
"""THD of the all-pass section's output current from the tran bench.

The bench drives 40 uA peak-to-peak at 1 MHz into the section for 4 us and
writes the output current with ``wrdata iout.txt iout`` (time in s and current
in A on every line). The first period settles, so the THD is taken over the
last whole periods of the record.
"""
import math
import sys

import numpy as np

from altphase_sizer import DesignError
from altphase_sizer.measure import report_waveform, samples, waveform_parser

WAVEFORM  = "iout.txt"
FIGURE    = "thd_pct"
F0        = 1e6
PERIODS   = 3
HARMONICS = 9

POINTS_PER_CYCLE = 64
SLACK            = 1e-6


# ------------------------------------------------------------------------------
# Spectrum
# ------------------------------------------------------------------------------

def spectrum(time, current, f0=F0, periods=PERIODS, highest=HARMONICS):
    """Amplitude (A) of harmonics 0 to `highest` over the last `periods` periods.

    Index k holds harmonic k, and index 0 holds the magnitude of the mean.
    """
    time, current = samples(time, current)
    if not (math.isfinite(f0) and f0 > 0):
        raise DesignError(f"the fundamental must be a positive frequency, got {f0:g} Hz")
    if periods < 1:
        raise DesignError(f"at least one period is needed, got {periods}")
    if highest < 2:
        raise DesignError(f"the highest harmonic must be 2 or more, got {highest}")

    # window of whole periods
    period = 1 / f0
    span = periods * period
    record = time[-1] - time[0]
    # The file's times carry rounding, so a record short by a part in a million is accepted.
    if record < period * (1 - SLACK):
        raise DesignError(f"the record spans {record * 1e6:.6g} us, less than one period "
                          f"of {period * 1e6:.6g} us")
    if record < span * (1 - SLACK):
        raise DesignError(f"the record spans {record * 1e6:.6g} us, less than the {periods} "
                          f"periods asked ({span * 1e6:.6g} us)")
    start = time[-1] - span

    # steps fine enough for the highest harmonic
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    steps = np.diff(time[first:])
    limit = period / (2 * highest)
    if np.max(steps) > limit:
        raise DesignError(f"the waveform steps {np.max(steps) * 1e9:.6g} ns in the window, too coarse "
                          f"for harmonic {highest} ({limit * 1e9:.6g} ns at most)")

    # uniform grid, no coarser than the record
    # On a fixed-step record the grid then falls on the samples, so the interpolation adds no error.
    per_period = max(POINTS_PER_CYCLE * highest, round(period / np.median(steps)))
    count = per_period * periods
    grid = start + span * np.arange(count) / count
    level = np.interp(grid, time, current)

    # bin k * periods sits at k * f0
    bins = np.fft.rfft(level)[:highest * periods + 1:periods]
    amplitudes = 2 * np.abs(bins) / count
    amplitudes[0] /= 2
    return amplitudes


def thd_percent(amplitudes):
    """THD (%) of harmonics 2 and up against the fundamental."""
    fundamental = amplitudes[1]
    if not (math.isfinite(fundamental) and fundamental > 0):
        raise DesignError(f"the fundamental's amplitude is {fundamental:g} A, so no THD can be taken")
    return float(100 * np.sqrt(np.sum(np.square(amplitudes[2:]))) / fundamental)


def thd(time, current, f0=F0, periods=PERIODS, highest=HARMONICS):
    """THD (%) over the last `periods` periods, harmonics 2 to `highest`."""
    return thd_percent(spectrum(time, current, f0, periods, highest))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = waveform_parser("python -m altphase_sizer.measure.thd",
                             "Report the THD of the tran bench's output current.", FIGURE, WAVEFORM)
    parser.add_argument("--f0", type=float, default=F0, help=f"fundamental in Hz (default {F0:g})")
    parser.add_argument("--periods", type=int, default=PERIODS,
                        help=f"whole periods at the end of the record (default {PERIODS})")
    parser.add_argument("--harmonics", type=int, default=HARMONICS,
                        help=f"highest harmonic counted (default {HARMONICS})")
    return report_waveform("thd", parser, argv,
                           lambda args, time, current: thd(time, current, args.f0, args.periods,
                                                           args.harmonics))


if __name__ == "__main__":
    sys.exit(main())

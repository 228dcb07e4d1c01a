# ==============================================================================
# response.py  Pole, phase and gain error of a frequency response
# ==============================================================================
"""Figures from a sampled frequency response.

Each function takes the sample frequencies in Hz and either the complex
response or its magnitude (or, for the phase, its phase in degrees). A real
array is read as a magnitude or a phase, never as a real-valued response.
Interpolation is linear in log frequency.
"""
import numpy as np

from altphase_sizer import DesignError
from altphase_sizer.measure import sampled

HALF_POWER = 1 / np.sqrt(2)


# ------------------------------------------------------------------------------
# Sample checks
# ------------------------------------------------------------------------------

def samples(frequency, values):
    """Frequencies and values as checked 1-D arrays of equal length."""
    values = np.asarray(values)
    if not np.issubdtype(values.dtype, np.number) or values.dtype == bool:
        raise DesignError(f"response values must be numbers, got {values.dtype}")
    frequency, values = sampled(frequency, values, ("frequency", "frequencies", "response", "response", "point"))
    if frequency[0] <= 0:
        raise DesignError(f"frequencies must be positive for a log axis, got {frequency[0]:g} Hz")
    return frequency, values


def magnitude(frequency, response):
    frequency, response = samples(frequency, response)
    if np.iscomplexobj(response):
        return frequency, np.abs(response)
    if np.any(response < 0):
        raise DesignError(f"negative magnitude {response.min():g}")
    return frequency, response.astype(float)


def covered(frequency, at, what):
    if not (frequency[0] <= at <= frequency[-1]):
        raise DesignError(f"{what} {at:g} Hz is outside the samples "
                          f"({frequency[0]:g} Hz to {frequency[-1]:g} Hz)")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def pole_frequency(frequency, response):
    """Frequency (Hz) where the magnitude first falls 3 dB below its first sample."""
    frequency, level = magnitude(frequency, response)
    if level[0] == 0:
        raise DesignError("the first sample has zero magnitude, so no -3 dB level exists")
    target = HALF_POWER * level[0]

    below = np.flatnonzero(level <= target)
    if len(below) == 0:
        drop = 20 * np.log10(level.min() / level[0])
        raise DesignError(f"the magnitude never falls 3 dB below its first sample "
                          f"(lowest {drop:.3f} dB, up to {frequency[-1]:g} Hz)")

    k = below[0]
    log_f = np.log10(frequency[k - 1:k + 1])
    fraction = (level[k - 1] - target) / (level[k - 1] - level[k])
    return float(10 ** (log_f[0] + fraction * (log_f[1] - log_f[0])))


def phase_at(frequency, response, at):
    """Unwrapped phase (deg) at `at` Hz, relative to the first sample."""
    frequency, values = samples(frequency, response)
    covered(frequency, at, "phase frequency")
    if np.iscomplexobj(values):
        phase = np.angle(values, deg=True)
    else:
        phase = values.astype(float)
    phase = np.unwrap(phase, period=360)
    return float(np.interp(np.log10(at), np.log10(frequency), phase - phase[0]))


def gain_error_db(frequency, response, low, high):
    """Largest abs(20 log10 mag) from `low` to `high` Hz, band edges included."""
    frequency, level = magnitude(frequency, response)
    if low > high:
        raise DesignError(f"band {low:g} Hz to {high:g} Hz is reversed")
    covered(frequency, low, "band edge")
    covered(frequency, high, "band edge")

    # Edges are interpolated because a bench grid rarely lands on them.
    band = (frequency >= low) & (frequency <= high)
    reach = np.flatnonzero(band)
    lowest = level[max(reach[0] - 1, 0):reach[-1] + 2] if len(reach) else level
    if np.any(lowest <= 0):
        raise DesignError("zero magnitude in the band, so the gain error is unbounded")
    with np.errstate(divide="ignore"):
        gain = 20 * np.log10(level)
    inside = gain[(frequency >= low) & (frequency <= high)]
    edges = np.interp(np.log10([low, high]), np.log10(frequency), gain)
    return float(np.max(np.abs(np.concatenate([inside, edges]))))

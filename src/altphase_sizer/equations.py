# ==============================================================================
# equations.py  MCBTA all-pass equations and behavioural model
# ==============================================================================
import math
import numbers
from dataclasses import dataclass, fields

import numpy as np

from altphase_sizer import DesignError
from altphase_sizer.measure.response import gain_error_db, phase_at, pole_frequency

# ------------------------------------------------------------------------------
# Budgets of the section
# ------------------------------------------------------------------------------

EXCESS_PHASE_MAX_DEG     = 2.5
R1_CP_POLE_MIN_MHZ       = 600.0
GM_R1_TOLERANCE          = 0.03
OUTPUT_RESISTANCE_MIN_R1 = 100.0
CONVEYOR_GAIN_TOLERANCE  = 0.01
CONVEYOR_BAND_HZ         = 30e6
ZIN_MAX_OHM              = 50.0

# ------------------------------------------------------------------------------
# Figure grid and bands
# ------------------------------------------------------------------------------

GRID_START_HZ     = 10e3
GRID_STOP_HZ      = 3e9
POINTS_PER_DECADE = 400
GAIN_BAND_HZ      = (10e3, 30e6)
ZIN_HZ            = 1e6


def positive(name, value):
    if not value > 0:
        raise DesignError(f"{name} must be positive, got {value}")


# ------------------------------------------------------------------------------
# Design equations
# ------------------------------------------------------------------------------

def k_factor(mu_cox, w, l):
    """K = mu Cox W / (2 L), in A/V^2."""
    for name, value in (("mu_cox", mu_cox), ("w", w), ("l", l)):
        positive(name, value)
    return mu_cox * w / (2 * l)


def transconductance(ib, k):
    """gm = sqrt(2 IB K), in S."""
    positive("ib", ib)
    positive("k", k)
    return math.sqrt(2 * ib * k)


def first_order(s, gm, r1, c1):
    """T(s) of one section, s in rad/s (complex, scalar or array)."""
    for name, value in (("gm", gm), ("r1", r1), ("c1", c1)):
        positive(name, value)
    s = np.asarray(s, dtype=complex)
    pole = gm / c1
    return (s * gm * r1 - pole) / (s + pole)


def matched_r1(gm):
    """R1 that meets gm R1 = 1."""
    positive("gm", gm)
    return 1 / gm


def section_capacitor(gm, p, wc):
    """C1 for a pole at p wc rad/s."""
    for name, value in (("gm", gm), ("p", p), ("wc", wc)):
        positive(name, value)
    return gm / (p * wc)


def cascade(s, sections):
    """Product of first_order over (gm, r1, c1) sections."""
    sections = list(sections)
    if not sections:
        raise DesignError("a cascade needs at least one section")
    total = np.ones_like(np.asarray(s, dtype=complex))
    for gm, r1, c1 in sections:
        total = total * first_order(s, gm, r1, c1)
    return total


# ------------------------------------------------------------------------------
# Section with parasitics
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Section:
    """One section with parasitics, in SI units. The defaults are ideal."""

    gm:               float
    r1:               float
    c1:               float
    rn:               float = math.inf
    rp:               float = math.inf
    cp:               float = 0.0
    cn:               float = 0.0
    conveyor_gain:    float = 1.0
    conveyor_pole_hz: float = math.inf
    stage_pole_hz:    float = math.inf
    w_resistance:     float = 0.0
    loop_gain:        float = math.inf
    loop_pole_hz:     float = math.inf

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or math.isnan(value):
                raise DesignError(f"{field.name} must be a number, got {value!r}")
        for name in ("gm", "r1", "c1", "rn", "rp", "conveyor_gain",
                     "conveyor_pole_hz", "stage_pole_hz", "loop_pole_hz"):
            positive(name, getattr(self, name))
        for name in ("cp", "cn", "w_resistance", "loop_gain"):
            if getattr(self, name) < 0:
                raise DesignError(f"{name} must not be negative, got {getattr(self, name)}")
        for name in ("gm", "r1", "c1", "cp", "cn", "conveyor_gain", "w_resistance"):
            if math.isinf(getattr(self, name)):
                raise DesignError(f"{name} must be finite")

    # Each pole term divides the real frequency first, because a complex
    # number divided by inf gives nan, not 0.

    def conveyor(self, frequency):
        """Current gain a of the conveyor's copies."""
        frequency = np.asarray(frequency, dtype=float)
        return self.conveyor_gain / (1 + 1j * (frequency / self.conveyor_pole_hz))

    def stage(self, frequency):
        """Transconductance g of the stage, at both outputs."""
        frequency = np.asarray(frequency, dtype=float)
        return self.gm / (1 + 1j * (frequency / self.stage_pole_hz))

    def node_p(self, frequency):
        """Impedance from p to AC ground."""
        frequency = np.asarray(frequency, dtype=float)
        return 1 / (1 / self.r1 + 1 / self.rp + 2j * np.pi * frequency * self.cp)

    def node_n(self, frequency):
        """V(n)/I(in), in ohm."""
        frequency = np.asarray(frequency, dtype=float)
        s = 2j * np.pi * frequency
        g = self.stage(frequency)
        return (self.conveyor(frequency) * (1 + g * self.node_p(frequency))
                / (s * (self.c1 + self.cn) + 1 / self.rn + g))

    def transfer(self, frequency):
        """T = I(out)/I(in)."""
        frequency = np.asarray(frequency, dtype=float)
        return self.stage(frequency) * (self.conveyor(frequency) * self.node_p(frequency)
                                        - self.node_n(frequency))

    def input_impedance(self, frequency):
        """Closed-loop resistance at w, in ohm."""
        frequency = np.asarray(frequency, dtype=float)
        if self.w_resistance == 0 or math.isinf(self.loop_gain):
            return np.zeros_like(frequency)
        loop = self.loop_gain / (1 + 1j * (frequency / self.loop_pole_hz))
        return self.w_resistance / np.abs(1 + loop)

    @property
    def r1_effective(self):
        """R1 in parallel with the output resistance at p."""
        return 1 / (1 / self.r1 + 1 / self.rp)


# ------------------------------------------------------------------------------
# Figures and budgets
# ------------------------------------------------------------------------------

def grid():
    """Model frequencies, with both edges of the gain band among them."""
    decades = math.log10(GRID_STOP_HZ / GRID_START_HZ)
    steps = np.geomspace(GRID_START_HZ, GRID_STOP_HZ, math.ceil(decades * POINTS_PER_DECADE) + 1)
    return np.union1d(steps, GAIN_BAND_HZ)


def figures(section):
    """The ac bench's figures of a section, and the model's own."""
    frequency = grid()
    node_n = section.node_n(frequency)
    transfer = section.transfer(frequency)
    pole = pole_frequency(frequency, node_n)

    # Excess phase is absolute, so the first sample's own angle is added back.
    phase_n = phase_at(frequency, node_n, pole) + np.angle(node_n[0], deg=True)

    if section.cp == 0:
        r1_cp_pole = math.inf
    else:
        r1_cp_pole = 1 / (2 * math.pi * section.r1 * section.cp) / 1e6

    return {
        "pole_mhz":         float(pole) / 1e6,
        "phase_deg":        phase_at(frequency, transfer, pole),
        "gain_error_db":    gain_error_db(frequency, transfer, *GAIN_BAND_HZ),
        "zin_ohm":          float(section.input_impedance(ZIN_HZ)),
        "excess_phase_deg": float(phase_n + 45),
        "gm_r1_eff":        section.gm * section.r1_effective,
        "r1_cp_pole_mhz":   r1_cp_pole,
    }


def budget_misses(section):
    """(budget, figure, limit) for every budget that the section misses, [] when all are met."""
    figure = figures(section)

    # A single pole moves abs(a) monotonically, so its two ends bound the band.
    conveyor = np.abs(section.conveyor([0.0, CONVEYOR_BAND_HZ]))
    conveyor_error = float(np.max(np.abs(conveyor - 1)))

    # Every figure is in the units of its limit.
    at_most = [
        ("excess_phase_deg",          abs(figure["excess_phase_deg"]), EXCESS_PHASE_MAX_DEG),
        ("gm_r1_error",               abs(figure["gm_r1_eff"] - 1),    GM_R1_TOLERANCE),
        ("conveyor_gain_error",       conveyor_error,                  CONVEYOR_GAIN_TOLERANCE),
        ("zin_ohm",                   figure["zin_ohm"],               ZIN_MAX_OHM),
    ]
    at_least = [
        ("r1_cp_pole_mhz",            figure["r1_cp_pole_mhz"],        R1_CP_POLE_MIN_MHZ),
        ("rn_over_r1",                section.rn / section.r1,         OUTPUT_RESISTANCE_MIN_R1),
        ("rp_over_r1",                section.rp / section.r1,         OUTPUT_RESISTANCE_MIN_R1),
    ]
    return ([(name, value, limit) for name, value, limit in at_most if value > limit]
            + [(name, value, limit) for name, value, limit in at_least if value < limit])

# ==============================================================================
# test_ring.py  Fast ringing on the still bench's output current
# ==============================================================================
import math

import numpy as np
import pytest

from altphase_sizer import DesignError
from altphase_sizer.measure.ring import WINDOW, main, ring_ua

F0     = 10e3
PEAK   = 20e-6
F_RING = 69e6
TIME   = np.linspace(0, 100e-6, 200001)


def sine(time=TIME, frequency=F0, peak=PEAK):
    return peak * np.sin(2 * np.pi * frequency * time)


def burst(peak_to_peak, start, time=TIME, length=3e-6):
    """A 69 MHz burst under a raised-cosine envelope, scaled to its own peak-to-peak."""
    phase = np.clip((time - start) / length, 0, 1)
    ringing = np.sin(np.pi * phase) ** 2 * np.sin(2 * np.pi * F_RING * time)
    return ringing * peak_to_peak / np.ptp(ringing)


def wrdata(time, current):
    return "".join(f" {t:.10e}  {i:.10e} \n" for t, i in zip(time, current))


def write(folder, time, current):
    (folder / "iout.txt").write_text(wrdata(time, current))
    return str(folder)


# ------------------------------------------------------------------------------
# Hand values
# ------------------------------------------------------------------------------

def test_a_pure_sine_leaves_its_hand_remainder():
    figure = ring_ua(TIME, sine())
    # the remainder of a sine is A (omega W)^2 / 24 each way
    hand = 1e6 * 2 * PEAK * (2 * np.pi * F0 * WINDOW) ** 2 / 24
    print(f"pure sine: {figure:.6g} uA, hand {hand:.6g} uA")
    assert figure < 0.001
    assert hand / 1.5 < figure < hand * 1.5


@pytest.mark.parametrize("peak_to_peak, above", [(0.11e-6, True), (0.09e-6, False)],
                         ids=["above the limit", "below the limit"])
def test_a_burst_either_side_of_the_limit(peak_to_peak, above):
    ringing = burst(peak_to_peak, 40e-6)
    figure = ring_ua(TIME, sine() + ringing)
    print(f"{peak_to_peak * 1e6:g} uA burst: {figure:.6g} uA")
    assert (figure > 0.1) == above
    assert figure == pytest.approx(1e6 * np.ptp(ringing), rel=0.03)


@pytest.mark.parametrize("first, second", [(2e-6, 5e-6), (5e-6, 2e-6)], ids=["larger last", "larger first"])
def test_two_bursts_give_the_larger(first, second):
    figure = ring_ua(TIME, sine() + burst(first, 20e-6) + burst(second, 60e-6))
    assert figure == pytest.approx(5.0, rel=0.03)


def test_a_slow_disturbance_is_passed():
    assert ring_ua(TIME, sine() + sine(frequency=100e3, peak=5e-6)) < 0.01


def test_unequal_steps_give_the_same_value():
    time = TIME + 0.1e-9 * np.sin(7.0 * np.arange(len(TIME)))
    time[0], time[-1] = TIME[0], TIME[-1]
    figure = ring_ua(time, sine(time) + burst(1e-6, 40e-6, time))
    assert figure == pytest.approx(1.0, rel=0.03)


def test_the_window_is_checked_in_the_function():
    with pytest.raises(DesignError, match="positive time"):
        ring_ua(TIME, sine(), window=math.nan)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

SHORT = np.linspace(0, 2e-6, 2001)
GOOD  = wrdata(SHORT, sine(SHORT) + burst(1e-6, 0.5e-6, SHORT, length=1e-6))


def printed(out, name="ring_ua"):
    figure, value = out.split(" = ")
    assert figure == name
    return float(value)


def test_a_run_folder_prints_the_figure(tmp_path, capsys):
    (tmp_path / "iout.txt").write_text(GOOD)
    assert main([str(tmp_path)]) == 0
    out, err = capsys.readouterr()
    assert printed(out) == pytest.approx(1.0, rel=0.03) and err == ""


def test_the_folder_defaults_to_signoff_dir_and_the_figure_can_be_renamed(tmp_path, capsys, monkeypatch):
    (tmp_path / "iout.txt").write_text(GOOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["--figure", "conveyor_p_ring_ua"]) == 0
    assert printed(capsys.readouterr().out, "conveyor_p_ring_ua") == pytest.approx(1.0, rel=0.03)


def test_a_step_of_a_fortieth_of_the_window_is_accepted(tmp_path, capsys):
    time = np.linspace(0, 2e-6, 401)
    assert main([write(tmp_path, time, sine(time))]) == 0
    assert printed(capsys.readouterr().out) < 0.001


BAD_FILES = [
    ("empty",         "",                                                   "no samples"),
    ("garbled line",  GOOD.replace("1.0000000000e-09", "1.0z00000000e-09"), "not a number"),
    ("too short",     wrdata(SHORT[:901], sine(SHORT[:901])),               "less than 5 windows"),
    ("too coarse",    wrdata(SHORT[::6], sine(SHORT[::6])),                 "too coarse"),
]


@pytest.mark.parametrize("label, text, message", BAD_FILES, ids=[case[0] for case in BAD_FILES])
def test_a_bad_waveform_fails_with_nothing_printed(tmp_path, capsys, label, text, message):
    (tmp_path / "iout.txt").write_text(text)
    assert main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("ring: ") and message in err


def test_a_missing_waveform_fails_with_nothing_printed(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("ring: ") and "no output current waveform" in err


@pytest.mark.parametrize("option, message", [
    (["--window", "0"], "positive time"),
    (["--window=-2e-7"], "positive time"),
    (["--window", "inf"], "positive time"),
    (["--window", "wide"], "invalid float value"),
    (["--figure", "Ring"], "not a lower-case identifier"),
], ids=["zero window", "negative window", "infinite window", "garbled window", "garbled figure name"])
def test_a_bad_option_fails_with_nothing_printed(tmp_path, capsys, option, message):
    (tmp_path / "iout.txt").write_text(GOOD)
    assert main([str(tmp_path)] + option) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("ring: ") and message in err

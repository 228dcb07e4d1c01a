# ==============================================================================
# test_settle.py  Supply current and settling of the op bench
# ==============================================================================
import math

import numpy as np
import pytest

from altphase_sizer import DesignError
from altphase_sizer.measure.settle import main, read_live, read_waveform, settle_time, supply_average

LIVE = 100e-6
TIME = np.linspace(0, 50e-6, 5001)


def ramp_then(level):
    """Current ramping to `level` over the first microsecond, then held."""
    return np.where(TIME < 1e-6, level * TIME / 1e-6, level)


def decaying():
    tail = LIVE * (1 + 0.1 * np.exp(-(TIME - 1e-6) / 2e-6))
    return np.where(TIME < 1e-6, LIVE * TIME / 1e-6, tail)


def with_bump(current, start, stop, level):
    current = current.copy()
    current[(TIME >= start) & (TIME <= stop)] = level
    return current


def wrdata(time, current):
    return "".join(f" {t:.8e}  {i:.8e} \n" for t, i in zip(time, current))


LOG = """\
Circuit: allpass op bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
   op live current: 3.2994e-04 A
No. of Data Rows : 5001
Note: simulation interrupted
"""


def run_folder(tmp_path, current, log=LOG):
    (tmp_path / "idd.txt").write_text(wrdata(TIME, current))
    (tmp_path / "run.log").write_text(log)
    return str(tmp_path)


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------

def test_an_exponential_settles_at_the_hand_value():
    assert settle_time(TIME, decaying(), LIVE) == pytest.approx(2e-6 * math.log(5), rel=0.01)


@pytest.mark.parametrize("ratio, settled", [
    (1.0201, False), (1.0199, True), (0.9799, False), (0.9801, True),
], ids=["above outside", "above inside", "below outside", "below inside"])
def test_just_past_the_tolerance_each_way(ratio, settled):
    current = ramp_then(LIVE)
    current[-1] = ratio * LIVE
    result = settle_time(TIME, current, LIVE)
    assert (result is not None) == settled


def test_a_late_excursion_gives_the_later_crossing():
    current = with_bump(decaying(), 30e-6, 32e-6, 1.05 * LIVE)
    assert settle_time(TIME, current, LIVE) == pytest.approx(31e-6, abs=TIME[1])


def test_always_inside_after_the_ramp_gives_zero():
    assert settle_time(TIME, ramp_then(1.01 * LIVE), LIVE) == 0.0


def test_a_live_current_that_is_not_positive_is_refused():
    with pytest.raises(DesignError, match="positive"):
        settle_time(TIME, ramp_then(LIVE), 0.0)


# ------------------------------------------------------------------------------
# Average
# ------------------------------------------------------------------------------

def test_the_average_of_a_step():
    time = np.linspace(40e-6, 50e-6, 101)
    current = np.where(time < 45e-6, 100e-6, 200e-6)
    current[50] = 150e-6
    assert supply_average(time, current) == pytest.approx(150e-6)


def test_the_window_edges_are_interpolated():
    time = np.arange(0, 56e-6, 3.5e-6)
    assert supply_average(time, 2 * time) == pytest.approx(2 * 45e-6)


def test_a_window_beyond_the_waveform_is_refused():
    time = np.linspace(0, 45e-6, 101)
    with pytest.raises(DesignError, match="outside the waveform"):
        supply_average(time, np.full_like(time, LIVE))


# ------------------------------------------------------------------------------
# Bench log
# ------------------------------------------------------------------------------

def test_the_live_line_is_read():
    assert read_live(LOG) == pytest.approx(3.2994e-4)


@pytest.mark.parametrize("text, message", [
    ("Circuit: allpass op bench\n", "no 'op live current:' line"),
    (LOG + "op live current: 3.2994e-04 A\n", "2 'op live current:' lines"),
    (LOG.replace("3.2994e-04", "3.29z4e-04"), "not a number"),
    (LOG.replace("3.2994e-04", "-3.2994e-04"), "not positive"),
], ids=["none", "two", "garbled", "negative"])
def test_a_bad_live_line_is_refused(text, message):
    with pytest.raises(DesignError, match=message):
        read_live(text)


# ------------------------------------------------------------------------------
# Waveform file
# ------------------------------------------------------------------------------

def test_a_waveform_is_read(tmp_path):
    path = tmp_path / "idd.txt"
    path.write_text(wrdata(TIME, decaying()))
    time, current = read_waveform(path)
    assert np.allclose(time, TIME) and np.allclose(current, decaying())


GOOD = wrdata(TIME[:20], ramp_then(LIVE)[:20])

BAD_WAVEFORMS = [
    ("empty",         "",                                               "no samples"),
    ("garbled line",  GOOD.replace("1.00000000e-08", "1.0x000000e-08"), "not a number"),
    ("three columns", GOOD + " 2.0e-07 1.0e-04 5.0e-05\n",              "3 fields"),
    ("falling time",  GOOD + " 1.0e-07 1.0e-04\n",                      "not strictly rising"),
    ("nan current",   GOOD.replace("1.90000000e-05", "nan"),            "not finite"),
    ("too few",       wrdata(TIME[:9], ramp_then(LIVE)[:9]),            "fewer than 10"),
]


@pytest.mark.parametrize("label, text, message", BAD_WAVEFORMS, ids=[case[0] for case in BAD_WAVEFORMS])
def test_a_bad_waveform_is_refused(tmp_path, label, text, message):
    path = tmp_path / "idd.txt"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        read_waveform(path)


def test_a_missing_waveform_is_refused(tmp_path):
    with pytest.raises(DesignError, match="no supply current waveform"):
        read_waveform(tmp_path / "idd.txt")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_a_settled_run_prints_both_figures(tmp_path, capsys):
    folder = run_folder(tmp_path, decaying(), LOG.replace("3.2994e-04", "1.0000e-04"))
    assert main([folder]) == 0
    out, err = capsys.readouterr()
    lines = dict(line.split(" = ") for line in out.splitlines())
    assert list(lines) == ["idd_ua", "settle_us"]
    assert float(lines["idd_ua"]) == pytest.approx(100.0, rel=1e-3)
    assert float(lines["settle_us"]) == pytest.approx(2 * math.log(5), rel=0.01)
    assert err == ""


def test_a_run_that_never_settles_prints_the_current_only(tmp_path, capsys):
    assert main([run_folder(tmp_path, ramp_then(LIVE))]) == 0
    out, err = capsys.readouterr()
    assert out == "idd_ua = 100\n"
    assert "more than 2% from the live state" in err


def test_a_missing_waveform_fails_with_nothing_printed(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    assert main([str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "idd.txt" in err


def test_the_folder_defaults_to_signoff_dir(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", run_folder(tmp_path, ramp_then(LIVE), LOG.replace("3.2994e-04", "1.0e-04")))
    assert main([]) == 0
    assert capsys.readouterr().out == "idd_ua = 100\nsettle_us = 0\n"


def test_no_folder_and_no_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "SIGNOFF_DIR" in err

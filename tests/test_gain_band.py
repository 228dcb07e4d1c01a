# ==============================================================================
# test_gain_band.py  Gain error lines of the ac bench
# ==============================================================================
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"

# current divider: C at the input, L and R in series into the output source
R_OHM = 5.0
TOP_HZ, LAST_POINT_HZ = 30e6, 28.84e6


def resonant(resonance_hz, inductance=1e-6):
    return inductance, 1 / ((2 * math.pi * resonance_hz) ** 2 * inductance)


def single_pole(pole_hz):
    return 1e-15, 1 / (2 * math.pi * pole_hz * R_OHM)


def hand_db(frequency, divider):
    inductance, capacitance = divider
    omega = 2 * math.pi * frequency
    return -20 * math.log10(abs(1 - omega ** 2 * inductance * capacitance
                                + 1j * omega * R_OHM * capacitance))


def run(tmp_path, divider, output="vout"):
    inductance, capacitance = divider
    deck = ["* toy response for the gain error",
            "iin 0 a dc 0 ac 1",
            f"c1 a 0 {capacitance:.6e}",
            f"l1 a b {inductance:.6e}",
            f"r1 b c {R_OHM}",
            f"{output} c 0 dc 0 ac 0",
            ".control",
            f".include {BENCHES / 'gain_band.inc'}",
            'echo "gain_error_db = $&gain_error_db"',
            ".endc", ".end"]
    (tmp_path / "toy.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run([shutil.which("ngspice"), "-b", "toy.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    found = re.findall(r"^gain_error_db = (\S+)$", result.stdout, re.M)
    return [float(value) for value in found]


def test_a_rise_between_the_last_decade_point_and_the_band_top(tmp_path):
    # Within 0.5 dB at 28.84 MHz, the last point of a 50-a-decade sweep from
    # 10 kHz below 30 MHz, and past it at 30 MHz.
    divider = resonant(125e6)
    assert hand_db(LAST_POINT_HZ, divider) < 0.5 < hand_db(TOP_HZ, divider)
    assert run(tmp_path, divider) == [pytest.approx(hand_db(TOP_HZ, divider), abs=1e-3)]


def test_a_fall_at_the_band_top_counts_as_much_as_a_rise(tmp_path):
    divider = single_pole(84e6)
    assert -0.5 < hand_db(LAST_POINT_HZ, divider) and hand_db(TOP_HZ, divider) < -0.5
    assert run(tmp_path, divider) == [pytest.approx(-hand_db(TOP_HZ, divider), abs=1e-3)]


def test_a_peak_inside_the_band_outweighs_both_edges(tmp_path):
    # A resonance at 20 MHz peaks by about 28 dB and is near -2 dB at 30 MHz.
    divider = resonant(20e6)
    figure = run(tmp_path, divider)
    assert len(figure) == 1
    assert figure[0] > 10 * abs(hand_db(TOP_HZ, divider))


def test_a_missing_output_source_gives_no_figure(tmp_path):
    assert run(tmp_path, resonant(125e6), output="vload") == []

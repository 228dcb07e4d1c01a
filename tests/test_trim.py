# ==============================================================================
# test_trim.py  Trim search and its check
# ==============================================================================
import math
import re
import shutil
import subprocess

import pytest

from altphase_sizer import DesignError, lut
from altphase_sizer.measure.trim import check_search, main, nearest_code, parse_search

import gds_probe

BENCHES = gds_probe.ROOT / "benches"


def search_log(pairs, chosen, target="10"):
    lines = [f"trim search: target_mhz {target}"]
    lines += [f"trim search: code {code} pole_mhz {pole}" for code, pole in pairs]
    return "\n".join(lines + [f"trim search: chosen {chosen}"]) + "\n"


def nearest(pairs, target_hz=10e6):
    _, search, _ = parse_search(search_log(pairs, pairs[0][0]))
    return nearest_code(search, target_hz)


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


NORMAL = """\
Circuit: allpass ac bench
trim search: target_mhz 10
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
  trim search: code 16 pole_mhz 9.204000e+00
No. of Data Rows : 201
  trim search: code 8 pole_mhz 1.081000e+01
  trim search: code 12 pole_mhz 1.002345e+01
  trim search: code 14 pole_mhz 9.612000e+00
  trim search: code 13 pole_mhz 9.741000e+00
  trim search: code 11 pole_mhz 1.031200e+01
pole_mhz = 10.02
  trim search: chosen 12
Note: trim search done
"""


# ------------------------------------------------------------------------------
# Normal log
# ------------------------------------------------------------------------------

def test_a_normal_log_is_read_in_hz():
    target, search, chosen = parse_search(NORMAL)
    assert target == pytest.approx(10e6)
    assert [code for code, _ in search] == [16, 8, 12, 14, 13, 11]
    assert [pole for _, pole in search] == pytest.approx([9.204e6, 10.81e6, 10.02345e6, 9.612e6, 9.741e6,
                                                          10.312e6])
    assert chosen == 12


def test_a_normal_log_prints_the_kept_code(tmp_path, capsys):
    assert main([write(tmp_path, NORMAL)]) == 0
    assert capsys.readouterr() == ("trim_code = 12\n", "")


def test_the_log_defaults_to_the_signoff_folder(tmp_path, capsys, monkeypatch):
    write(tmp_path, NORMAL)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert capsys.readouterr().out == "trim_code = 12\n"


def test_the_target_comes_from_the_log(tmp_path, capsys):
    # the same poles against 9.7 MHz, where code 13 is nearest
    text = NORMAL.replace("target_mhz 10", "target_mhz 9.7").replace("chosen 12", "chosen 13")
    assert main([write(tmp_path, text)]) == 0
    assert capsys.readouterr().out == "trim_code = 13\n"


# ------------------------------------------------------------------------------
# Nearest code
# ------------------------------------------------------------------------------

STRADDLE = [(20, "1.110000e+01"), (21, "1.030000e+01"), (22, "9.600000e+00")]


@pytest.mark.parametrize("pairs", [STRADDLE, STRADDLE[::-1]], ids=["rising", "falling"])
def test_nearest_of_an_unequal_straddle_in_either_order(pairs):
    assert nearest(pairs) == 21


@pytest.mark.parametrize("pairs, code", [
    ([(5, "1.01000001e+01"), (6, "9.900000e+00")], 6),
    ([(5, "1.010000e+01"), (6, "9.8999999e+00")], 5),
], ids=["just below wins", "just above wins"])
def test_nearest_just_past_the_midpoint(pairs, code):
    assert nearest(pairs) == code


@pytest.mark.parametrize("pairs", [[(7, "10.5"), (9, "9.5")], [(9, "9.5"), (7, "10.5")]])
def test_a_tie_goes_to_the_lower_code(pairs):
    assert nearest(pairs) == 7


def test_no_codes_to_choose_from():
    with pytest.raises(DesignError, match="no trim codes"):
        nearest_code([], 10e6)


# ------------------------------------------------------------------------------
# Neighbours and order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("search, target_hz, code", [
    ([(0, 14.2e6), (1, 13.8e6), (2, 13.5e6)], 15e6, 0),
    ([(29, 6.95e6), (30, 6.9e6), (31, 6.8e6)], 6e6, 31),
], ids=["bottom", "top"])
def test_a_code_at_either_end_needs_only_its_one_neighbour(search, target_hz, code):
    assert check_search(search, target_hz) == code


@pytest.mark.parametrize("search, missing", [
    ([(11, 10.3e6), (12, 10.02e6), (16, 9.2e6)], "13"),
    ([(8, 10.8e6), (12, 10.02e6), (13, 9.74e6)], "11"),
    ([(12, 10.02e6)], "11 and 13"),
], ids=["above", "below", "both"])
def test_a_nearest_code_with_an_unmeasured_neighbour_fails(search, missing):
    with pytest.raises(DesignError, match=f"neighbour {missing} was not"):
        check_search(search, 10e6)


@pytest.mark.parametrize("search", [
    [(11, 10.3e6), (12, 10.02e6), (13, 10.05e6)],
    [(13, 10.05e6), (12, 10.02e6), (11, 10.3e6)],
    [(11, 10.3e6), (12, 10.02e6), (13, 10.02e6)],
], ids=["rise above", "rise above, logged downwards", "flat"])
def test_a_pole_that_does_not_fall_with_the_code_fails(search):
    with pytest.raises(DesignError, match="does not fall"):
        check_search(search, 10e6)


# ------------------------------------------------------------------------------
# Failing checks
# ------------------------------------------------------------------------------

def test_a_chosen_code_that_is_not_nearest_fails(tmp_path, capsys):
    path = write(tmp_path, search_log(STRADDLE, 20))
    assert main([path]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "code 20 (11.1 MHz)" in err and "code 21 (10.3 MHz)" in err


def test_a_missing_log_fails(tmp_path, capsys):
    assert main([str(tmp_path / "run.log")]) == 1
    assert capsys.readouterr().out == ""


def test_no_log_and_no_signoff_folder_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_a_garbled_log_fails_without_a_code(tmp_path, capsys):
    path = write(tmp_path, NORMAL.replace("1.002345e+01", "1.00z345e+01"))
    assert main([path]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "not a number" in err


# ------------------------------------------------------------------------------
# Garbled search
# ------------------------------------------------------------------------------

TARGET = "trim search: target_mhz 10"
CODE_3 = "trim search: code 3 pole_mhz 1.004100e+01"
CODE_4 = "trim search: code 4 pole_mhz 9.812000e+00"
CHOSEN = "trim search: chosen 4"

GARBLED = [
    ("garbled number",   [TARGET, CODE_3, "trim search: code 4 pole_mhz 9.8x2e+00", CHOSEN],     "not a number"),
    ("underscore",       [TARGET, CODE_3, "trim search: code 4 pole_mhz 9_8.12", CHOSEN],       "not a number"),
    ("garbled code",     [TARGET, CODE_3, "trim search: code 4a pole_mhz 9.8e+00", CHOSEN],     "not an integer"),
    ("missing field",    [TARGET, CODE_3, "trim search: code 4 9.812000e+00", CHOSEN],          "expected"),
    ("extra field",      [TARGET, CODE_3, CODE_4 + " MHz", CHOSEN],                             "expected"),
    ("empty line",       [TARGET, CODE_3, CODE_4, "trim search:", CHOSEN],                      "expected"),
    ("no search",        [TARGET, "pole_mhz = 9.98"],                                           "no trim search"),
    ("chosen only",      [TARGET, CHOSEN],                                                      "no trim search"),
    ("missing chosen",   [TARGET, CODE_3, CODE_4],                                              "no chosen code"),
    ("chosen twice",     [TARGET, CODE_3, CODE_4, CHOSEN, "trim search: chosen 3"],             "2 times"),
    ("chosen untried",   [TARGET, CODE_3, CODE_4, "trim search: chosen 5"],                     "never measured"),
    ("duplicate code",   [TARGET, CODE_3, CODE_4, CODE_4.replace("9.812", "9.9"), CHOSEN],      "measured twice"),
    ("code above 31",    [TARGET, CODE_3, "trim search: code 32 pole_mhz 1.0e+01", CHOSEN],     "outside 0 to 31"),
    ("code below 0",     [TARGET, CODE_3, "trim search: code -1 pole_mhz 1.0e+01", CHOSEN],     "outside 0 to 31"),
    ("chosen above 31",  [TARGET, CODE_3, CODE_4, "trim search: chosen 32"],                    "outside 0 to 31"),
    ("nan pole",         [TARGET, CODE_3, "trim search: code 4 pole_mhz nan", CHOSEN],          "not finite"),
    ("inf pole",         [TARGET, CODE_3, "trim search: code 4 pole_mhz inf", CHOSEN],          "not finite"),
    ("zero pole",        [TARGET, CODE_3, "trim search: code 4 pole_mhz 0.000000e+00", CHOSEN], "not positive"),
    ("negative pole",    [TARGET, CODE_3, "trim search: code 4 pole_mhz -1.0e+01", CHOSEN],     "not positive"),
    ("no target",        [CODE_3, CODE_4, CHOSEN],                                              "no target"),
    ("target twice",     [TARGET, CODE_3, CODE_4, TARGET, CHOSEN],                              "target 2 times"),
    ("garbled target",   ["trim search: target_mhz 1O", CODE_3, CODE_4, CHOSEN],                "not a number"),
    ("zero target",      ["trim search: target_mhz 0", CODE_3, CODE_4, CHOSEN],                 "not positive"),
]


@pytest.mark.parametrize("label, lines, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_a_garbled_search_is_refused(label, lines, message):
    with pytest.raises(DesignError, match=message):
        parse_search("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Search in ngspice
# ------------------------------------------------------------------------------
# The benches' own search runs on an RC node whose capacitance rises by 2.5%
# of 0.7 C0 per code, as C1 does, so that its pole is 10 MHz / (0.7 + 0.025 code).

R_OHM = 1000.0
C0_F  = 1 / (2 * math.pi * R_OHM * 10e6)


def code_pole_hz(code):
    return 10e6 / (0.7 + 0.025 * code)


@pytest.mark.parametrize("target_mhz, expected", [
    (10.0, 12), (12.0, 5), (7.0, 29), (20.0, 0), (6.0, 31),
], ids=["nominal", "low code", "high code", "above the range", "below the range"])
def test_the_bench_search_keeps_the_nearest_code_in_at_most_seven_analyses(tmp_path, target_mhz, expected):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    assert min(range(32), key=lambda code: abs(code_pole_hz(code) - target_mhz * 1e6)) == expected
    for name in ("trim_search.inc", "trim_inputs.inc", "trim_step.inc", "pole.inc"):
        shutil.copy(BENCHES / name, tmp_path / name)
    (tmp_path / "search.sp").write_text(f"""* trim search on an RC node
.param vdd=1.5
.param pole_target_hz = {target_mhz * 1e6:g}
.csparam pole_target_hz = {{pole_target_hz}}
.subckt node port
vlink port n 0
r1 n 0 {R_OHM:g}
c1 n 0 {{{C0_F:.9g} * (0.7 + 0.025 * (b0 + 2 * b1 + 4 * b2 + 8 * b3 + 16 * b4))}}
.ends node
xdut in node
iin 0 in dc 0 ac 1
.include trim_search.inc
.end
""")
    (tmp_path / ".spiceinit").write_text(lut.SPICEINIT)
    run = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout[-2000:]
    assert "rror" not in run.stdout + run.stderr, (run.stdout + run.stderr)[-2000:]
    target, search, chosen = parse_search(run.stdout)
    assert target == pytest.approx(target_mhz * 1e6)
    assert chosen == expected
    assert 5 <= len(search) <= 7
    for code, pole in search:
        assert pole == pytest.approx(code_pole_hz(code), rel=2e-3)
    assert re.findall(r"trim search: chosen (\d+)", run.stdout) == [str(expected)]
    assert main([write(tmp_path, run.stdout)]) == 0

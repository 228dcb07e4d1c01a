# ==============================================================================
# test_trim.py  Check of the bench's trim search
# ==============================================================================
import pytest

from altphase_sizer import DesignError
from altphase_sizer.measure.trim import main, nearest_code, parse_search


def search_log(pairs, chosen):
    lines = [f"trim search: code {code} pole_mhz {pole}" for code, pole in pairs]
    return "\n".join(lines + [f"trim search: chosen {chosen}"]) + "\n"


def nearest(pairs):
    search, _ = parse_search(search_log(pairs, pairs[0][0]))
    return nearest_code(search)


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


NORMAL = """\
Circuit: allpass ac bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
pole_mhz = 9.98
  trim search: code 11 pole_mhz 1.031200e+01
No. of Data Rows : 201
  trim search: code 12 pole_mhz 1.002345e+01
pole_mhz = 10.02
  trim search: code 13 pole_mhz 9.741000e+00
  trim search: chosen 12
Note: trim search done
"""


# ------------------------------------------------------------------------------
# Normal log
# ------------------------------------------------------------------------------

def test_a_normal_log_is_read_in_hz():
    search, chosen = parse_search(NORMAL)
    assert [code for code, _ in search] == [11, 12, 13]
    assert [pole for _, pole in search] == pytest.approx([10.312e6, 10.02345e6, 9.741e6])
    assert chosen == 12


def test_a_normal_log_prints_the_kept_code(tmp_path, capsys):
    assert main([write(tmp_path, NORMAL)]) == 0
    assert capsys.readouterr() == ("trim_code = 12\n", "")


def test_the_log_defaults_to_the_signoff_folder(tmp_path, capsys, monkeypatch):
    write(tmp_path, NORMAL)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert capsys.readouterr().out == "trim_code = 12\n"


# ------------------------------------------------------------------------------
# Nearest code
# ------------------------------------------------------------------------------

STRADDLE = [(20, "9.600000e+00"), (21, "1.030000e+01"), (22, "1.110000e+01")]


@pytest.mark.parametrize("pairs", [STRADDLE, STRADDLE[::-1]], ids=["rising", "falling"])
def test_nearest_of_an_unequal_straddle_in_either_order(pairs):
    assert nearest(pairs) == 21


@pytest.mark.parametrize("pairs, code", [
    ([(5, "9.900000e+00"), (6, "1.01000001e+01")], 5),
    ([(5, "9.8999999e+00"), (6, "1.010000e+01")], 6),
], ids=["just below wins", "just above wins"])
def test_nearest_just_past_the_midpoint(pairs, code):
    assert nearest(pairs) == code


@pytest.mark.parametrize("pairs", [[(9, "9.5"), (7, "10.5")], [(7, "10.5"), (9, "9.5")]])
def test_a_tie_goes_to_the_lower_code(pairs):
    assert nearest(pairs) == 7


def test_no_codes_to_choose_from():
    with pytest.raises(DesignError, match="no trim codes"):
        nearest_code([])


# ------------------------------------------------------------------------------
# Failing checks
# ------------------------------------------------------------------------------

def test_a_chosen_code_that_is_not_nearest_fails(tmp_path, capsys):
    path = write(tmp_path, search_log(STRADDLE, 20))
    assert main([path]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "code 20 (9.6 MHz)" in err and "code 21 (10.3 MHz)" in err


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

CODE_3 = "trim search: code 3 pole_mhz 9.812000e+00"
CODE_4 = "trim search: code 4 pole_mhz 1.004100e+01"
CHOSEN = "trim search: chosen 4"

GARBLED = [
    ("garbled number",   [CODE_3, "trim search: code 4 pole_mhz 1.00x100e+01", CHOSEN], "not a number"),
    ("underscore",       [CODE_3, "trim search: code 4 pole_mhz 1_0.041", CHOSEN],      "not a number"),
    ("garbled code",     [CODE_3, "trim search: code 4a pole_mhz 1.0e+01", CHOSEN],     "not an integer"),
    ("missing field",    [CODE_3, "trim search: code 4 1.004100e+01", CHOSEN],          "expected"),
    ("extra field",      [CODE_3, CODE_4 + " MHz", CHOSEN],                             "expected"),
    ("empty line",       [CODE_3, CODE_4, "trim search:", CHOSEN],                      "expected"),
    ("no search",        ["pole_mhz = 9.98"],                                          "no trim search"),
    ("chosen only",      [CHOSEN],                                                      "no trim search"),
    ("missing chosen",   [CODE_3, CODE_4],                                              "no chosen code"),
    ("chosen twice",     [CODE_3, CODE_4, CHOSEN, "trim search: chosen 3"],             "2 times"),
    ("chosen untried",   [CODE_3, CODE_4, "trim search: chosen 5"],                     "never tried"),
    ("duplicate code",   [CODE_3, CODE_4, CODE_4.replace("1.0041", "1.0"), CHOSEN],     "tried twice"),
    ("code above 31",    [CODE_3, "trim search: code 32 pole_mhz 1.0e+01", CHOSEN],     "outside 0 to 31"),
    ("code below 0",     [CODE_3, "trim search: code -1 pole_mhz 1.0e+01", CHOSEN],     "outside 0 to 31"),
    ("chosen above 31",  [CODE_3, CODE_4, "trim search: chosen 32"],                    "outside 0 to 31"),
    ("nan pole",         [CODE_3, "trim search: code 4 pole_mhz nan", CHOSEN],          "not finite"),
    ("inf pole",         [CODE_3, "trim search: code 4 pole_mhz inf", CHOSEN],          "not finite"),
    ("zero pole",        [CODE_3, "trim search: code 4 pole_mhz 0.000000e+00", CHOSEN], "not positive"),
    ("negative pole",    [CODE_3, "trim search: code 4 pole_mhz -1.0e+01", CHOSEN],     "not positive"),
]


@pytest.mark.parametrize("label, lines, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_a_garbled_search_is_refused(label, lines, message):
    with pytest.raises(DesignError, match=message):
        parse_search("\n".join(lines) + "\n")

# ==============================================================================
# test_trim.py  Trim searches and their check
# ==============================================================================
import math
import re
import shutil
import subprocess

import pytest

from altphase_sizer import DesignError, lut
from altphase_sizer.measure.trim import C1, GTRIM, R1, TRIMS, check_search, main, nearest_code, parse_search

import gds_probe

BENCHES = gds_probe.ROOT / "benches"


# gain searches of the nominal ngspice case below, ahead of a C1 search for 10 MHz
GAIN_LINES = """\
trim search gtrim: target_db 0 at_hz 10000
trim search gtrim: code 8 gain_db 0.5
trim search gtrim: code 4 gain_db -0.02
trim search gtrim: code 6 gain_db 0.24
trim search gtrim: code 5 gain_db 0.11
trim search gtrim: code 3 gain_db -0.15
trim search gtrim: chosen 4
trim search r1: target_db 0 at_hz 3E+07
trim search r1: code 8 gain_db -1.016
trim search r1: code 4 gain_db -0.4031
trim search r1: code 2 gain_db -0.0932
trim search r1: code 1 gain_db 0.0625
trim search r1: code 0 gain_db 0.2187
trim search r1: chosen 1
""".splitlines()

C1_LINES = """\
trim search: target_mhz 10
trim search: code 16 pole_mhz 9.204
trim search: code 8 pole_mhz 10.81
trim search: code 12 pole_mhz 10.0234
trim search: code 10 pole_mhz 10.5
trim search: code 11 pole_mhz 10.3
trim search: code 13 pole_mhz 9.741
trim search: chosen 12
""".splitlines()

AT_HZ = {"gtrim": "10000", "r1": "3E+07"}


def with_gains(lines):
    return "\n".join(GAIN_LINES + list(lines)) + "\n"


def search_lines(trim, pairs, chosen, target):
    label = trim.label
    if trim is C1:
        lines = [f"{label}: target_mhz {target}"]
    else:
        lines = [f"{label}: target_db {target} at_hz {AT_HZ[trim.name]}"]
    lines += [f"{label}: code {code} {trim.figure} {value}" for code, value in pairs]
    return lines + [f"{label}: chosen {chosen}"]


def log_with(trim, lines):
    """A log of all three searches, with the given lines for `trim`'s search."""
    searches = {each.name: [line for line in GAIN_LINES + C1_LINES if line.startswith(each.label + ":")]
                for each in TRIMS}
    searches[trim.name] = lines
    return "\n".join(line for each in TRIMS for line in searches[each.name]) + "\n"


def search_log(pairs, chosen, target="10", trim=C1):
    return log_with(trim, search_lines(trim, pairs, chosen, target))


def nearest(pairs, target=10e6, trim=C1):
    _, search, _ = parse_search(search_log(pairs, pairs[0][0], f"{target / trim.scale:g}", trim), trim)
    return nearest_code(search, target)


def write(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


NORMAL = "\n".join(GAIN_LINES) + """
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
    assert capsys.readouterr() == ("gtrim_code = 4\nr1_code = 1\ntrim_code = 12\n", "")


def test_the_log_defaults_to_the_signoff_folder(tmp_path, capsys, monkeypatch):
    write(tmp_path, NORMAL)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main([]) == 0
    assert capsys.readouterr().out == "gtrim_code = 4\nr1_code = 1\ntrim_code = 12\n"


def test_the_target_comes_from_the_log(tmp_path, capsys):
    # the same poles against 9.7 MHz, where code 13 is nearest
    text = NORMAL.replace("target_mhz 10", "target_mhz 9.7").replace("chosen 12", "chosen 13")
    text = text.replace("at_hz 3E+07", "at_hz 2.91E+07")
    assert main([write(tmp_path, text)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "trim_code = 13"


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
        parse_search(with_gains(lines))


# ------------------------------------------------------------------------------
# Gain searches
# ------------------------------------------------------------------------------
# Each case is written for gtrim, whose gain rises with the code, and mirrored
# in gain for R1, whose gain falls.

GAIN_TRIMS = [GTRIM, R1]


def mirrored(trim, pairs):
    sign = 1 if trim.rises else -1
    return [(code, sign * gain) for code, gain in pairs]


def test_a_log_with_only_the_c1_search_fails(tmp_path, capsys):
    assert main([write(tmp_path, "\n".join(C1_LINES) + "\n")]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "no 'trim search gtrim: target_db' line" in err


@pytest.mark.parametrize("trim", GAIN_TRIMS, ids=["gtrim", "r1"])
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_nearest_gain_of_an_unequal_straddle_in_either_order(trim, order):
    pairs = mirrored(trim, [(6, -0.2), (7, -0.05), (8, 0.1)])[::order]
    assert nearest(pairs, 0.0, trim) == 7


@pytest.mark.parametrize("trim", GAIN_TRIMS, ids=["gtrim", "r1"])
@pytest.mark.parametrize("pairs, code", [
    ([(5, -0.0650001), (6, 0.065)], 6),
    ([(5, -0.065), (6, 0.0650001)], 5),
], ids=["just below wins", "just above wins"])
def test_nearest_gain_just_past_the_midpoint(trim, pairs, code):
    assert nearest(mirrored(trim, pairs), 0.0, trim) == code


@pytest.mark.parametrize("trim", GAIN_TRIMS, ids=["gtrim", "r1"])
@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_a_gain_tie_goes_to_the_lower_code(trim, order):
    assert nearest(mirrored(trim, [(7, -0.065), (8, 0.065)])[::order], 0.0, trim) == 7


@pytest.mark.parametrize("trim", GAIN_TRIMS, ids=["gtrim", "r1"])
@pytest.mark.parametrize("pairs, code", [
    ([(0, 0.001), (1, 0.131), (2, 0.261)], 0),
    ([(13, -0.261), (14, -0.131), (15, -0.001)], 15),
], ids=["bottom", "top"])
def test_a_gain_code_at_either_end_needs_only_its_one_neighbour(trim, pairs, code):
    assert check_search(mirrored(trim, pairs), 0.0, trim) == code


@pytest.mark.parametrize("trim", GAIN_TRIMS, ids=["gtrim", "r1"])
@pytest.mark.parametrize("pairs, missing", [
    ([(6, -0.2), (7, -0.05), (10, 0.3)], "8"),
    ([(4, -0.4), (7, -0.05), (8, 0.1)], "6"),
    ([(7, -0.05)], "6 and 8"),
], ids=["above", "below", "both"])
def test_a_nearest_gain_code_with_an_unmeasured_neighbour_fails(trim, pairs, missing):
    with pytest.raises(DesignError, match=f"{trim.label}: code 7 .* neighbour {missing} was not"):
        check_search(mirrored(trim, pairs), 0.0, trim)


@pytest.mark.parametrize("trim, word", [(GTRIM, "rise"), (R1, "fall")], ids=["gtrim", "r1"])
@pytest.mark.parametrize("pairs", [
    [(6, -0.2), (7, -0.05), (8, -0.06)],
    [(8, -0.06), (7, -0.05), (6, -0.2)],
    [(6, -0.2), (7, -0.05), (8, -0.05)],
], ids=["turns back", "turns back, logged downwards", "flat"])
def test_a_gain_against_its_trim_direction_fails(trim, word, pairs):
    with pytest.raises(DesignError, match=f"gain at (low|high) frequency does not {word}"):
        check_search(mirrored(trim, pairs), 0.0, trim)


@pytest.mark.parametrize("trim", GAIN_TRIMS, ids=["gtrim", "r1"])
def test_a_chosen_gain_code_that_is_not_nearest_fails(tmp_path, capsys, trim):
    pairs = mirrored(trim, [(6, -0.2), (7, -0.05), (8, 0.1)])
    assert main([write(tmp_path, search_log(pairs, 8, "0", trim))]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert f"{trim.label} kept code 8" in err and "code 7 (" in err and "is nearest 0 dB" in err


@pytest.mark.parametrize("trim", GAIN_TRIMS, ids=["gtrim", "r1"])
def test_zero_and_negative_gains_are_read(trim):
    pairs = mirrored(trim, [(6, -0.2), (7, 0.0), (8, 0.1)])
    target, search, chosen = parse_search(search_log(pairs, 7, "0", trim), trim)
    assert (target, search, chosen) == (0.0, pairs, 7)


@pytest.mark.parametrize("at_hz, accepted", [("3.7037E+07", True), ("3.7038E+07", False)],
                         ids=["last digit rounded", "just past"])
def test_the_r1_frequency_is_three_times_the_pole_target(at_hz, accepted):
    text = search_log([(12, "12.3457"), (11, "12.6"), (13, "12.1")], 12, "12.3457")
    text = text.replace("at_hz 3E+07", f"at_hz {at_hz}")
    if accepted:
        assert parse_search(text, R1)[2] == 1
    else:
        with pytest.raises(DesignError, match="trim search r1 measured at 3.7038e\\+07 Hz"):
            parse_search(text, R1)


def test_the_searches_out_of_order_fail():
    r1 = [line for line in GAIN_LINES if line.startswith("trim search r1:")]
    gtrim = [line for line in GAIN_LINES if line.startswith("trim search gtrim:")]
    with pytest.raises(DesignError, match="out of order"):
        parse_search("\n".join(r1 + gtrim + C1_LINES) + "\n")
    with pytest.raises(DesignError, match="out of order"):
        parse_search("\n".join(C1_LINES + GAIN_LINES) + "\n")


@pytest.mark.parametrize("line", [
    "trim search gtrim2: code 4 gain_db 0.05",
    "trim search r 1: code 4 gain_db 0.05",
    "trim searchr1: code 4 gain_db 0.05",
    "trim search r1 code 4 gain_db 0.05",
])
def test_a_line_of_no_known_search_fails(line):
    with pytest.raises(DesignError, match="names no trim search"):
        parse_search(with_gains(C1_LINES + [line]))


GAIN_GARBLED = [
    ("garbled number",  ["{target}", "{low}", "{label}: code 4 gain_db 0.0x5", "{chosen}"],   "not a number"),
    ("garbled code",    ["{target}", "{low}", "{label}: code 4a gain_db 0.05", "{chosen}"],   "not an integer"),
    ("missing field",   ["{target}", "{low}", "{label}: code 4 0.05", "{chosen}"],            "expected"),
    ("extra field",     ["{target}", "{low}", "{high} dB", "{chosen}"],                       "expected"),
    ("pole figure",     ["{target}", "{low}", "{label}: code 4 pole_mhz 10", "{chosen}"],     "expected"),
    ("empty line",      ["{target}", "{low}", "{high}", "{label}:", "{chosen}"],              "expected"),
    ("no frequency",    ["{label}: target_db 0", "{low}", "{high}", "{chosen}"],              "expected"),
    ("garbled freq.",   ["{label}: target_db 0 at_hz 1e4x", "{low}", "{high}", "{chosen}"],   "not a number"),
    ("zero freq.",      ["{label}: target_db 0 at_hz 0", "{low}", "{high}", "{chosen}"],      "not positive"),
    ("wrong freq.",     ["{label}: target_db 0 at_hz 20000", "{low}", "{high}", "{chosen}"],  "not at"),
    ("garbled target",  ["{label}: target_db O at_hz 1e4", "{low}", "{high}", "{chosen}"],    "not a number"),
    ("nan gain",        ["{target}", "{low}", "{label}: code 4 gain_db nan", "{chosen}"],     "not finite"),
    ("inf gain",        ["{target}", "{low}", "{label}: code 4 gain_db -inf", "{chosen}"],    "not finite"),
    ("no search",       [],                                                                   "no target"),
    ("no codes",        ["{target}"],                                                         "holds no trim search"),
    ("chosen only",     ["{target}", "{chosen}"],                                             "holds no trim search"),
    ("no target",       ["{low}", "{high}", "{chosen}"],                                      "no target"),
    ("target twice",    ["{target}", "{low}", "{high}", "{target}", "{chosen}"],              "target 2 times"),
    ("missing chosen",  ["{target}", "{low}", "{high}"],                                      "no chosen code"),
    ("chosen twice",    ["{target}", "{low}", "{high}", "{chosen}", "{label}: chosen 3"],     "2 times"),
    ("chosen untried",  ["{target}", "{low}", "{high}", "{label}: chosen 5"],                 "never measured"),
    ("duplicate code",  ["{target}", "{low}", "{high}", "{high}", "{chosen}"],                "measured twice"),
    ("code above 15",   ["{target}", "{low}", "{label}: code 16 gain_db 0.05", "{chosen}"],   "outside 0 to 15"),
    ("code below 0",    ["{target}", "{low}", "{label}: code -1 gain_db 0.05", "{chosen}"],   "outside 0 to 15"),
    ("chosen above 15", ["{target}", "{low}", "{high}", "{label}: chosen 16"],                "outside 0 to 15"),
    ("code after",      ["{target}", "{low}", "{chosen}", "{high}"],                          "out of order"),
    ("target after",    ["{low}", "{target}", "{high}", "{chosen}"],                          "out of order"),
]


@pytest.mark.parametrize("trim", GAIN_TRIMS, ids=["gtrim", "r1"])
@pytest.mark.parametrize("label, lines, message", GAIN_GARBLED, ids=[case[0] for case in GAIN_GARBLED])
def test_a_garbled_gain_search_is_refused(trim, label, lines, message):
    sign = 1 if trim.rises else -1
    fields = {"label": trim.label, "target": f"{trim.label}: target_db 0 at_hz {AT_HZ[trim.name]}",
              "low": f"{trim.label}: code 3 gain_db {-0.08 * sign:g}",
              "high": f"{trim.label}: code 4 gain_db {0.05 * sign:g}", "chosen": f"{trim.label}: chosen 4"}
    text = log_with(trim, [line.format(**fields) for line in lines])
    parse_search(log_with(trim, [fields[key] for key in ("target", "low", "high", "chosen")]), trim)
    with pytest.raises(DesignError, match=message):
        parse_search(text, trim)


# ------------------------------------------------------------------------------
# Searches in ngspice
# ------------------------------------------------------------------------------
# The benches' searches run on a behavioural section. Its node n is an RC whose
# capacitance rises by 2.5% of 0.7 C0 per code of C1, as C1 does, so that its
# pole is 10 MHz / (0.7 + 0.025 code). Its output current is the input's
# times (w high - low) / (1 + w) with w = j f / pole, where the gain at low
# frequency (low) rises 0.13 dB per code of gtrim, and the gain at high
# frequency (high) rises with gtrim's code alike and falls 0.17 dB per code of R1.

R_OHM = 1000.0
C0_F  = 1 / (2 * math.pi * R_OHM * 10e6)

GTRIM_STEP_DB = 0.13
R1_STEP_DB    = 0.17

SECTION = f"""\
.subckt section in out
.param gtrim = {{gb0 + 2 * gb1 + 4 * gb2 + 8 * gb3}}
.param rtrim = {{rb0 + 2 * rb1 + 4 * rb2 + 8 * rb3}}
.param low  = {{pwr(10, (low_db + {GTRIM_STEP_DB} * (gtrim - 8)) / 20)}}
.param high = {{pwr(10, (high_db + {GTRIM_STEP_DB} * (gtrim - 8) - {R1_STEP_DB} * (rtrim - 8)) / 20)}}
vlink in n 0
r1 n 0 {R_OHM:g}
c1 n 0 {{{C0_F:.9g} * (0.7 + 0.025 * (b0 + 2 * b1 + 4 * b2 + 8 * b3 + 16 * b4))}}
fhigh out 0 vlink {{high}}
glow  out 0 n 0 {{-(low + high) / {R_OHM:g}}}
.ends section
"""


def code_pole_hz(code):
    return 10e6 / (0.7 + 0.025 * code)


def section_gain_db(frequency, low_db, high_db, codes):
    gtrim, rtrim, c1 = codes
    low = 10 ** ((low_db + GTRIM_STEP_DB * (gtrim - 8)) / 20)
    high = 10 ** ((high_db + GTRIM_STEP_DB * (gtrim - 8) - R1_STEP_DB * (rtrim - 8)) / 20)
    w = 1j * frequency / code_pole_hz(c1)
    return 20 * math.log10(abs((w * high - low) / (1 + w)))


def nearest_codes(low_db, high_db, target_hz):
    """gtrim, R1 and C1 codes nearest their targets over every code."""
    gtrim = min(range(16), key=lambda code: abs(section_gain_db(10e3, low_db, high_db, (code, 8, 16))))
    rtrim = min(range(16), key=lambda code: abs(section_gain_db(3 * target_hz, low_db, high_db,
                                                                (gtrim, code, 16))))
    c1 = min(range(32), key=lambda code: abs(code_pole_hz(code) - target_hz))
    return gtrim, rtrim, c1


@pytest.mark.parametrize("low_db, high_db, target_mhz, expected", [
    (0.5, -0.6, 10.0, (4, 1, 12)),
    (-0.3, 0.4, 12.0, (10, 12, 5)),
    (0.9, 0.3, 7.0, (1, 4, 29)),
    (1.5, -1.0, 20.0, (0, 0, 0)),
    (-1.5, 0.6, 6.0, (15, 15, 31)),
], ids=["nominal", "low code", "high code", "above the range", "below the range"])
def test_the_bench_searches_keep_the_nearest_codes_in_one_analysis_a_bit_and_one_more(
        tmp_path, capsys, low_db, high_db, target_mhz, expected):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    target_hz = target_mhz * 1e6
    assert nearest_codes(low_db, high_db, target_hz) == expected
    for name in ("trim_search.inc", "trim_inputs.inc", "trim_code.inc", "trim_step.inc", "pole.inc", "gain.inc"):
        shutil.copy(BENCHES / name, tmp_path / name)
    (tmp_path / "search.sp").write_text(f"""* trim searches on a behavioural section
.param vdd=1.5
.param pole_target_hz = {target_hz:g}
.csparam pole_target_hz = {{pole_target_hz}}
.param low_db = {low_db:g} high_db = {high_db:g}
.temp 85
{SECTION}
xdut in out section
iin  0 in dc 0 ac 1
vout out 0 dc 0 ac 0
.include trim_search.inc
.control
.include pole.inc
echo "final: pole_mhz $&pole_mhz"
ac lin 1 10k 10k
let gain = db(i(vout))
echo "final: low_db $&gain"
ac lin 1 {3 * target_hz:g} {3 * target_hz:g}
let gain = db(i(vout))
echo "final: high_db $&gain"
.endc
.end
""")
    (tmp_path / ".spiceinit").write_text(lut.SPICEINIT)
    run = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout[-2000:]
    assert "rror" not in run.stdout + run.stderr, (run.stdout + run.stderr)[-2000:]

    # codes and their logged figures
    searches = [parse_search(run.stdout, trim) for trim in TRIMS]
    assert tuple(chosen for _, _, chosen in searches) == expected
    gtrim, rtrim, c1 = searches
    assert gtrim[0] == 0 and rtrim[0] == 0 and c1[0] == pytest.approx(target_hz)
    for code, gain in gtrim[1]:
        assert gain == pytest.approx(section_gain_db(10e3, low_db, high_db, (code, 8, 16)), abs=2e-4)
    for code, gain in rtrim[1]:
        assert gain == pytest.approx(section_gain_db(3 * target_hz, low_db, high_db, (expected[0], code, 16)),
                                     abs=2e-4)
    for code, pole in c1[1]:
        assert pole == pytest.approx(code_pole_hz(code), rel=2e-3)
    for trim, (_, search, chosen) in zip(TRIMS, searches):
        bits = len(trim.codes).bit_length() - 1
        assert bits <= len(search) <= bits + 1
        assert re.findall(rf"{trim.label}: chosen (\d+)", run.stdout) == [str(chosen)]

    # every search analysis at 27 C, the bench's own at the corner's with the codes applied
    measured = sum(len(search) for _, search, _ in searches)
    assert re.findall(r"Doing analysis at TEMP = (\S+)", run.stdout) == ["27.000000"] * measured + ["85.000000"] * 3
    final = dict(re.findall(r"final: (\w+) (\S+)", run.stdout))
    assert float(final["pole_mhz"]) * 1e6 == pytest.approx(code_pole_hz(expected[2]), rel=2e-3)
    assert float(final["low_db"]) == pytest.approx(section_gain_db(10e3, low_db, high_db, expected), abs=1e-4)
    assert float(final["high_db"]) == pytest.approx(section_gain_db(3 * target_hz, low_db, high_db, expected),
                                                    abs=1e-4)

    assert main([write(tmp_path, run.stdout)]) == 0
    assert capsys.readouterr().out == "gtrim_code = {}\nr1_code = {}\ntrim_code = {}\n".format(*expected)

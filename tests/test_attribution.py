# ==============================================================================
# test_attribution.py  Gain terms with a device group's mismatch removed
# ==============================================================================
import math
import subprocess
import tomllib
from pathlib import Path

import pytest

from altphase_sizer import DesignError
from altphase_sizer.measure import attribution
from altphase_sizer.measure.attribution import (FIGURES, GROUPS, deck, read_figures, read_values, remove_mismatch,
                                               run_group, split, spread, summary)

CASE = Path(__file__).parent / "cases" / "attribution"

NETLIST = """\
.subckt allpass_servo vdd vss pt
XRA ra ga rt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1
XRSERVO ga vrc vss sky130_fd_pr__res_high_po w=1 l=49.21
.ends allpass_servo

.subckt allpass_pair inp inn dp dn tail vdd vss
XA1 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5
.ends allpass_pair

.subckt allpass_ta vdd vss p n out pt
XTAILZ tz pt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=321.5 l=1
XPAIRZ1 p n az bz tz vdd vss allpass_pair
.ends allpass_ta

.subckt allpass_conveyor vdd vss in sense p n
XOUTNP anp gn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5
.ends allpass_conveyor

.subckt allpass_c1 n vss trim0
XCF1 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25
.ends allpass_c1

.subckt allpass vdd vss in out trim0 tune
XSERVO vdd vss tune allpass_servo
XTA vdd vss p n out tune allpass_ta
XCONV vdd vss in in p n allpass_conveyor
XC1 n vss trim0 allpass_c1
.ends allpass
"""

TERMS = ["gain_10k_db = -0.11", "gm_r1 = 0.93", "gm_ratio = 0.9885", "a_p = 0.9994", "a_n = 0.9989",
         "lf_term = 0.9874", "hf_term = 0.9295", "r1_eff = 2605", "gain_30m_db = -0.027"]
UNTRIMMED = [line.replace(" = ", "_untrimmed = ") for line in TERMS]
LOG = "\n".join(["Circuit: terms"] + TERMS + UNTRIMMED + [""])


def lines_of(text, name):
    return [line for line in text.splitlines() if line.split()[:1] == [name]]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_split_puts_a_probe_between_the_conveyor_and_each_node():
    text = split(NETLIST)
    assert lines_of(text, "XCONV") == ["XCONV vdd vss in in pconv nconv allpass_conveyor"]
    assert lines_of(text, "XC1") == ["XC1 nc1 vss trim0 allpass_c1"]
    top = text[text.index(".subckt allpass vdd"):]
    assert ["VCONVP pconv p 0", "VCONVN nconv n 0", "VC1 n nc1 0"] == [
        line for line in top.splitlines() if line.startswith("V")]
    assert top.rstrip().endswith(".ends allpass")
    # the subcircuits themselves are untouched
    assert lines_of(text, "XOUTNP") == lines_of(NETLIST, "XOUTNP")


@pytest.mark.parametrize("old, new, message", [
    ("XCONV vdd vss in in p n allpass_conveyor\n", "", "0 instances named XCONV"),
    ("XC1 n vss trim0 allpass_c1\n", "XC1 n vss trim0 allpass_c1\nXC1 n vss trim0 allpass_c1\n",
     "2 instances named XC1"),
    ("XCONV vdd vss in in p n allpass_conveyor", "XCONV vdd vss in p n allpass_conveyor", "connects 5 nodes"),
    (".subckt allpass vdd", ".subckt other vdd", "no subcircuit allpass"),
    (".subckt allpass_conveyor vdd vss in sense p n", ".subckt allpass_conveyor vdd vss in sense p q",
     "has no port n"),
    (".ends allpass_c1\n", "", "opens inside allpass_c1"),
], ids=["no conveyor", "two C1", "short instance", "no top", "no pin", "unclosed"])
def test_split_refuses_a_netlist_it_cannot_probe(old, new, message):
    with pytest.raises(DesignError, match=message):
        split(NETLIST.replace(old, new))


@pytest.mark.parametrize("text, message", [
    (".subckt\n.ends\n", "line 1: .subckt without a name"),
    (".subckt a x\n.subckt\n.ends a\n", "line 2: .subckt without a name"),
    (".ends a\n", "line 1: .ends outside a subcircuit"),
    (".subckt a x\n", "subcircuit a has no .ends"),
], ids=["no name", "no name inside another", "stray ends", "no ends"])
def test_a_garbled_subcircuit_is_refused(text, message):
    with pytest.raises(DesignError, match=message):
        attribution.subcircuits(text)


def test_a_group_removes_the_mismatch_of_its_own_kit_devices_only():
    text = remove_mismatch(NETLIST, "servo")
    assert lines_of(text, "XRA")[0].endswith(" mult=1e12")
    assert lines_of(text, "XRSERVO")[0].endswith(" mult=1e12")
    assert lines_of(text, "XTAILZ") == lines_of(NETLIST, "XTAILZ")


def test_the_stage_group_leaves_its_pair_cells_to_the_pairs_group():
    stage = remove_mismatch(NETLIST, "stage")
    assert lines_of(stage, "XTAILZ")[0].endswith(" mult=1e12")
    assert lines_of(stage, "XPAIRZ1") == lines_of(NETLIST, "XPAIRZ1")
    assert lines_of(stage, "XA1") == lines_of(NETLIST, "XA1")
    assert lines_of(remove_mismatch(NETLIST, "pairs"), "XA1")[0].endswith(" mult=1e12")


def test_no_group_leaves_the_netlist_as_it_is():
    assert remove_mismatch(NETLIST, "none") == NETLIST


@pytest.mark.parametrize("text, group, message", [
    (NETLIST, "nokit", "no device group"),
    (NETLIST.replace("allpass_r1", "x"), "r1", "no subcircuit allpass_r1"),
    (NETLIST.replace("w=16 l=1", "w=16 l=1 mult=4"), "servo", "already carries a mult"),
    (NETLIST.replace("XCF1 n vss sky130_fd_pr__cap_mim_m3_1 w=8.25 l=8.25\n", ""), "c1", "holds no kit device"),
], ids=["unknown group", "missing subcircuit", "mult already", "empty group"])
def test_a_group_that_cannot_be_applied_fails(text, group, message):
    with pytest.raises(DesignError, match=message):
        remove_mismatch(text, group)


def test_every_group_names_a_subcircuit_of_the_section():
    cells = Path(__file__).resolve().parent.parent / "cells"
    text = (cells / "allpass_pair.spice").read_text() + (cells / "allpass.spice").read_text()
    for group in [*GROUPS, *attribution.PARTS]:
        remove_mismatch(text, group)
    split(text)


# ------------------------------------------------------------------------------
# Deck and figures
# ------------------------------------------------------------------------------

def test_the_deck_has_the_header_the_netlist_and_absolute_includes(tmp_path):
    bench = tmp_path / "benches" / "terms.sp"
    bench.parent.mkdir()
    bench.write_text("* title\n.include ../cells/targets.spice\nxdut a b allpass\n.end\n")
    text = deck("* tt\n.temp 27\n", "/run/cells.spice", bench)
    assert text.splitlines() == ["* tt", ".temp 27", ".include /run/cells.spice",
                                 f".include {(tmp_path / 'cells' / 'targets.spice').resolve()}",
                                 "xdut a b allpass", ".end"]


def test_an_include_without_one_path_is_refused(tmp_path):
    bench = tmp_path / "terms.sp"
    bench.write_text("* title\n.include a b\n")
    with pytest.raises(DesignError, match="line 2: an .include needs one path"):
        deck("* tt\n", "cells.spice", bench)


def test_the_figures_are_read_from_the_log():
    figures = read_figures(LOG)
    assert set(figures) == set(FIGURES)
    assert figures["gm_r1"] == 0.93 and figures["gain_30m_db"] == -0.027


@pytest.mark.parametrize("old, new, message", [
    ("a_n = 0.9989\n", "", "printed no a_n$"),
    ("a_n_untrimmed = 0.9989\n", "", "printed no a_n_untrimmed"),
    ("hf_term = 0.9295", "hf_term = 0.9295\nhf_term = 0.9", "hf_term printed twice"),
    ("gm_ratio = 0.9885", "gm_ratio = 0.98x5", "not a number"),
    ("gm_ratio = 0.9885", "gm_ratio = nan", "not finite"),
], ids=["missing", "missing untrimmed", "twice", "garbled", "nan"])
def test_a_bad_log_fails(old, new, message):
    with pytest.raises(DesignError, match=message):
        read_figures(LOG.replace(old, new))


class Finished:
    def __init__(self, returncode, stdout, stderr=""):
        self.returncode, self.stdout, self.stderr = returncode, stdout, stderr


def test_a_group_run_returns_its_figures_and_keeps_its_deck(tmp_path):
    seen = {}

    def runner(command, cwd, **options):
        seen.update(command=command, cwd=cwd, env=options["env"])
        return Finished(0, LOG)

    figures = run_group(tmp_path, "* tt\n", NETLIST, "servo", runner=runner)
    assert figures["lf_term"] == 0.9874
    assert seen["command"] == ["ngspice", "-b", "run.sp"] and seen["cwd"] == tmp_path / "servo"
    assert "VCONVP pconv p 0" in (tmp_path / "servo" / "cells.spice").read_text()
    assert (tmp_path / "servo" / "run.sp").read_text().startswith("* tt\n.include ")
    # the kit's start-up settings of signoff's runs, so that a seed draws signoff's sample
    assert "set ngbehavior=hsa" in (tmp_path / "servo" / ".spiceinit").read_text().splitlines()
    assert "SPICE_USERINIT_DIR" not in seen["env"]


@pytest.mark.parametrize("finished, message", [
    (Finished(1, LOG), "exited with 1"),
    (Finished(0, LOG + "Error: unknown subckt\n"), "reported 'Error: unknown subckt'"),
    (Finished(0, "gain_10k_db = 0\n"), "printed no"),
], ids=["exit", "error line", "cut short"])
def test_a_failed_group_run_fails(tmp_path, finished, message):
    with pytest.raises(DesignError, match=message):
        run_group(tmp_path, "* tt\n", NETLIST, "none", runner=lambda *args, **options: finished)


def test_a_group_run_past_its_time_fails(tmp_path):
    def runner(command, **options):
        raise subprocess.TimeoutExpired(command, options["timeout"])

    with pytest.raises(DesignError, match="ran past"):
        run_group(tmp_path, "* tt\n", NETLIST, "none", runner=runner)


def test_the_command_without_signoff_files_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert attribution.main([]) == 1
    assert "SIGNOFF_HEADER and SIGNOFF_NETLIST" in capsys.readouterr().err


def test_an_unknown_group_on_the_command_line_fails(capsys):
    assert attribution.main(["--groups", "none,nokit"]) == 1
    assert "unknown or no groups" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Spread over samples
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.9, 1.0, 1.1], [1.1, 1.0, 0.9]], ids=["rising", "falling"])
def test_the_spread_finds_the_least_and_greatest_in_either_order(values):
    result = spread(values)
    assert result["least"] == 0.9 and result["greatest"] == 1.1
    assert result["mean"] == pytest.approx(1.0)
    # sample sigma of 0.9, 1.0, 1.1 is 0.1, over a mean of 1
    assert result["sigma"] == pytest.approx(0.1)


@pytest.mark.parametrize("values, message", [
    ([1.0], "at least 2"), ([1.0, math.nan], "nan or inf"), ([1.0, -1.0], "mean is zero"),
], ids=["one sample", "nan", "zero mean"])
def test_a_spread_that_cannot_be_taken_fails(values, message):
    with pytest.raises(DesignError, match=message):
        spread(values)


def write_samples(folder, values_by_sample):
    for sample, values in values_by_sample.items():
        (folder / sample).mkdir(parents=True)
        (folder / sample / "command.log").write_text(
            "".join(f"{name} = {value}\n" for name, value in values.items()))


def test_the_summary_reads_every_sample_folder(tmp_path):
    write_samples(tmp_path, {
        "tt_sample_1": {"none_a_p": 0.99, "servo_a_p": 1.0},
        "tt_sample_2": {"none_a_p": 1.01, "servo_a_p": 1.0},
    })
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("none_a_p = 5\n")
    table = read_values(tmp_path)
    assert table == {"none_a_p": {"tt_sample_1": 0.99, "tt_sample_2": 1.01},
                     "servo_a_p": {"tt_sample_1": 1.0, "tt_sample_2": 1.0}}
    ((group, figure, values, count),) = summary(table, ["none"], ["a_p"])
    assert (group, figure, count) == ("none", "a_p", 2)
    assert values["sigma"] == pytest.approx(0.01 * math.sqrt(2), rel=1e-6)


def test_a_figure_missing_from_one_sample_fails(tmp_path):
    write_samples(tmp_path, {"tt_sample_1": {"none_a_p": 0.99, "none_a_n": 1.0},
                             "tt_sample_2": {"none_a_p": 1.01}})
    with pytest.raises(DesignError, match="none_a_n is missing from tt_sample_2"):
        summary(read_values(tmp_path), ["none"], ["a_p", "a_n"])


def test_a_folder_without_samples_fails(tmp_path):
    with pytest.raises(DesignError, match="no mismatch sample"):
        read_values(tmp_path)


def test_a_garbled_sample_log_fails(tmp_path):
    write_samples(tmp_path, {"tt_sample_1": {"none_a_p": "0.9.9"}})
    with pytest.raises(DesignError, match="tt_sample_1 line 1: none_a_p"):
        read_values(tmp_path)


# ------------------------------------------------------------------------------
# Against a second computation
# ------------------------------------------------------------------------------

def recorded():
    with (CASE / "tt.toml").open("rb") as handle:
        return tomllib.load(handle)


def test_the_low_frequency_terms_give_the_gain_at_10_khz():
    terms = recorded()["terms"]
    assert 20 * math.log10(terms["lf_term"]) == pytest.approx(terms["gain_10k_db"], abs=0.002)
    assert terms["gm_ratio"] * terms["a_n"] == pytest.approx(terms["lf_term"], rel=1e-4)
    assert terms["gm_r1"] * terms["a_p"] == pytest.approx(terms["hf_term"], rel=1e-4)


def test_gm_r1_matches_the_admittance_bench():
    case = recorded()
    assert case["terms"]["gm_r1"] == pytest.approx(case["study_section"]["gm_r1_effective"], rel=0.005)


def test_the_copy_gains_match_the_conveyor_bench():
    case = recorded()
    assert case["terms"]["a_p"] == pytest.approx(case["study_conveyor"]["conveyor_gain_p_10k"], rel=0.002)
    assert case["terms"]["a_n"] == pytest.approx(case["study_conveyor"]["conveyor_gain_n_10k"], rel=0.002)


# ------------------------------------------------------------------------------
# THD of a group's tran run
# ------------------------------------------------------------------------------

def test_a_thd_run_takes_its_figure_from_the_output_waveform(tmp_path):
    import numpy as np

    time = np.linspace(0, 4e-6, 4001)
    current = 20e-6 * np.sin(2 * np.pi * 1e6 * time) + 0.2e-6 * np.sin(2 * np.pi * 3e6 * time)

    def runner(command, cwd, **options):
        (cwd / "iout.txt").write_text("".join(f" {t:.10e}  {i:.10e}\n" for t, i in zip(time, current)))
        return Finished(0, "")

    figures = run_group(tmp_path, "* tt\n", NETLIST, "pairs", "thd", runner=runner)
    # a third harmonic of 1% of the fundamental
    assert figures == {"thd_pct": pytest.approx(1.0, rel=1e-3)}
    assert "tran" in (tmp_path / "pairs" / "run.sp").read_text()


def test_a_thd_run_without_its_waveform_fails(tmp_path):
    with pytest.raises(DesignError, match="no output current waveform"):
        run_group(tmp_path, "* tt\n", NETLIST, "none", "thd", runner=lambda *args, **options: Finished(0, ""))


def test_an_unknown_bench_fails(tmp_path):
    with pytest.raises(DesignError, match="no attribution bench 'nokit'"):
        run_group(tmp_path, "* tt\n", NETLIST, "none", "nokit", runner=lambda *args, **options: Finished(0, ""))


def test_a_part_removes_the_mismatch_of_the_named_devices_only():
    text = NETLIST.replace("XOUTNP anp gn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5\n",
                           "XOUTNP anp gn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5\n"
                           "XOUTPP app gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1\n")
    removed = remove_mismatch(text, "conveyor_out_n")
    assert lines_of(removed, "XOUTNP")[0].endswith(" mult=1e12")
    assert lines_of(removed, "XOUTPP") == lines_of(text, "XOUTPP")
    with pytest.raises(DesignError, match="holds no kit device named"):
        remove_mismatch(NETLIST, "conveyor_out_p")


def test_every_bench_connects_every_port_of_the_cell_it_instantiates():
    root = Path(__file__).resolve().parent.parent
    text = (root / "cells" / "allpass_pair.spice").read_text() + (root / "cells" / "allpass.spice").read_text()
    ports = {cell: found[0] for cell, found in attribution.subcircuits(text).items()}
    for bench in sorted((root / "benches").glob("*.sp")):
        for number, line in enumerate(bench.read_text().splitlines(), start=1):
            fields = line.split()
            if fields and fields[0].lower().startswith("x") and fields[-1] in ports:
                assert len(fields) - 2 == len(ports[fields[-1]]), f"{bench.name} line {number}: {line}"


def test_the_summary_of_chosen_figures(tmp_path, capsys):
    write_samples(tmp_path, {"tt_sample_1": {"none_a_p": 0.99}, "tt_sample_2": {"none_a_p": 1.01}})
    assert attribution.main(["--summary", str(tmp_path), "--groups", "none", "--figures", "a_p"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[1].split()[:3] == ["none", "a_p", "2"]
    assert lines[1].split()[4:6] == [f"{100 * 0.01 * math.sqrt(2):.2f}", "%"]


def test_a_gain_spreads_in_db_not_over_its_mean(tmp_path, capsys):
    write_samples(tmp_path, {"tt_sample_1": {"none_gain_10k_db": -0.1}, "tt_sample_2": {"none_gain_10k_db": 0.1}})
    assert attribution.main(["--summary", str(tmp_path), "--groups", "none", "--figures", "gain_10k_db"]) == 0
    # sample sigma of -0.1 and 0.1 dB, whose mean is zero
    assert capsys.readouterr().out.splitlines()[1].split()[4:6] == [f"{0.2 / math.sqrt(2):.3f}", "dB"]


def test_an_unknown_figure_of_the_summary_fails(tmp_path, capsys):
    assert attribution.main(["--summary", str(tmp_path), "--figures", "a_p,nokit"]) == 1
    assert "unknown or no figures ['nokit']" in capsys.readouterr().err


def test_a_sample_draws_the_thd_that_signoff_reports_for_it():
    case = recorded()["sample_8"]
    assert case["attribution_thd_pct"] == pytest.approx(case["signoff_thd_pct"], rel=1e-3)

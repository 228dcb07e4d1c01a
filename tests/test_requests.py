# ==============================================================================
# test_requests.py  Refused requests and repeatable output
# ==============================================================================
import pytest

from altphase_sizer import DesignError, cli
from altphase_sizer.kit import check_device
from altphase_sizer.layout.write import write as write_layout
from altphase_sizer.netlist import write as write_netlist
from altphase_sizer.params import CELLS

import gds_probe

WRITERS = [write_netlist, write_layout]
PAIR = CELLS["allpass_pair"]


def changed(size, **values):
    return {**size, **values}


# ------------------------------------------------------------------------------
# Limits of the kit's devices
# ------------------------------------------------------------------------------

def test_finger_width_at_the_minimum_is_accepted():
    check_device("nfet_01v8_lvt", 4 * 420, 1000, 4)


def test_finger_width_just_below_the_minimum_is_refused():
    with pytest.raises(DesignError, match="finger width 0.415 um is below"):
        check_device("nfet_01v8_lvt", 4 * 415, 1000, 4)


def test_pfet_length_at_the_minimum_is_accepted():
    check_device("pfet_01v8_lvt", 20000, 350, 4)


def test_pfet_length_just_below_the_minimum_is_refused():
    with pytest.raises(DesignError, match="length 0.345 um is below the minimum of 0.35 um"):
        check_device("pfet_01v8_lvt", 20000, 345, 4)


def test_nfet_may_be_shorter_than_a_pfet():
    check_device("nfet_01v8_lvt", 8000, 150, 4)
    with pytest.raises(DesignError, match="below the minimum of 0.15 um"):
        check_device("nfet_01v8_lvt", 8000, 145, 4)


def test_an_unknown_device_is_refused():
    with pytest.raises(DesignError, match="device 'pfet_01v8'"):
        check_device("pfet_01v8", 20000, 350, 4)


# ------------------------------------------------------------------------------
# Refused requests write nothing
# ------------------------------------------------------------------------------

BAD = [
    ("narrow", "allpass_pair", changed(PAIR, w=1.6), {}, "below the kit's minimum"),
    ("short pfet", "allpass_pair", changed(PAIR, l=0.3), {}, "below the minimum of 0.35 um"),
    ("odd fingers", "allpass_pair", changed(PAIR, fingers=3), {}, "is odd"),
    ("two fingers", "allpass_pair", changed(PAIR, fingers=2), {}, "multiple of 4"),
    ("off grid", "allpass_pair", changed(PAIR, w=20.01), {}, "does not split into 4 fingers on the grid"),
    ("nokit", "allpass_pair", PAIR, {"kit": "nokit"}, "kit 'nokit' is not supported"),
]


@pytest.mark.parametrize("writer", WRITERS, ids=["netlist", "layout"])
@pytest.mark.parametrize("label, cell, size, options, message", BAD, ids=[case[0] for case in BAD])
def test_a_refused_request_writes_no_file(tmp_path, writer, label, cell, size, options, message):
    with pytest.raises(DesignError, match=message):
        writer(cell, size, tmp_path, **options)
    assert list(tmp_path.iterdir()) == []


def test_the_command_line_reports_a_refusal(tmp_path, capsys):
    assert cli.main(["layout", "--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_the_command_line_refuses_an_unknown_cell(tmp_path, capsys):
    assert cli.main(["netlist", "allpass_nothing", "--out", str(tmp_path)]) == 2
    assert "unknown cell allpass_nothing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# Repeatable output
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_a_netlist_written_twice_is_identical(tmp_path, cell):
    first = [path.read_bytes() for path in write_netlist(cell, CELLS[cell], tmp_path / "first")]
    second = [path.read_bytes() for path in write_netlist(cell, CELLS[cell], tmp_path / "second")]
    assert first == second


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_a_layout_written_twice_has_the_same_polygons(tmp_path, cell):
    shapes = []
    for folder in ("first", "second"):
        top = gds_probe.read(write_layout(cell, CELLS[cell], tmp_path / folder))
        shapes.append(sorted(((p.layer, p.datatype), p.points.round(4).tolist()) for p in top.polygons))
    assert shapes[0] == shapes[1]
    assert len(shapes[0]) > 100


def test_the_committed_netlists_are_the_generator_output(tmp_path):
    for cell in CELLS:
        [path] = write_netlist(cell, CELLS[cell], tmp_path)
        assert path.read_text() == (gds_probe.ROOT / "cells" / f"{cell}.spice").read_text(), f"cells/{cell}.spice is stale"


@pytest.mark.parametrize("jobs", ["0", "-1", "two"])
def test_a_table_sweep_with_no_runs_at_once_is_refused(tmp_path, capsys, jobs):
    with pytest.raises(SystemExit) as stop:
        cli.main(["lut", "--jobs", jobs, "--out", str(tmp_path / "lut")])
    assert stop.value.code == 2
    assert "--jobs" in capsys.readouterr().err
    assert not (tmp_path / "lut").exists()


def test_one_run_at_once_is_accepted():
    assert cli.positive_count("1") == 1


def test_a_wrong_kit_is_refused_before_the_sizing_record_is_read(tmp_path, capsys):
    out = tmp_path / "cells"
    assert cli.main(["netlist", "allpass", "--kit", "nokit", "--sizing", str(tmp_path / "none.json"),
                     "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert "kit 'nokit' is not supported" in error and "none.json" not in error
    assert not out.exists()


@pytest.mark.parametrize("point", ["2600", "2600,12.8,1", "r1,12.8", ""])
def test_a_garbled_design_point_is_refused(tmp_path, capsys, point):
    with pytest.raises(SystemExit) as stop:
        cli.main(["size", "allpass", "--point", point, "--out", str(tmp_path / "size")])
    assert stop.value.code == 2
    assert "is not R1 and gm/ID" in capsys.readouterr().err
    assert not (tmp_path / "size").exists()


def test_a_design_point_is_read_as_r1_and_gm_id():
    assert cli.design_point("2600,12.8") == (2600.0, 12.8)

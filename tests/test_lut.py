# ==============================================================================
# test_lut.py  Look-up, storage and refusals of the gm/ID tables
# ==============================================================================
import io
import struct
import zipfile

import numpy as np
import pytest

from altphase_sizer import DesignError, cli, lut
from altphase_sizer.lut import Table, TableKey

KEY = TableKey("pfet_01v8_lvt", "tt", 27)
LENGTHS = np.array(lut.LENGTHS[KEY.device])
SLOPE = 0.035


def synthetic(peak=0.3, key=KEY, checksum="0" * 64):
    """A table on the tool's grid whose values are known in closed form.

    gm/ID is (1 + (VGS - peak)/2)/SLOPE below `peak` and 2/(VGS - peak + 2 SLOPE)
    above it, so it peaks at 1/SLOPE at `peak`. The current scales as 1/L.
    """
    l, vsb, vds, vgs = np.meshgrid(LENGTHS, lut.VSB, lut.VDS, lut.VGS, indexing="ij")
    over = vgs - peak
    below = np.minimum(over, 0)
    above = np.maximum(over, 0)
    current = (1e-6 * np.exp((below + 0.25 * below ** 2) / SLOPE) * ((above + 2 * SLOPE) / (2 * SLOPE)) ** 2
               / l * (1 + 0.1 * vds) * np.exp(-vsb))
    gm = np.where(over > 0, 2 / (above + 2 * SLOPE), (1 + 0.5 * below) / SLOPE) * current
    data = {"id": current, "gm": gm, "gds": 0.05 * current / l, "gmb": 0.2 * gm,
            "cgg": 1e-15 * l + 0 * vgs, "cgs": 0.7e-15 * l + 0 * vgs, "cgd": 0.1e-15 + 0 * vgs,
            "cdd": 0.5e-15 + 0 * vgs, "vth": peak + 0.1 * vsb + 0 * vgs, "vdsat": 0.1 + above}
    return Table(key, LENGTHS, lut.VSB, lut.VDS, lut.VGS,
                 {name: values.astype(np.float32) for name, values in data.items()}, checksum)


@pytest.fixture(scope="module")
def table():
    return synthetic()


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def test_a_grid_point_is_returned_as_stored(table):
    assert table.at("id", 0.5, 0.45, 0.6, 0.2) == pytest.approx(float(table.data["id"][1, 1, 11, 18]), rel=1e-6)


def test_current_between_lengths_follows_one_over_l(table):
    # log ID is linear in log L here, so the interpolation is exact
    expected = table.at("id", 0.35, 0.5, 0.6) * 0.35 / 0.42
    assert table.at("id", 0.42, 0.5, 0.6) == pytest.approx(expected, rel=1e-4)


def test_current_between_vgs_points_follows_the_exponential(table):
    # a point halfway between two weak-inversion grid points, where a linear
    # interpolation of the current itself would be 6% high
    over = 0.2125 - 0.3
    expected = 1e-6 * np.exp((over + 0.25 * over ** 2) / SLOPE) / 0.5 * (1 + 0.1 * 0.6)
    assert table.at("id", 0.5, 0.2125, 0.6) == pytest.approx(expected, rel=2e-3)


def test_derived_quantities(table):
    gm, current, gds, cgg = (table.at(name, 0.5, 0.5, 0.6) for name in ("gm", "id", "gds", "cgg"))
    assert table.at("gm/id", 0.5, 0.5, 0.6) == pytest.approx(gm / current)
    assert table.at("gm/gds", 0.5, 0.5, 0.6) == pytest.approx(gm / gds)
    assert table.at("ft", 0.5, 0.5, 0.6) == pytest.approx(gm / (2 * np.pi * cgg))
    assert table.at("id/w", 0.5, 0.5, 0.6) == current


def test_an_unknown_quantity_is_refused(table):
    with pytest.raises(DesignError, match="unknown quantity 'gmid'"):
        table.at("gmid", 0.5, 0.5, 0.6)


# ------------------------------------------------------------------------------
# Inversion for VGS
# ------------------------------------------------------------------------------

def test_gm_id_is_found_on_the_strong_inversion_side(table):
    # 12 is also reached below the peak, near VGS = 0
    vgs = table.vgs_for("gm/id", 12, 0.5, 0.6)
    assert vgs == pytest.approx(0.3 - 2 * SLOPE + 2 / 12, abs=2e-3)
    assert table.lookup("gm/id", 0.5, 0.6, gm_id=12) == pytest.approx(12, rel=2e-3)


@pytest.mark.parametrize("peak", [0.2, 0.5])
def test_the_branch_follows_the_peak_wherever_it_lies(peak):
    table = synthetic(peak)
    assert table.vgs_for("gm/id", 20, 0.5, 0.6) == pytest.approx(peak - 2 * SLOPE + 0.1, abs=2e-3)


def test_a_gm_id_above_the_peak_is_refused(table):
    with pytest.raises(DesignError, match=r"gm/id = 40 is outside the .* to 28.5"):
        table.vgs_for("gm/id", 40, 0.5, 0.6)


def test_current_density_round_trip(table):
    assert table.lookup("id/w", 1.0, 0.8, 0.2, id_w=2e-6) == pytest.approx(2e-6, rel=1e-6)
    vgs = table.lookup("vgs", 1.0, 0.8, 0.2, id_w=2e-6)
    assert table.at("id", 1.0, vgs, 0.8, 0.2) == pytest.approx(2e-6, rel=1e-6)


def test_the_bias_is_given_exactly_once(table):
    with pytest.raises(DesignError, match="exactly one of"):
        table.lookup("gm", 0.5, 0.6, vgs=0.5, gm_id=12)
    with pytest.raises(DesignError, match="exactly one of"):
        table.lookup("gm", 0.5, 0.6)


# ------------------------------------------------------------------------------
# Requests outside the grid
# ------------------------------------------------------------------------------

def test_vsb_inside_the_grid_works(table):
    assert table.at("id", 0.5, 0.5, 0.6, vsb=0.6) > 0


@pytest.mark.parametrize("axis, request_, message", [
    ("vsb", dict(l=0.5, vgs=0.5, vds=0.6, vsb=0.9), r"VSB = 0.9 V is outside the table's 0 to 0.8 V"),
    ("vds", dict(l=0.5, vgs=0.5, vds=0.04, vsb=0), r"VDS = 0.04 V is outside the table's 0.05 to 1.65 V"),
    ("vgs", dict(l=0.5, vgs=1.7, vds=0.6, vsb=0), r"VGS = 1.7 V is outside"),
    ("short", dict(l=0.3, vgs=0.5, vds=0.6, vsb=0), r"L = 0.3 um is outside the table's 0.35 to 4 um"),
    ("long", dict(l=4.5, vgs=0.5, vds=0.6, vsb=0), r"L = 4.5 um is outside"),
])
def test_a_request_outside_the_grid_is_refused(table, axis, request_, message):
    with pytest.raises(DesignError, match=message):
        table.at("gm", **request_)


# ------------------------------------------------------------------------------
# Storage
# ------------------------------------------------------------------------------

def test_a_saved_table_loads_back(tmp_path, table):
    path = table.save(tmp_path / "t.npz")
    again = Table.load(path)
    assert again.key == KEY and again.checksum == table.checksum
    assert again.at("gm", 0.6, 0.55, 0.7, 0.3) == pytest.approx(table.at("gm", 0.6, 0.55, 0.7, 0.3))


def test_a_truncated_table_is_refused(tmp_path, table):
    path = table.save(tmp_path / "t.npz")
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])
    with pytest.raises(DesignError, match="garbled or truncated"):
        Table.load(path)


def test_a_table_without_a_quantity_is_refused(tmp_path, table):
    arrays = {name: table.data[name] for name in lut.QUANTITIES if name != "gmb"}
    path = tmp_path / "t.npz"
    np.savez(path, format=np.array(lut.FORMAT), device=np.array(KEY.device), corner=np.array("tt"),
             temp=np.array(27), checksum=np.array("0"), l=LENGTHS, vsb=lut.VSB, vds=lut.VDS, vgs=lut.VGS, **arrays)
    with pytest.raises(DesignError, match="garbled or truncated.*gmb"):
        Table.load(path)


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(DesignError, match="is missing: build it"):
        lut.load("nfet_01v8_lvt", "tt", 27, tmp_path)


def test_a_table_with_a_current_of_zero_is_refused(table):
    data = dict(table.data, id=table.data["id"].copy())
    data["id"][0, 0, 0, 0] = 0
    with pytest.raises(DesignError, match="'id' holds a value of zero or less"):
        Table(KEY, LENGTHS, lut.VSB, lut.VDS, lut.VGS, data, "0")


def test_a_table_with_nan_is_refused(table):
    data = dict(table.data, gm=table.data["gm"].copy())
    data["gm"][0, 0, 0, 3] = np.nan
    with pytest.raises(DesignError, match="'gm' holds nan"):
        Table(KEY, LENGTHS, lut.VSB, lut.VDS, lut.VGS, data, "0")


# ------------------------------------------------------------------------------
# Damaged table files
# ------------------------------------------------------------------------------

GARBLE = b"GARBLED"


def garble(path, offset):
    data = bytearray(path.read_bytes())
    start = offset % len(data)
    data[start:start + len(GARBLE)] = GARBLE
    path.write_bytes(bytes(data))
    return path


def with_member(path, name, content):
    """A copy of the table file at `path` with one member replaced under a valid CRC."""
    copy = path.with_name("rewritten.npz")
    with zipfile.ZipFile(path) as source, zipfile.ZipFile(copy, "w", zipfile.ZIP_DEFLATED) as target:
        for info in source.infolist():
            target.writestr(info.filename, content if info.filename == name else source.read(info.filename))
    return copy


def npy(value):
    stream = io.BytesIO()
    np.lib.format.write_array(stream, np.asarray(value), allow_pickle=False)
    return stream.getvalue()


def npy_header(text):
    header = text.encode("latin1")
    return b"\x93NUMPY\x01\x00" + struct.pack("<H", len(header)) + header


# Offsets into a saved synthetic table, negative ones counted from its end. The
# comment on a line names the exception that escaped there while Table.load
# still read the archive through np.load. A cause that no longer matches means
# that the compressed bytes have changed, and the offsets must be probed again.
@pytest.mark.parametrize("offset, cause", [
    (30,    "File name in directory"),
    (60,    "zlib.error"),                                # zlib.error
    (200,   "zlib.error"),                                # zlib.error
    (1560,  "zlib.error"),                                # zlib.error
    (1900,  "zlib.error"),                                # zlib.error
    (1988,  "zlib.error"),                                # zlib.error
    (1929,  "Bad CRC-32 for file 'id.npy'"),              # tokenize.TokenError
    (1941,  "Bad CRC-32 for file 'id.npy'"),              # tokenize.TokenError
    (1982,  "Bad CRC-32 for file 'id.npy'"),              # tokenize.TokenError
    (1935,  "Bad CRC-32 for file 'id.npy'"),
    (5000,  "Bad CRC-32 for file 'id.npy'"),
    (-1160, "Bad magic number for central directory"),
    (-1150, "NotImplementedError: zip file version"),     # NotImplementedError
    (-909,  "There is no item named"),
])
def test_a_garbled_table_is_refused(tmp_path, table, offset, cause):
    path = garble(table.save(tmp_path / "t.npz"), offset)
    with pytest.raises(DesignError, match="is garbled or truncated") as refusal:
        Table.load(path)
    assert str(path) in str(refusal.value)
    assert cause in str(refusal.value)


FLOAT = "'descr': '<f4', 'fortran_order': False"


@pytest.mark.parametrize("header, cause", [
    ("{'descr': '<f4'\n",                                          "tokenize.TokenError"),
    ("shape\n    (1,)\n  (2,)\n",                                  "SyntaxError"),
    ("{['descr']: '<f4'}\n",                                       "TypeError"),
    (f"{{{FLOAT}, 'shape': ({10 ** 30},), }}\n",                   "OverflowError"),
    (f"{{{FLOAT}, 'shape': ({2 ** 46},), }}\n",                    "MemoryError"),
    ("{'descr': '|O', 'fortran_order': False, 'shape': (1,), }\n", "ValueError"),
], ids=["unterminated", "indented", "unhashable", "overflowing shape", "huge shape", "object"])
def test_a_damaged_array_header_is_refused(tmp_path, table, header, cause):
    path = with_member(table.save(tmp_path / "t.npz"), "id.npy", npy_header(header))
    with pytest.raises(DesignError, match="is garbled or truncated") as refusal:
        Table.load(path)
    assert str(path) in str(refusal.value)
    assert cause in str(refusal.value)


@pytest.mark.parametrize("method, cause", [
    (zipfile.ZIP_BZIP2, "OSError"),
    (zipfile.ZIP_LZMA,  "lzma.LZMAError"),
    (99,                "NotImplementedError: That compression method is not supported"),
])
def test_a_damaged_compression_method_is_refused(tmp_path, table, method, cause):
    path = table.save(tmp_path / "t.npz")
    data = bytearray(path.read_bytes())
    entry = data.rfind(b"id.npy") - 46
    assert data[entry:entry + 4] == b"PK\x01\x02"
    data[entry + 10:entry + 12] = struct.pack("<H", method)
    path.write_bytes(bytes(data))
    with pytest.raises(DesignError, match="is garbled or truncated") as refusal:
        Table.load(path)
    assert str(path) in str(refusal.value)
    assert cause in str(refusal.value)


@pytest.mark.parametrize("name, value, message", [
    ("l.npy",      np.array(["0.35", "0.5"]), "'l' does not hold floating-point values"),
    ("vgs.npy",    lut.VGS.reshape(1, -1),    "the vgs axis has 2 dimensions"),
    ("device.npy", np.array(7),               "'device' is not a scalar"),
    ("temp.npy",   np.array([27]),            "'temp' is not a scalar"),
    ("format.npy", np.array(2),               "has format 2, the tool reads 1"),
])
def test_a_member_of_the_wrong_type_is_refused(tmp_path, table, name, value, message):
    path = with_member(table.save(tmp_path / "t.npz"), name, npy(value))
    with pytest.raises(DesignError, match=message) as refusal:
        Table.load(path)
    assert str(path) in str(refusal.value)


@pytest.mark.parametrize("content", [b"device, corner, temp\n" * 40, b""], ids=["text", "empty"])
def test_a_file_that_is_not_a_table_is_refused(tmp_path, content):
    path = tmp_path / "t.npz"
    path.write_bytes(content)
    with pytest.raises(DesignError, match=r"is not a table file \(no npz archive\)") as refusal:
        Table.load(path)
    assert str(refusal.value).startswith(str(path))


def test_loading_for_sizing_stops_at_a_garbled_table(tmp_path, table):
    path = garble(table.save(lut.table_path(tmp_path, KEY)), 1929)
    with pytest.raises(DesignError, match="is garbled or truncated") as refusal:
        lut.load(KEY.device, KEY.corner, KEY.temp, tmp_path)
    assert str(path) in str(refusal.value)


# ------------------------------------------------------------------------------
# Stale tables are rebuilt
# ------------------------------------------------------------------------------

def test_a_current_table_is_reused(tmp_path, table):
    path = table.save(tmp_path / "t.npz")
    assert lut.stale(path, KEY, table.checksum) is None


def test_a_table_of_other_models_is_stale(tmp_path, table):
    path = table.save(tmp_path / "t.npz")
    assert "models have changed" in lut.stale(path, KEY, "1" * 64)


def test_a_table_on_another_grid_is_stale(tmp_path):
    short = np.array(lut.VDS[:-1])
    data = {name: values[:, :, :-1, :] for name, values in synthetic().data.items()}
    path = Table(KEY, LENGTHS, lut.VSB, short, lut.VGS, data, "0" * 64).save(tmp_path / "t.npz")
    assert "vds grid differs" in lut.stale(path, KEY, "0" * 64)


def test_a_truncated_table_is_stale(tmp_path, table):
    path = table.save(tmp_path / "t.npz")
    path.write_bytes(path.read_bytes()[:1000])
    assert "garbled or truncated" in lut.stale(path, KEY, table.checksum)


@pytest.mark.parametrize("offset", [60, 1929, -1150])
def test_a_garbled_table_is_stale(tmp_path, table, offset):
    path = garble(table.save(tmp_path / "t.npz"), offset)
    reason = lut.stale(path, KEY, table.checksum)
    assert str(path) in reason and "is garbled or truncated" in reason


def test_a_text_file_at_a_table_path_is_stale(tmp_path):
    path = tmp_path / "t.npz"
    path.write_text("device, corner, temp\n")
    assert lut.stale(path, KEY, "0" * 64) == f"{path} is not a table file (no npz archive)"


def test_a_table_of_another_device_is_stale(tmp_path):
    other = TableKey("pfet_01v8_lvt", "ss", 27)
    path = synthetic(key=other).save(tmp_path / "t.npz")
    assert "it holds pfet_01v8_lvt ss 27 C" in lut.stale(path, KEY, "0" * 64)


# ------------------------------------------------------------------------------
# Refused builds
# ------------------------------------------------------------------------------

def test_the_kit_nokit_is_refused(tmp_path):
    with pytest.raises(DesignError, match="kit 'nokit' is not supported"):
        lut.build(lut.keys(["nfet_01v8_lvt"], ["tt"], [27]), tmp_path, kit="nokit")
    assert list(tmp_path.iterdir()) == []


def test_the_command_line_refuses_nokit(tmp_path, capsys):
    assert cli.main(["lut", "--kit", "nokit", "--out", str(tmp_path)]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err


def test_a_missing_ngspice_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(DesignError, match="ngspice is not on the PATH"):
        lut.build(lut.keys(["nfet_01v8_lvt"], ["tt"], [27]), tmp_path / "tables", report=lambda line: None)
    assert not (tmp_path / "tables").exists()


def test_an_unset_kit_root_is_named(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DesignError, match="PDK_ROOT is not set"):
        lut.build(lut.keys(["nfet_01v8_lvt"], ["tt"], [27]), tmp_path)


@pytest.mark.parametrize("selection, message", [
    (dict(devices=["nfet_01v8"]), "no table for device 'nfet_01v8'"),
    (dict(corners=["sf"]), "no table for corner 'sf'"),
    (dict(temps=[125]), "no table at 125 C"),
])
def test_a_table_outside_the_set_is_refused(selection, message):
    with pytest.raises(DesignError, match=message):
        lut.keys(**selection)


# ------------------------------------------------------------------------------
# Model checksum and raw files
# ------------------------------------------------------------------------------

def fake_library(folder):
    (folder / "continuous").mkdir()
    (folder / "continuous" / "models.spice").write_text("* models\n")
    library = folder / "sky130.lib.spice"
    library.write_text(".lib tt\n.include continuous/models.spice\n.endl tt\n")
    return library


def test_the_checksum_follows_an_included_file(tmp_path):
    library = fake_library(tmp_path)
    before = lut.model_checksum("tt", library)
    (tmp_path / "continuous" / "models.spice").write_text("* models, changed\n")
    assert lut.model_checksum("tt", library) != before


def test_a_missing_include_is_named(tmp_path):
    library = fake_library(tmp_path)
    (tmp_path / "continuous" / "models.spice").unlink()
    with pytest.raises(DesignError, match="models.spice, which is missing"):
        lut.model_checksum("tt", library)


def test_a_missing_section_is_named(tmp_path):
    with pytest.raises(DesignError, match="has no section 'ff'"):
        lut.model_checksum("ff", fake_library(tmp_path))


def raw_file(path, points=3, names=("v(v-sweep)", "@m.x1.mdevice[gm]"), cut=0):
    header = ["Title: test", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.arange(points * len(names), dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def test_a_raw_file_is_read_by_name(tmp_path):
    vectors = lut.read_raw(raw_file(tmp_path / "a.raw"))
    assert list(vectors["@m.x1.mdevice[gm]"]) == [1.0, 3.0, 5.0]


def test_a_truncated_raw_file_is_refused(tmp_path):
    with pytest.raises(DesignError, match="is truncated"):
        lut.read_raw(raw_file(tmp_path / "a.raw", cut=8))


def test_a_raw_file_without_data_is_refused(tmp_path):
    (tmp_path / "a.raw").write_text("Title: test\nNo. Points: 3\n")
    with pytest.raises(DesignError, match="not a binary ngspice raw file"):
        lut.read_raw(tmp_path / "a.raw")


def test_a_raw_file_without_its_variables_is_refused(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"Title: test\nNo. Variables: 1\nNo. Points: 1\nBinary:\n" + bytes(8))
    with pytest.raises(DesignError, match="no list of variables"):
        lut.read_raw(tmp_path / "a.raw")


def test_a_missing_raw_file_is_refused(tmp_path):
    with pytest.raises(DesignError, match="ngspice wrote no a.raw"):
        lut.read_raw(tmp_path / "a.raw")


def test_a_sweep_without_a_saved_vector_is_refused(tmp_path):
    names = ("v(v-sweep)", "@m.x1.mdevice[gm]")
    points = len(lut.VGS) * len(lut.VDS)
    files = [raw_file(tmp_path / f"vsb{index}.raw", points=points, names=names) for index in range(len(lut.VSB))]
    with pytest.raises(DesignError, match="VGS sweep does not match|no id"):
        lut.table_from_sweeps(TableKey("nfet_01v8_lvt", "tt", 27), files, "0")


def test_lengths_are_blended_at_equal_overdrive():
    # VTH = 0.44 V - 0.1 V (0.35 um / L)^3 rolls off toward short L as the
    # pfet's does, and ID/W = 1e-6 (VGS - VTH + 0.02 V)^2 / L
    l, vsb, vds, vgs = np.meshgrid(LENGTHS, lut.VSB, lut.VDS, lut.VGS, indexing="ij")
    vth = 0.44 - 0.1 * (0.35 / l) ** 3
    over = np.maximum(vgs - vth, 0) + 0.02
    data = {name: (1e-15 + 0 * vgs) for name in lut.QUANTITIES}
    data.update(id=1e-6 * over ** 2 / l, gm=2e-6 * over / l, gds=1e-8 * over / l, gmb=4e-7 * over / l, vth=vth)
    table = Table(KEY, LENGTHS, lut.VSB, lut.VDS, lut.VGS,
                  {name: values.astype(np.float32) for name, values in data.items()}, "0")
    length = 0.42
    over = 0.6 - (0.44 - 0.1 * (0.35 / length) ** 3) + 0.02
    # 1.4% high from the cubic's VTH here, where a blend at equal VGS is 5.4% high
    assert table.at("id", length, 0.6, 0.6) == pytest.approx(1e-6 * over ** 2 / length, rel=0.02)


def test_a_chart_is_written_for_a_table(tmp_path, table):
    from altphase_sizer.plot import lut_chart
    path = lut_chart(table, tmp_path)
    assert path.name == "pfet_01v8_lvt_tt_27.png"
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_loading_for_sizing_refuses_a_table_saved_under_another_name(tmp_path, table):
    # the tt table copied to the ss file name, as a hand copy would leave it
    table.save(lut.table_path(tmp_path, TableKey(KEY.device, "ss", KEY.temp)))
    with pytest.raises(DesignError, match=r"pfet_01v8_lvt_ss_27.npz holds pfet_01v8_lvt tt 27 C, not"):
        lut.load(KEY.device, "ss", KEY.temp, tmp_path)

# ==============================================================================
# test_lut_kit.py  Built tables against direct ngspice runs
# ==============================================================================
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from altphase_sizer import DesignError, lut
from altphase_sizer.kit import DEVICES, model_library

import gds_probe

TABLES = gds_probe.ROOT / "build" / "lut"
STEP = 0.002
FREQUENCY = 1e6

# One grid point per device, unequal in every axis so that a swapped axis shows
POINTS = {
    "nfet_01v8_lvt": dict(l=0.5, vgs=0.6, vds=0.45, vsb=0.2),
    "pfet_01v8_lvt": dict(l=0.75, vgs=0.65, vds=0.35, vsb=0.4),
}

# Points between the grid's lines in L, VDS and VSB, found from gm/ID
BETWEEN = {
    "nfet_01v8_lvt": dict(gm_id=15, l=1.2, vds=0.275, vsb=0.3),
    "pfet_01v8_lvt": dict(gm_id=12, l=0.42, vds=0.575, vsb=0.1),
}

# Quantities from the terminal current by central differences of STEP
DIFFERENCES = {"gm": "g", "gds": "d", "gmb": "b"}


def tables():
    return [key for key in lut.keys()]


@pytest.fixture(scope="module")
def report():
    """Deviations of every compared value, written to build/lut/crosscheck.txt."""
    lines = []
    yield lines
    if lines:
        header = f"{'table':30} {'quantity':8} {'table':>11} {'ngspice':>11} {'deviation':>9}"
        (TABLES / "crosscheck.txt").write_text("\n".join([header] + sorted(lines)) + "\n")


@pytest.fixture(scope="module")
def loaded():
    found = {}
    for key in tables():
        try:
            found[key] = lut.Table.load(lut.table_path(TABLES, key))
        except DesignError as error:
            pytest.fail(f"{error} (run `make lut` first)")
    return found


# ------------------------------------------------------------------------------
# Second simulation
# ------------------------------------------------------------------------------

def device(name, polarity, point, cell):
    """Sources and one 5 um device, biased by magnitude with the kit's signs."""
    sign = 1 if polarity == "n" else -1
    area = lut.WIDTH * lut.DIFF_EXT
    perimeter = 2 * (lut.WIDTH + lut.DIFF_EXT)
    return [f"vg{name} g{name} 0 dc {sign * point['vgs']:.6f}",
            f"vd{name} d{name} 0 dc {sign * point['vds']:.6f}",
            f"vs{name} s{name} 0 dc 0",
            f"vb{name} b{name} 0 dc {-sign * point['vsb']:.6f}",
            f"x{name} d{name} g{name} s{name} b{name} {cell} w={lut.WIDTH:g} l={point['l']:g} nf=1 "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"]


def control(name, polarity, point):
    """Operating point, current differences and AC currents of one device."""
    sign = 1 if polarity == "n" else -1
    lines = ["op", f"let {name}_id = i(vd{name})", f"print {name}_id"]
    nodes = {"g": ("vg", point["vgs"]), "d": ("vd", point["vds"]), "b": ("vb", -point["vsb"])}
    for node, (source, value) in nodes.items():
        for label, offset in (("up", STEP), ("down", -STEP)):
            lines += [f"alter {source}{name} dc = {sign * (value + offset):.6f}", "op",
                      f"let {name}_{node}{label} = i(vd{name})", f"print {name}_{node}{label}"]
        lines.append(f"alter {source}{name} dc = {sign * value:.6f}")
    for node in ("g", "d", "s"):
        lines += [f"alter v{node}{name} ac = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                  f"let {name}_ig_{node} = imag(i(vg{name}))", f"let {name}_id_{node} = imag(i(vd{name}))",
                  f"print {name}_ig_{node} {name}_id_{node}",
                  f"alter v{node}{name} ac = 0"]
    return lines


def run_deck(folder, corner, temp, devices):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(lut.SPICEINIT)
    lines = [f"* cross-check of the gm/ID tables at {corner} {temp} C",
             f".lib \"{model_library()}\" {corner}", f".temp {temp}"]
    checks = [".control", "set numdgt=12"]
    for name, (polarity, point, cell) in devices.items():
        lines += device(name, polarity, point, cell)
        checks += control(name, polarity, point)
    (folder / "check.sp").write_text("\n".join(lines + checks + [".endc", ".end"]) + "\n")
    result = subprocess.run([shutil.which("ngspice"), "-b", "check.sp"], cwd=folder,
                            capture_output=True, text=True)
    values = dict((name, float(value)) for name, value in
                  re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    expected = len(devices) * (1 + 6 + 6)
    assert result.returncode == 0 and len(values) == expected, \
        f"ngspice gave {len(values)} of {expected} values at {corner} {temp} C:\n{result.stdout[-2000:]}"
    return values


def figures(values, name):
    """Per-micron figures of one device from its terminal currents."""
    omega = 2 * math.pi * FREQUENCY
    current = {key[len(name) + 1:]: abs(value) for key, value in values.items() if key.startswith(name + "_")}
    found = {"id": current["id"] / lut.WIDTH,
             "gm": (current["gup"] - current["gdown"]) / (2 * STEP) / lut.WIDTH,
             "gds": (current["dup"] - current["ddown"]) / (2 * STEP) / lut.WIDTH,
             # a rising body voltage is a falling VSB
             "gmb": (current["bup"] - current["bdown"]) / (2 * STEP) / lut.WIDTH,
             "cgg": current["ig_g"] / omega / lut.WIDTH,
             "cgd": current["ig_d"] / omega / lut.WIDTH,
             "cdd": current["id_d"] / omega / lut.WIDTH,
             "cgs": current["ig_s"] / omega / lut.WIDTH}
    return found


@pytest.fixture(scope="module")
def simulated(loaded, tmp_path_factory):
    """ngspice at every table's corner and temperature, one run folder each."""
    corners = sorted({(key.corner, key.temp) for key in loaded})
    base = tmp_path_factory.mktemp("check")

    def one(corner_temp):
        corner, temp = corner_temp
        devices = {device_name[0]: (DEVICES[device_name]["polarity"], POINTS[device_name],
                                    DEVICES[device_name]["model"]) for device_name in POINTS}
        if (corner, temp) == ("tt", 27):
            for device_name, request in BETWEEN.items():
                table = loaded[lut.TableKey(device_name, "tt", 27)]
                point = dict(l=request["l"], vds=request["vds"], vsb=request["vsb"],
                             vgs=table.vgs_for("gm/id", request["gm_id"], request["l"], request["vds"],
                                               request["vsb"]))
                devices[device_name[0] + "i"] = (DEVICES[device_name]["polarity"], point,
                                                 DEVICES[device_name]["model"])
        folder = base / f"{corner}_{temp}"
        return corner_temp, run_deck(folder, corner, temp, devices)

    with ThreadPoolExecutor(max_workers=lut.default_jobs()) as pool:
        return dict(pool.map(one, corners))


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

# Tolerances by quantity. The overlap part of cgd is a tenth of the nfet's on
# the pfet, and the AC current there also carries the body network, so cgd is
# held to 10%.
TOLERANCE = {"id": 0.01, "gm": 0.01, "gds": 0.01, "gmb": 0.01, "cgg": 0.02, "cgs": 0.02, "cdd": 0.02,
             "cgd": 0.10}


@pytest.mark.parametrize("key", tables(), ids=str)
def test_a_table_point_matches_a_direct_run(key, loaded, simulated, report):
    point = POINTS[key.device]
    measured = figures(simulated[(key.corner, key.temp)], key.device[0])
    table = loaded[key]
    misses = []
    for quantity, tolerance in TOLERANCE.items():
        stored = table.at(quantity, point["l"], point["vgs"], point["vds"], point["vsb"])
        deviation = stored / measured[quantity] - 1
        report.append(f"{str(key):30} {quantity:8} {stored:11.4e} {measured[quantity]:11.4e} {deviation:+9.2%}")
        if abs(deviation) > tolerance:
            misses.append(f"{quantity}: table {stored:.4g}, ngspice {measured[quantity]:.4g}")
    assert not misses, f"{key}: " + "; ".join(misses)


@pytest.mark.parametrize("device_name", sorted(BETWEEN))
def test_a_point_between_grid_lines_matches_a_direct_run(device_name, loaded, simulated, report):
    request = BETWEEN[device_name]
    table = loaded[lut.TableKey(device_name, "tt", 27)]
    measured = figures(simulated[("tt", 27)], device_name[0] + "i")
    vgs = table.vgs_for("gm/id", request["gm_id"], request["l"], request["vds"], request["vsb"])
    density = table.at("id", request["l"], vgs, request["vds"], request["vsb"])
    name = f"{device_name} tt 27 C, L {request['l']:g}"
    report.append(f"{name:30} {'gm/id':8} {request['gm_id']:11.4e} {measured['gm'] / measured['id']:11.4e} "
                  f"{request['gm_id'] / (measured['gm'] / measured['id']) - 1:+9.2%}")
    report.append(f"{name:30} {'id':8} {density:11.4e} {measured['id']:11.4e} {density / measured['id'] - 1:+9.2%}")
    assert measured["gm"] / measured["id"] == pytest.approx(request["gm_id"], rel=0.02)
    assert measured["id"] == pytest.approx(density, rel=0.03)


def test_vsb_of_0_6_v_is_looked_up_and_0_9_v_is_refused(loaded):
    table = loaded[lut.TableKey("pfet_01v8_lvt", "ss", -40)]
    assert table.lookup("gm", 0.35, 0.6, vsb=0.6, gm_id=12) > 0
    with pytest.raises(DesignError, match=r"VSB = 0.9 V is outside the table's 0 to 0.8 V"):
        table.lookup("gm", 0.35, 0.6, vsb=0.9, gm_id=12)


def test_every_table_is_on_the_tool_grid(loaded):
    for key, table in loaded.items():
        assert table.key == key
        assert lut.stale(lut.table_path(TABLES, key), key, lut.model_checksum(key.corner)) is None

# ==============================================================================
# lut.py  gm/ID tables: ngspice sweeps, storage and look-up
# ==============================================================================
import hashlib
import io
import lzma
import os
import re
import shutil
import subprocess
import threading
import time
import tokenize
import zipfile
import zlib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from altphase_sizer import DesignError
from altphase_sizer.kit import DEVICES, check_kit, model_library

FORMAT = 1

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

def _steps(first, last, step):
    return np.round(np.arange(first, last + step / 2, step), 4)


VGS = _steps(0.0, 1.65, 0.025)
VDS = _steps(0.05, 1.65, 0.05)
VSB = _steps(0.0, 0.8, 0.2)

LENGTHS = {
    "nfet_01v8_lvt": (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0),
    "pfet_01v8_lvt": (0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0),
}
CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 85)

# Swept device: one finger, with the diffusion of a single-finger layout
# (0.29 um from gate to diffusion edge on both sides)
WIDTH = 5.0
FINGERS = 1
DIFF_EXT = 0.29

QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
UNITS = {"id": "A/um", "gm": "S/um", "gds": "S/um", "gmb": "S/um", "cgg": "F/um", "cgs": "F/um",
         "cgd": "F/um", "cdd": "F/um", "vth": "V", "vdsat": "V"}

# Interpolated as logarithms, because they span decades across VGS
LOGARITHMIC = ("id", "gm", "gds", "gmb")

# Operating-point values that ngspice reports for each swept device
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd", "capbd", "cgso", "cgdo", "cgbo")


@dataclass(frozen=True)
class TableKey:
    device: str
    corner: str
    temp: int

    @property
    def name(self):
        return f"{self.device}_{self.corner}_{self.temp}"

    def __str__(self):
        return f"{self.device} {self.corner} {self.temp} C"


def keys(devices=None, corners=None, temps=None):
    devices = devices or list(LENGTHS)
    corners = corners or list(CORNERS)
    temps = temps if temps else list(TEMPS)
    for device in devices:
        if device not in LENGTHS:
            raise DesignError(f"no table for device '{device}': the tables cover {', '.join(LENGTHS)}")
    for corner in corners:
        if corner not in CORNERS:
            raise DesignError(f"no table for corner '{corner}': the tables cover {', '.join(CORNERS)}")
    for temp in temps:
        if temp not in TEMPS:
            raise DesignError(f"no table at {temp} C: the tables cover {', '.join(map(str, TEMPS))} C")
    return [TableKey(d, c, int(t)) for d in devices for c in corners for t in temps]


# ------------------------------------------------------------------------------
# Model checksum
# ------------------------------------------------------------------------------

def model_checksum(corner, library=None):
    """SHA-256 of the library file and every file that its corner section includes."""
    library = Path(library or model_library())
    text = library.read_text()
    section = re.search(rf"^\.lib\s+{corner}\s*$(.*?)^\.endl\s+{corner}\s*$", text, re.M | re.S)
    if not section:
        raise DesignError(f"{library} has no section '{corner}'")
    digest = hashlib.sha256(library.read_bytes())
    for include in re.findall(r"^\.include\s+(\S+)", section.group(1), re.M):
        path = library.parent / include.strip("\"'")
        if not path.is_file():
            raise DesignError(f"{library} section '{corner}' includes {path}, which is missing")
        digest.update(path.read_bytes())
    return digest.hexdigest()


# ------------------------------------------------------------------------------
# Sweep deck
# ------------------------------------------------------------------------------

def sweep_deck(key, library):
    """ngspice deck that sweeps every length of one table, one VSB per DC run."""
    model = DEVICES[key.device]["model"]
    sign = 1 if DEVICES[key.device]["polarity"] == "n" else -1
    area = WIDTH * DIFF_EXT
    perimeter = 2 * (WIDTH + DIFF_EXT)
    lines = [f"* gm/ID sweep of {key}",
             f".lib \"{library}\" {key.corner}",
             f".temp {key.temp}",
             "vgs g 0 0",
             f"vds d 0 {sign * VDS[0]:g}",
             "vsb b 0 0"]
    for index, length in enumerate(LENGTHS[key.device], 1):
        lines.append(f"x{index} d g 0 b {model} w={WIDTH:g} l={length:g} nf={FINGERS} "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    lines.append(".control")
    for index in range(1, len(LENGTHS[key.device]) + 1):
        lines.append("save " + " ".join(f"@m.x{index}.m{model}[{name}]" for name in SAVED))
    step = VGS[1] - VGS[0]
    vds_step = VDS[1] - VDS[0]
    for index, vsb in enumerate(VSB):
        lines += [f"alter vsb dc = {-sign * vsb:g}",
                  f"dc vgs 0 {sign * VGS[-1]:g} {sign * step:g} vds {sign * VDS[0]:g} {sign * VDS[-1]:g} {sign * vds_step:g}",
                  f"write vsb{index}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


# ------------------------------------------------------------------------------
# ngspice raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a binary real ngspice raw file, by name."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"ngspice wrote no {path.name} in {path.parent}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise DesignError(f"{path} is not a binary ngspice raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    for line in header:
        if ":" in line and not line.startswith("\t"):
            name, _, value = line.partition(":")
            fields[name.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise DesignError(f"{path} has an unreadable header ({error})") from None
    if "complex" in fields.get("Flags", ""):
        raise DesignError(f"{path} holds complex data, where a DC sweep was expected")
    if "Variables:" not in header:
        raise DesignError(f"{path} has no list of variables")
    start = header.index("Variables:") + 1
    names = [line.split("\t")[2] for line in header[start:start + count]]
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or len(names) != count:
        raise DesignError(f"{path} is truncated: {len(body)} bytes for {points} points of {count} vectors")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name: values[:, column] for column, name in enumerate(names)}


_SAVED_NAME = re.compile(r"@m\.x(\d+)\.m\S+\[(\w+)\]")


def _per_instance(vectors):
    found = {}
    for name, values in vectors.items():
        match = _SAVED_NAME.search(name)
        if match:
            found[(int(match.group(1)), match.group(2))] = values
    return found


def table_from_sweeps(key, files, checksum):
    """Assemble one table from the raw files of its VSB runs."""
    lengths = LENGTHS[key.device]
    shape = (len(lengths), len(VSB), len(VDS), len(VGS))
    data = {name: np.empty(shape, dtype=np.float64) for name in QUANTITIES}
    for v, path in enumerate(files):
        vectors = read_raw(path)
        sweep = vectors.get("v(v-sweep)")
        if sweep is None or len(sweep) != len(VGS) * len(VDS):
            raise DesignError(f"{path}: expected {len(VGS) * len(VDS)} sweep points")
        if not np.allclose(np.abs(sweep[:len(VGS)]), VGS, atol=1e-6):
            raise DesignError(f"{path}: the VGS sweep does not match the table grid")
        saved = _per_instance(vectors)
        for index in range(len(lengths)):
            missing = [name for name in SAVED if (index + 1, name) not in saved]
            if missing:
                raise DesignError(f"{path}: no {', '.join(missing)} for length {lengths[index]} um")

            def get(name):
                return saved[(index + 1, name)].reshape(len(VDS), len(VGS))

            data["id"][index, v] = np.abs(get("id"))
            data["gm"][index, v] = get("gm")
            data["gds"][index, v] = get("gds")
            data["gmb"][index, v] = get("gmbs")
            # ngspice leaves the overlap and junction parts out of the intrinsic values
            data["cgg"][index, v] = get("cgg") + get("cgso") + get("cgdo") + get("cgbo")
            data["cgs"][index, v] = -get("cgs") + get("cgso")
            data["cgd"][index, v] = -get("cgd") + get("cgdo")
            data["cdd"][index, v] = get("cdd") + get("cgdo") + get("capbd")
            data["vth"][index, v] = np.abs(get("vth"))
            data["vdsat"][index, v] = np.abs(get("vdsat"))
    for name in QUANTITIES:
        if UNITS[name] != "V":
            data[name] /= WIDTH
    return Table(key, np.array(lengths), VSB.copy(), VDS.copy(), VGS.copy(),
                 {name: values.astype(np.float32) for name, values in data.items()}, checksum)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

AXES = ("l", "vsb", "vds", "vgs")
AXIS_UNITS = {"l": "um", "vsb": "V", "vds": "V", "vgs": "V"}
DERIVED = ("gm/id", "gm/gds", "ft", "id/w")

# Stored scalars and their dtype kinds
SCALARS = {"format": "i", "device": "U", "corner": "U", "temp": "i", "checksum": "U"}

ARCHIVE_SIGNATURE = b"PK\x03\x04"

# Raised by zipfile, zlib and lzma on a damaged archive and by the .npy header
# parser on a damaged header. MemoryError and OverflowError are caught because
# a damaged shape asks for an impossible allocation, which is refused at once.
GARBLED = (zipfile.BadZipFile, zlib.error, lzma.LZMAError, NotImplementedError, OSError, EOFError, KeyError,
           tokenize.TokenError, SyntaxError, ValueError, TypeError, OverflowError, MemoryError)


def _cause(error):
    kind = next(kind for kind in GARBLED if isinstance(error, kind))
    module = kind.__module__.lstrip("_")
    name = kind.__qualname__ if module == "builtins" else f"{module}.{kind.__qualname__}"
    return f"{name}: {error}"


class Table:
    """One device at one corner and temperature, per micron of width."""

    def __init__(self, key, lengths, vsb, vds, vgs, data, checksum):
        self.key = key
        self.grid = {"l": np.asarray(lengths, float), "vsb": np.asarray(vsb, float),
                     "vds": np.asarray(vds, float), "vgs": np.asarray(vgs, float)}
        self.data = data
        self.checksum = checksum
        shape = tuple(len(self.grid[axis]) for axis in AXES)
        for axis in AXES:
            values = self.grid[axis]
            if len(values) < 2 or np.any(np.diff(values) <= 0):
                raise DesignError(f"table {key}: the {axis} axis is not rising")
        for name in QUANTITIES:
            if name not in data:
                raise DesignError(f"table {key} has no '{name}'")
            if data[name].shape != shape:
                raise DesignError(f"table {key}: '{name}' has shape {data[name].shape}, the grid {shape}")
            if not np.all(np.isfinite(data[name])):
                raise DesignError(f"table {key}: '{name}' holds nan or inf")
            if name in LOGARITHMIC and np.any(data[name] <= 0):
                raise DesignError(f"table {key}: '{name}' holds a value of zero or less, which has no logarithm")
        self._log = {name: np.log(data[name].astype(np.float64)) for name in LOGARITHMIC}

    # storage

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(path.name + ".partial")
        with open(partial, "wb") as handle:
            np.savez_compressed(handle, format=np.array(FORMAT), device=np.array(self.key.device),
                                corner=np.array(self.key.corner), temp=np.array(self.key.temp),
                                width=np.array(WIDTH), fingers=np.array(FINGERS),
                                checksum=np.array(self.checksum),
                                **{axis: self.grid[axis] for axis in AXES}, **self.data)
        os.replace(partial, path)
        return path

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise DesignError(f"table {path} is missing: build it with `altphase-sizer lut`")
        with open(path, "rb") as handle:
            if handle.read(len(ARCHIVE_SIGNATURE)) != ARCHIVE_SIGNATURE:
                raise DesignError(f"{path} is not a table file (no npz archive)")

        # Every member is read whole before it is parsed, so that its CRC is
        # checked even where a garbled header asks for fewer bytes than stored.
        try:
            with zipfile.ZipFile(path) as archive:
                def read(name):
                    member = io.BytesIO(archive.read(f"{name}.npy"))
                    return np.lib.format.read_array(member, allow_pickle=False)

                version = read("format")
                if version.dtype.kind == "i" and version.ndim == 0 and int(version) != FORMAT:
                    raise DesignError(f"table {path} has format {int(version)}, the tool reads {FORMAT}")
                stored = {name: read(name) for name in (*SCALARS, *AXES, *QUANTITIES)}
        except DesignError:
            raise
        except GARBLED as error:
            raise DesignError(f"table {path} is garbled or truncated ({_cause(error)})") from None

        # types and ranks
        for name, kind in SCALARS.items():
            if stored[name].dtype.kind != kind or stored[name].ndim != 0:
                raise DesignError(f"table {path} is garbled: '{name}' is not a scalar of kind '{kind}'")
        for name in (*AXES, *QUANTITIES):
            if stored[name].dtype.kind != "f":
                raise DesignError(f"table {path} is garbled: '{name}' does not hold floating-point values")
        for axis in AXES:
            if stored[axis].ndim != 1:
                raise DesignError(f"table {path} is garbled: the {axis} axis has {stored[axis].ndim} dimensions")

        key = TableKey(str(stored["device"]), str(stored["corner"]), int(stored["temp"]))
        return cls(key, *(stored[axis] for axis in AXES), {name: stored[name] for name in QUANTITIES},
                   str(stored["checksum"]))

    # look-up

    def _check(self, axis, value):
        values = self.grid[axis]
        if not np.isfinite(value) or value < values[0] - 1e-9 or value > values[-1] + 1e-9:
            unit = AXIS_UNITS[axis]
            raise DesignError(f"{axis.upper()} = {value:g} {unit} is outside the table's {values[0]:g} to "
                              f"{values[-1]:g} {unit} ({self.key}); no value is extrapolated")
        return min(max(value, values[0]), values[-1])

    @staticmethod
    def _bracket(values, value, logarithmic=False):
        index = int(np.clip(np.searchsorted(values, value, side="right") - 1, 0, len(values) - 2))
        low, high = values[index], values[index + 1]
        if logarithmic:
            fraction = np.log(value / low) / np.log(high / low)
        else:
            fraction = (value - low) / (high - low)
        return index, float(np.clip(fraction, 0.0, 1.0))

    def _plane(self, source, length, vsb, vds):
        """Curve against VGS at one grid length, bilinear in VSB and VDS."""
        result = np.zeros(len(self.grid["vgs"]))
        (i, p), (j, q) = self._bracket(self.grid["vsb"], vsb), self._bracket(self.grid["vds"], vds)
        for a, b, weight in ((i, j, (1 - p) * (1 - q)), (i + 1, j, p * (1 - q)),
                             (i, j + 1, (1 - p) * q), (i + 1, j + 1, p * q)):
            if weight:
                result += weight * source[length, a, b]
        return result

    def curve(self, quantity, l, vds, vsb=0.0):
        """One stored quantity against the VGS grid at L, VDS and VSB (log for currents and conductances)."""
        if quantity not in QUANTITIES:
            raise DesignError(f"'{quantity}' is not stored: the table holds {', '.join(QUANTITIES)}")
        l, vds, vsb = self._check("l", l), self._check("vds", vds), self._check("vsb", vsb)
        source = self._log[quantity] if quantity in LOGARITHMIC else self.data[quantity].astype(np.float64)
        index, fraction = self._bracket(self.grid["l"], l, logarithmic=True)
        lower = self._plane(source, index, vsb, vds)
        if fraction == 0:
            return lower
        upper = self._plane(source, index + 1, vsb, vds)
        if fraction == 1:
            return upper

        # Between two lengths the curves are blended at equal VGS - VTH, because
        # the threshold moves with L (72 mV from 0.35 to 0.5 um on the pfet).
        # VTH itself follows a monotone cubic in log L through every length,
        # which is within 1 mV of the models where a straight line is 7 mV off.
        vgs = self.grid["vgs"]
        vth = self.data["vth"].astype(np.float64)
        thresholds = [float(np.mean(self._plane(vth, k, vsb, vds))) for k in range(len(self.grid["l"]))]
        shift = float(PchipInterpolator(np.log(self.grid["l"]), thresholds)(np.log(l)))
        return ((1 - fraction) * np.interp(vgs - shift + thresholds[index], vgs, lower)
                + fraction * np.interp(vgs - shift + thresholds[index + 1], vgs, upper))

    def _along_vgs(self, quantity, curve, vgs):
        index, fraction = self._bracket(self.grid["vgs"], vgs)
        value = curve[index] + fraction * (curve[index + 1] - curve[index])
        return float(np.exp(value)) if quantity in LOGARITHMIC else float(value)

    def at(self, quantity, l, vgs, vds, vsb=0.0):
        """A stored or derived quantity at one bias point."""
        vgs = self._check("vgs", vgs)
        if quantity == "id/w":
            quantity = "id"
        if quantity in QUANTITIES:
            return self._along_vgs(quantity, self.curve(quantity, l, vds, vsb), vgs)
        if quantity == "gm/id":
            return self.at("gm", l, vgs, vds, vsb) / self.at("id", l, vgs, vds, vsb)
        if quantity == "gm/gds":
            return self.at("gm", l, vgs, vds, vsb) / self.at("gds", l, vgs, vds, vsb)
        if quantity == "ft":
            return self.at("gm", l, vgs, vds, vsb) / (2 * np.pi * self.at("cgg", l, vgs, vds, vsb))
        raise DesignError(f"unknown quantity '{quantity}': use one of {', '.join(QUANTITIES + DERIVED)}")

    def vgs_for(self, ratio, value, l, vds, vsb=0.0):
        """VGS at which gm/ID or ID/W takes `value`, on the strong-inversion side of the gm/ID peak."""
        if ratio == "gm/id":
            curve = self.curve("gm", l, vds, vsb) - self.curve("id", l, vds, vsb)
            peak = int(np.argmax(curve))
            rising = False
        elif ratio == "id/w":
            curve = self.curve("id", l, vds, vsb)
            peak = 0
            rising = True
        else:
            raise DesignError(f"VGS can be found from gm/id or id/w, not from '{ratio}'")
        if not value > 0:
            raise DesignError(f"{ratio} must be positive, not {value:g}")
        target = np.log(value)
        branch = curve[peak:]
        vgs = self.grid["vgs"][peak:]
        low, high = (branch[0], branch[-1]) if rising else (branch[-1], branch[0])
        if not low <= target <= high:
            raise DesignError(f"{ratio} = {value:g} is outside the {np.exp(low):.4g} to {np.exp(high):.4g} that "
                              f"{self.key} reaches at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        signed = branch if rising else -branch
        goal = target if rising else -target
        index = int(np.clip(np.searchsorted(signed, goal) - 1, 0, len(branch) - 2))
        span = branch[index + 1] - branch[index]
        fraction = 0.0 if span == 0 else (target - branch[index]) / span
        return float(vgs[index] + fraction * (vgs[index + 1] - vgs[index]))

    def lookup(self, quantity, l, vds, vsb=0.0, vgs=None, gm_id=None, id_w=None):
        """A quantity at L, VDS and VSB, with the bias given as exactly one of VGS, gm/ID or ID/W."""
        given = [name for name, value in (("vgs", vgs), ("gm_id", gm_id), ("id_w", id_w)) if value is not None]
        if len(given) != 1:
            raise DesignError(f"give exactly one of vgs, gm_id and id_w, not {given or 'none'}")
        if gm_id is not None:
            vgs = self.vgs_for("gm/id", gm_id, l, vds, vsb)
        elif id_w is not None:
            vgs = self.vgs_for("id/w", id_w, l, vds, vsb)
        if quantity == "vgs":
            return float(vgs)
        return self.at(quantity, l, vgs, vds, vsb)


# ------------------------------------------------------------------------------
# Building the tables
# ------------------------------------------------------------------------------

def table_path(folder, key):
    return Path(folder) / f"{key.name}.npz"


def stale(path, key, checksum):
    """Why the stored table can't be reused, or None when it can."""
    if not path.is_file():
        return "not built yet"
    try:
        table = Table.load(path)
    except DesignError as error:
        return str(error)
    if table.key != key:
        return f"it holds {table.key}"
    if table.checksum != checksum:
        return "the kit's models have changed since it was built"
    lengths = np.array(LENGTHS[key.device])
    for axis, expected in (("l", lengths), ("vsb", VSB), ("vds", VDS), ("vgs", VGS)):
        if table.grid[axis].shape != expected.shape or not np.allclose(table.grid[axis], expected):
            return f"its {axis} grid differs from the tool's"
    return None


def ngspice_command():
    path = shutil.which("ngspice")
    if path is None:
        raise DesignError("ngspice is not on the PATH, so no table can be swept")
    return path


def build_one(key, folder, checksum, library, ngspice):
    run = Path(folder) / "run" / key.name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    (run / ".spiceinit").write_text(SPICEINIT)
    (run / "sweep.sp").write_text(sweep_deck(key, library))
    with open(run / "ngspice.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join((run / "ngspice.log").read_text(errors="replace").splitlines()[-8:])
        raise DesignError(f"ngspice failed on {key} (exit {result.returncode}), see {run}/ngspice.log:\n{tail}")
    table = table_from_sweeps(key, [run / f"vsb{index}.raw" for index in range(len(VSB))], checksum)
    path = table.save(table_path(folder, key))
    shutil.rmtree(run)
    return path


def default_jobs():
    return len(os.sched_getaffinity(0))


def build(selected, folder="build/lut", jobs=None, kit="sky130", report=print):
    """Sweep every selected table that is missing or stale; returns their paths."""
    check_kit(kit)
    library = model_library(kit)
    checksums = {corner: model_checksum(corner, library) for corner in sorted({key.corner for key in selected})}
    todo = []
    for key in selected:
        reason = stale(table_path(folder, key), key, checksums[key.corner])
        if reason is None:
            report(f"lut: {key} is up to date")
        else:
            todo.append(key)
            report(f"lut: {key} will be swept ({reason})")
    if not todo:
        return [table_path(folder, key) for key in selected]
    ngspice = ngspice_command()
    jobs = max(1, jobs or default_jobs())
    lock = threading.Lock()
    done = []
    failures = []

    def work(key):
        start = time.monotonic()
        try:
            build_one(key, folder, checksums[key.corner], library, ngspice)
        except DesignError as error:
            with lock:
                failures.append(str(error))
                report(f"lut: {key} failed")
            return
        with lock:
            done.append(key)
            report(f"lut: {key} swept in {time.monotonic() - start:.1f} s ({len(done)}/{len(todo)})")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(work, todo))
    if failures:
        raise DesignError("\n".join(failures))
    return [table_path(folder, key) for key in selected]


def load(device, corner, temp, folder="build/lut"):
    key = TableKey(device, corner, int(temp))
    path = table_path(folder, key)
    table = Table.load(path)
    if table.key != key:
        raise DesignError(f"table {path} holds {table.key}, not {key}: sweep it again with `altphase-sizer lut`")
    return table

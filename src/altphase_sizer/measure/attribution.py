# ==============================================================================
# attribution.py  Gain terms with one device group's mismatch removed
# ==============================================================================
"""Gain terms of the section in one mismatch sample, with the mismatch of one
device group removed at a time.

The kit's ``mult`` enters only a device's mismatch term, so ``mult=1e12`` on
every kit device of a group removes that group's mismatch and keeps every
other draw of the sample. The section's netlist is rewritten with 0 V sources
between the conveyor and p and n and in series with C1, and
benches/study_terms.sp reads the gain terms from their currents, or
benches/tran.sp gives the THD of the output current. Each group gives one
ngspice run, whose figures are printed as ``GROUP_FIGURE = value``.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from altphase_sizer import DesignError, lut
from altphase_sizer.measure import read_number, read_wrdata, run_folder, thd

BENCHES  = Path(__file__).resolve().parents[3] / "benches"
TOP      = "allpass"
REMOVED  = "mult=1e12"
TIMEOUT  = 600

# device groups, as subcircuits and a pattern of the instance names in each
EVERY = r"X\w+"
GROUPS = {
    "none":     (),
    "servo":    (("allpass_servo", EVERY),),
    "pairs":    (("allpass_pair", EVERY),),
    "stage":    (("allpass_ta", EVERY),),
    "conveyor": (("allpass_conveyor", EVERY),),
    "bias":     (("allpass_bias", EVERY),),
    "r1":       (("allpass_r1", EVERY),),
    "c1":       (("allpass_c1", EVERY),),
}

# finer groups inside the conveyor and the servo, run by name
CONVEYOR_PARTS = {
    "out_n":      r"XOUTN[WPN]",
    "out_p":      r"XOUTP[WPN]",
    "cascode":    r"XOUT[NP]C[WPN]",
    "cascode_n":  r"XOUTNC[WPN]",
    "cascode_p":  r"XOUTPC[WPN]",
    "shunt":      r"XSHUNT\w*|XRSHUNT",
    "amplifier":  r"XEA\w*",
    "class_ab":   r"XAB[NP]|XFLOAT[NP]|XSTACK\w*",
}
SERVO_PARTS = {
    "replica":    r"XR[AB]",
    "mirror":     r"XRMIR\w*",
    "sources":    r"XSRC|XCMP|XSRCC|XCMPC|XSINK",
    "tail":       r"XRTAIL|XRCAS[AB]|XSHIFTR|XSHIFTSINKR",
    "resistors":  r"XRSERVO|XRLIMIT",
}
PARTS = {**{f"conveyor_{part}": (("allpass_conveyor", pattern),) for part, pattern in CONVEYOR_PARTS.items()},
         **{f"servo_{part}": (("allpass_servo", pattern),) for part, pattern in SERVO_PARTS.items()}}

# figures that study_terms.sp prints
TERMS   = ("gain_10k_db", "gain_30m_db", "gm_r1", "gm_ratio", "a_p", "a_n", "lf_term", "hf_term")
FIGURES = TERMS + tuple(f"{name}_untrimmed" for name in TERMS)

# the terms bench, or the tran bench with its THD taken from iout.txt
KINDS = {
    "terms": {"deck": BENCHES / "study_terms.sp", "figures": FIGURES},
    "thd":   {"deck": BENCHES / "tran.sp", "figures": ("thd_pct",)},
}

# conveyor and C1 pins split from their nodes, with the probe between
SPLITS = (
    ("XCONV", "p", "pconv", "VCONVP pconv p 0"),
    ("XCONV", "n", "nconv", "VCONVN nconv n 0"),
    ("XC1",   "n", "nc1",   "VC1 n nc1 0"),
)

KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def subcircuits(text):
    """Port lists and (start, end) line ranges of every subcircuit in `text`."""
    lines = text.splitlines()
    found, open_name = {}, None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if len(fields) < 2:
                raise DesignError(f"netlist line {index + 1}: .subckt without a name")
            if open_name is not None:
                raise DesignError(f"netlist line {index + 1}: subcircuit {fields[1]} opens inside {open_name}")
            open_name, start, ports = fields[1], index, fields[2:]
        elif keyword == ".ends":
            if open_name is None:
                raise DesignError(f"netlist line {index + 1}: .ends outside a subcircuit")
            found[open_name] = (ports, start, index)
            open_name = None
    if open_name is not None:
        raise DesignError(f"subcircuit {open_name} has no .ends")
    return found


def instance_line(lines, start, end, name):
    matches = [index for index in range(start + 1, end) if lines[index].split()[:1] == [name]]
    if len(matches) != 1:
        raise DesignError(f"the section's subcircuit holds {len(matches)} instances named {name}, not one")
    return matches[0]


def split(text):
    """The netlist with probes between the conveyor and p and n and in series with C1."""
    found = subcircuits(text)
    if TOP not in found:
        raise DesignError(f"the netlist has no subcircuit {TOP}")
    lines = text.splitlines()
    _, start, end = found[TOP]
    probes = []
    for instance, pin, net, probe in SPLITS:
        index = instance_line(lines, start, end, instance)
        fields = lines[index].split()
        cell = fields[-1]
        if cell not in found:
            raise DesignError(f"{instance} is an instance of {cell}, which the netlist does not hold")
        ports = found[cell][0]
        if pin not in ports:
            raise DesignError(f"{cell} has no port {pin}")
        nodes = fields[1:-1]
        if len(nodes) != len(ports):
            raise DesignError(f"{instance} connects {len(nodes)} nodes to the {len(ports)} ports of {cell}")
        nodes[ports.index(pin)] = net
        lines[index] = " ".join([instance] + nodes + [cell])
        probes.append(probe)
    return "\n".join(lines[:end] + probes + lines[end:]) + "\n"


def remove_mismatch(text, group):
    """The netlist with mult=1e12 on every kit device of the group."""
    known = {**GROUPS, **PARTS}
    if group not in known:
        raise DesignError(f"no device group {group!r}; the groups are {', '.join(known)}")
    found = subcircuits(text)
    lines = text.splitlines()
    for cell, pattern in known[group]:
        if cell not in found:
            raise DesignError(f"group {group}: the netlist has no subcircuit {cell}")
        _, start, end = found[cell]
        devices = 0
        for index in range(start + 1, end):
            fields = lines[index].split()
            if not fields or not re.fullmatch(pattern, fields[0]):
                continue
            if not any(KIT_DEVICE.fullmatch(field) for field in fields):
                continue
            if any(field.lower().startswith("mult=") for field in fields):
                raise DesignError(f"{fields[0]} of {cell} already carries a mult")
            lines[index] = f"{lines[index]} {REMOVED}"
            devices += 1
        if not devices:
            raise DesignError(f"group {group}: subcircuit {cell} holds no kit device named {pattern}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Deck and figures
# ------------------------------------------------------------------------------

def deck(header, netlist_path, bench):
    """The run's deck: signoff's header, the rewritten netlist and the bench's lines."""
    bench = Path(bench)
    lines = [header.rstrip("\n"), f".include {netlist_path}"]
    for number, line in enumerate(bench.read_text(encoding="utf-8").splitlines(), start=1):
        fields = line.split()
        if number == 1:
            continue
        if fields and fields[0].lower() == ".include":
            if len(fields) != 2:
                raise DesignError(f"{bench.name} line {number}: an .include needs one path")
            lines.append(f".include {(bench.parent / fields[1]).resolve()}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def read_figures(text, names=FIGURES):
    """The figures named `names` that a run printed, each once and finite."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if name in figures:
            raise DesignError(f"log line {number}: {name} printed twice")
        figures[name] = read_number(match.group(2), f"log line {number}: {name}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise DesignError(f"the run printed no {', '.join(missing)}")
    return figures


def run_group(folder, header, netlist, group, kind="terms", runner=subprocess.run):
    """Figures of one group's run in folder/GROUP."""
    if kind not in KINDS:
        raise DesignError(f"no attribution bench {kind!r}; the benches are {', '.join(KINDS)}")
    where = Path(folder) / group
    where.mkdir(parents=True, exist_ok=True)
    (where / "cells.spice").write_text(remove_mismatch(split(netlist), group))
    (where / "run.sp").write_text(deck(header, where / "cells.spice", KINDS[kind]["deck"]))
    # The kit's start-up settings, as signoff's own runs have them, draw the
    # same mismatch sample for the same seed.
    (where / ".spiceinit").write_text(lut.SPICEINIT)
    environment = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    try:
        run = runner(["ngspice", "-b", "run.sp"], cwd=where, capture_output=True, text=True, timeout=TIMEOUT,
                     env=environment)
    except subprocess.TimeoutExpired:
        raise DesignError(f"group {group}: ngspice ran past {TIMEOUT} s")
    except FileNotFoundError:
        raise DesignError("ngspice is not on the PATH")
    (where / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise DesignError(f"group {group}: ngspice exited with {run.returncode}, see {where / 'run.log'}")
    for line in (run.stdout + run.stderr).splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise DesignError(f"group {group}: ngspice reported '{line.strip()}'")
    if kind == "thd":
        time, current = read_wrdata(where / thd.WAVEFORM, "output current")
        return {"thd_pct": thd.thd(time, current)}
    return read_figures(run.stdout)


# ------------------------------------------------------------------------------
# Summary over samples
# ------------------------------------------------------------------------------

def spread(values, relative=True):
    """Mean, sigma (sample sigma, n - 1) over the mean or, for a figure in dB,
    in its own unit, least and greatest."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise DesignError(f"a spread needs at least 2 samples, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise DesignError("a spread's samples hold nan or inf")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    if relative:
        if mean == 0:
            raise DesignError("a spread's mean is zero, so its relative sigma is undefined")
        sigma /= abs(mean)
    return {"mean": mean, "sigma": sigma, "least": float(values.min()), "greatest": float(values.max())}


def read_values(folder):
    """Per-sample figures of an attribution run, as {GROUP_FIGURE: {sample: value}}
    from the command.log of every CORNER_sample_N folder under `folder`."""
    folder = Path(folder)
    logs = sorted(folder.glob("*_sample_*/command.log"))
    if not logs:
        raise DesignError(f"no mismatch sample of the attribution bench under {folder}")
    table = {}
    for log in logs:
        sample = log.parent.name
        for number, line in enumerate(log.read_text(encoding="utf-8", errors="replace").splitlines(), start=1):
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            name, value = match.groups()
            if name in table and sample in table[name]:
                raise DesignError(f"{sample}: {name} printed twice")
            table.setdefault(name, {})[sample] = read_number(value, f"{sample} line {number}: {name}")
    return table


def summary(table, groups=tuple(GROUPS), figures=FIGURES):
    """Spread of every figure of every group over the samples, each of which must hold it."""
    rows = []
    for group in groups:
        for figure in figures:
            name = f"{group}_{figure}"
            if name not in table:
                raise DesignError(f"the values hold no {name}")
            missing = sorted(set().union(*table.values()) - set(table[name]))
            if missing:
                raise DesignError(f"{name} is missing from {', '.join(missing)}")
            relative = not figure.startswith("gain_")
            rows.append((group, figure, spread(list(table[name].values()), relative), len(table[name])))
    return rows


def summary_text(rows):
    """The spread table: sigma in % of the mean, or in dB for a gain."""
    lines = [f"{'group':<10} {'figure':<24} {'samples':>7} {'mean':>10} {'sigma':>10} {'least':>10} {'greatest':>10}"]
    for group, figure, values, count in rows:
        sigma = (f"{values['sigma']:.3f} dB" if figure.startswith("gain_") else f"{100 * values['sigma']:.2f} %")
        lines.append(f"{group:<10} {figure:<24} {count:>7} {values['mean']:>10.4f} {sigma:>10} "
                     f"{values['least']:>10.4f} {values['greatest']:>10.4f}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m altphase_sizer.measure.attribution",
                                     description="Gain terms of one sample with each device group's "
                                                 "mismatch removed in turn, or their spread over samples.")
    parser.add_argument("--groups", default=",".join(GROUPS),
                        help=f"comma-separated groups (default {','.join(GROUPS)}; also {','.join(PARTS)})")
    parser.add_argument("--bench", choices=tuple(KINDS), default="terms",
                        help="the gain terms (default) or the tran bench's THD")
    parser.add_argument("--figures", help="comma-separated figures of the summary (default every figure of "
                                           "the bench)")
    parser.add_argument("--summary", metavar="FOLDER",
                        help="print the spread over the samples of a run, from its folder "
                             "(OUT/spec/attribution of signoff sim), instead of running")
    args = parser.parse_args(argv)

    try:
        groups = [group.strip() for group in args.groups.split(",") if group.strip()]
        unknown = [group for group in groups if group not in GROUPS and group not in PARTS]
        if not groups or unknown:
            raise DesignError(f"unknown or no groups {unknown or args.groups!r}; the groups are "
                              f"{', '.join({**GROUPS, **PARTS})}")
        names = KINDS[args.bench]["figures"]
        if args.figures:
            chosen = [name.strip() for name in args.figures.split(",") if name.strip()]
            unknown = [name for name in chosen if name not in names]
            if not chosen or unknown:
                raise DesignError(f"unknown or no figures {unknown or args.figures!r}; the figures are "
                                  f"{', '.join(names)}")
            names = tuple(chosen)
        if args.summary:
            print(summary_text(summary(read_values(args.summary), groups, names)))
            return 0

        folder = run_folder()
        header, netlist = (os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        if not header or not netlist:
            raise DesignError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name signoff's header and netlist")
        header, netlist = Path(header).read_text(encoding="utf-8"), Path(netlist).read_text(encoding="utf-8")
        results = {group: run_group(folder, header, netlist, group, args.bench) for group in groups}
    except (DesignError, OSError) as error:
        print(f"attribution: {error}", file=sys.stderr)
        return 1

    for group, figures in results.items():
        for name in names:
            print(f"{group}_{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

<!-- ========================================================================== -->
<!-- README.md  altphase-sizer overview and commands                            -->
<!-- ========================================================================== -->

# altphase-sizer

altphase-sizer sizes, draws and netlists current-mode blocks on SkyWater SKY130 at a 1.5 V single supply, using only nfet_01v8_lvt, pfet_01v8_lvt (L of at least 0.35 um), res_high_po and cap_mim_m3_1. Its first block is the first-order MCBTA all-pass section. The instrumentation amplifier and the fourth-order cascade follow.

The tool sweeps its own gm/ID tables of both transistors with ngspice from the kit's model library, at the process corners tt, ss and ff and at -40, 27 and 85 C, and holds the design equations of the all-pass filter and a behavioural model of one section with its parasitics, which checks the section's gain, phase and impedance budgets before any layout. The tables are described in doc/lut.rst and the model in doc/model.rst.

`altphase-sizer size allpass` sizes the section from the tables (build/size/allpass.json and the report build/size/allpass.txt), and `altphase-sizer netlist allpass` writes its schematic, cells/allpass.spice, with the transconductance stage, the current conveyor, the bias, R1 and C1. C1, R1 and the tail of the stage's C pair are trimmed (trim0 to trim4, rtrim0 to rtrim3 and gtrim0 to gtrim3), and every trimmed bench searches the three codes at 27 C before it measures. The section's benches are in benches/: op, ac, tran and tune hold the specification's rows, ac also holds the project's own rows on the gain from 50 fF at `in` (at the corners and under mismatch), still holds the project's own row on the conveyor's stillness (the output current's content above a 10 kHz sine, from both sources, `python -m altphase_sizer.measure.ring`), and op_branches, the study_* benches and the attribution bench serve the section's study (doc/allpass_study.rst), which `signoff sim signoff/allpass.toml BENCH --schematic` runs. The attribution bench (`python -m altphase_sizer.measure.attribution`) repeats a mismatch sample with the mismatch of one device group removed at a time and prints the section's gain terms, or with `--bench thd` its THD, and `--summary FOLDER` gives their spread over the samples of a run. `altphase-sizer size allpass` first sweeps R1 and the pairs' gm/ID against the section's budgets and prints the region where all of them hold; that region is empty today, so the sizing stops unless it gets a point, and `make size` passes the chosen one (`--point 2600,12.8`, R1 in ohm and gm/ID). `--pole MHZ` sizes the section for another pole, from 5 to 42 MHz (the model meets its budgets from 5.9 MHz, and below that the sizing stops with the gain budget that it misses), and the netlist step writes that target with the reference level into cells/allpass_targets.spice, which every bench includes. So far only the transconductance stage's PMOS input pair (allpass_pair) is drawn by the tool's own gdstk generator, in a common-centroid row with end dummies and a guard ring. Its size is kept in src/altphase_sizer/params.py.

## Commands

The tool runs on Python 3.11, 3.12 and 3.13 (requires-python in pyproject.toml). Both commands below set up what is missing on a fresh machine, which is a virtual environment in .venv holding the Python packages of pyproject.toml, made with the `python3` on the PATH or with the interpreter given as `make PYTHON=...`.

| Command | What it does |
|---|---|
| `make run` | Sweeps the gm/ID tables that are missing or stale into build/lut/, sizes the section, writes the schematics to cells/ and the drawn cells' layouts to build/gds/, and prints the sizing report |
| `make test` | Sweeps the tables as `make run` does, then runs the unit tests, among them the tables' cross-check with direct ngspice runs |

The set-up stops at once with a message when the interpreter is outside that range. A .venv whose install did not finish, or that was made by another interpreter or for an older pyproject.toml, is removed and made again, while a finished and current one is left as it is.

`make signoff` builds the layouts and runs the sign-off of the section. `altphase-sizer lut --plot` also writes design charts of the tables, and `make lut-timing` prints the wall time of a full sweep. `altphase-sizer --help` lists the tool's own subcommands.

## Sign-off

The project needs `signoff`, the machine's sign-off command, on the PATH, with the tools that it drives (Magic, Netgen, KLayout and ngspice) and the sky130A kit under PDK_ROOT. `signoff run signoff/allpass.toml` judges the section against its specification, and only a run whose last line is SIGNOFF PASS is signed off. What is not met or not built yet is listed, a row each with its reason, in signoff/pending.

The specification is signoff/allpass.limits.toml (and cfia.limits.toml for the amplifier). These files are copies of a locked specification and are never edited here.

## Layout of the repository

| Path | Content |
|---|---|
| src/altphase_sizer/ | The tool: kit and device checks, gm/ID tables (lut.py), design equations and behavioural model (equations.py), figures of sampled responses (measure/), cell sizes, netlist writers, layout generator (layout/) |
| cells/ | Generated SPICE schematics, each naming its generator in its banner |
| signoff/ | Sign-off configuration, the specification's copies and the pending list |
| benches/ | ngspice decks with control scripts, one per bench |
| tests/ | Unit tests (own inputs go in tests/cases, files taken from elsewhere in tests/fixtures, planted faults in tests/faults) |
| doc/ | Datasheets, the tables and the model, and the design review table |
| tools/ | The set-up script of the Makefile's virtual environment, and scripts outside the flow, such as the sweep timing |
| .ci/run | The CI script |

# ucharge

## 1. Overview

ucharge characterises sky130_fd_sc_hd sequential cells in ngspice. Every figure it writes comes from its own
ngspice runs. It writes two outputs per library.

1. Liberty timing and power. This holds clock-to-output delay and transition tables, constraint tables, pin
   capacitance, leakage per state with `when`, and `internal_power` groups with `when` and `related_pg_pin`. Hidden
   power (events in which the output holds) is included, so that for every event the energy a power tool adds equals
   the energy ngspice drew.
2. A pulse table. For every event it holds the supply-current pulses of the charge-based model of *Time-Domain
   Current Waveform Simulation for CMOS VLSI Circuits Using Charge-Based Model* (sections 3.2 to 3.4), that is the
   differential, charging and short-circuit triangles (Ts, Tp, Te, Tcut, dQ), placed by the delays that produce them.

The requirements are given in the project's specification, and the design in its architecture and design review,
which are kept beside the project and not in this repository. The parts not built yet and every unmet figure are
listed in `signoff/pending`. The findings of the reviews and their fixes are listed in `doc/design_review.rst`, and
the method is described in `doc/method.rst`.

## 2. Requirements

The following tools must be on the machine.

| Tool | Use |
|---|---|
| Python 3.11 (`python3`) and 3.13 (`/usr/bin/python3`, with venv) | ucharge and its tests, in the venv `.venv` (numpy, scipy, liberty-parser, matplotlib, pytest), and the tests again on 3.13 in `.venv313` |
| ngspice 45 | every simulation |
| OpenSTA (`sta`) | power and timing checks of the written Liberty |
| Yosys | read by signoff |
| sky130A kit under `$PDK_ROOT` | netlists, models and the shipped Liberty header |
| `signoff` | the project's sign-off tool (section 5), which also writes the extracted netlists |

## 3. Build and test

The following commands are run from the repository's root.

    make lib JOBS=8      # the CI sample, into build/
    make test test-313   # the test command: pytest over tests/ on Python 3.11, then on 3.13

`make lib` creates the venv, stages the kit netlist, asks `signoff extract` for the Magic C-only extraction, runs the
decks and writes the outputs of section 4. The CI sample holds dfxtp_1, dlclkp_2, dfrtp_4 and sdfxtp_2 on the plain
netlists and dfxtp_1 and dlclkp_2 on the extracted netlists. The enable flip-flop edfxtp_1 and the transparent latch dlxtp_1 belong to the
release configuration only, because the CI sample is limited by the time of CI on 2 cores. Each deck prints one
line with its kind, transients, wall and CPU seconds.

The CI sample holds the constraint tables of dfxtp_1 on the plain netlist (setup_rising, hold_rising and
min_pulse_width), the kinds that its description lists in `[constraints] sample`. Every other constraint table is
built and signed off by `make release`: those of dlclkp_2 on both netlists, dfrtp_4, sdfxtp_2, edfxtp_1 and dlxtp_1
(setup_falling and hold_falling against the closing edge). The recovery_rising and removal_rising tables of
dfrtp_4 missed in the release run of commit 726f5e6. Their probe and index were corrected (method, sections 8.2,
8.3 and 8.5), and the release run of commit 2ceb0c6 wrote and passed both. Each kind uses
the index that `ucharge refine CELL --netlist plain extracted` chose. That command is run outside CI and writes the
index into the cell description and a report into `reports/refine_CELL.md`. Each search starts from the value of the
committed sample (the release build from `liberty/release/`, then from `liberty/`), so a build from an empty cache
still starts close to the result. A sample value is confirmed in two probes where the cell and the method are
unchanged (method, section 8.3).

The other commands are listed in the following table.

| Command | Effect |
|---|---|
| `ucharge write --netlist plain` | rewrites the Liberty and the pulse table from the results alone, with no simulation |
| `make bench` | prints the build budgets measured from the last build |
| `ucharge bench --ci build LABEL` | adds the profile of a CI run from its logs (`build/ci/`, `build/signoff/`); `reports/bench.md` holds the last |
| `make report` | writes the cell reports `reports/CELL.md` |
| `make release` | builds every table of every cell of `signoff/sky130hd_release.toml` into `build/release/` from an empty cache and signs it off |

## 4. Outputs

A build writes the files listed in the following table.

| File | Contents |
|---|---|
| `build/liberty/ucharge_sky130hd_{plain,extracted}_tt_025C_1v80.lib` | the Liberty of each netlist kind |
| `build/pulses/ucharge_sky130hd_{plain,extracted}_tt_025C_1v80.csv` | the pulse table, with units in its header |
| `build/results/LIB/CELL.json` | the measured results, which every writer reads |
| `build/runs/HASH/` | one folder per deck, cached by deck hash and measurement-code hash |

Raw files are deleted once they are measured, unless `--keep-raw` is given.

## 5. Sign-off

`signoff` is a tool this project needs. It re-simulates the written Liberty against ngspice, reads it with OpenSTA
and Yosys, compares it with the kit's tables, and runs ucharge's own gates as benches. Only a last line of
`SIGNOFF PASS` is signed off.

    signoff run signoff/sky130hd_plain.toml
    signoff run signoff/sky130hd_extracted.toml
    make release        # the release configurations, not run in CI

The last release run is described in the following table. It ran the steps of `make release` from an empty cache at
commit 5165f77 on 8 cores (nothing else running), with the release sample copied from the build before the signoff
runs (the target itself signs off against the committed `liberty/release/`). It was the first release build with the
base-and-delta split and with dfxtp_1 in the extracted library. The constraint gate of the extracted release failed
on the new dfxtp_1 setup_rising and hold_rising tables (whose index was refined on the plain netlist only). Both
tables were then left out by the description (commit 441d9d4, `signoff/pending`), the extracted library was written
again from the same results by `ucharge write --netlist extracted --release`, and its signoff was run again.

| Part | Result |
|---|---|
| build, plain (six cells, every table) | 610 s |
| build, extracted (dfxtp_1 and dlclkp_2, every table) | 277 s |
| `signoff run signoff/sky130hd_release.toml` | SIGNOFF OPEN in 754 s: every check passed (spec 87 of 87) but the `tool:` row of dlclkp_2's GCLK energy |
| `signoff run signoff/sky130hd_release_extracted.toml` | SIGNOFF FAIL in 125 s (the constraint gate of dfxtp_1 setup_rising, worst ratio 1.198 with 3 misses, and hold_rising, 1 miss); after those tables were left out, SIGNOFF OPEN: only the two `tool:` rows of the rough energy check open |
| whole run | 1766 s (29.4 min) against the 60-minute budget on 8 cores, and the second extracted signoff (9 s, benches from the gate cache) |

No release is signed off: `signoff/pending` holds rows, and neither configuration ends in `SIGNOFF PASS` while the
`tool:` rows stand.

`.ci/run` installs what it uses, runs `make test test-313`, builds the sample from an empty cache, runs both
sign-offs at the same time and prints `signoff/pending`. It keeps the output and the wall and CPU seconds of each
stage in `build/ci/`, from which `ucharge bench --ci build LABEL` writes the profile of the run. No release is cut
while `signoff/pending` holds a row. On a clean clone of commit 3794c29 pinned to 2 cores (`taskset -c 0,1`) on an
otherwise idle machine with an empty HOME, `.ci/run` ended green in 2596 s (43.3 min), and on 8 cores in 1171 s
(commit 2671a25); the stages against the budgets are in `reports/bench.md`.

## 6. Committed samples and reports

The repository holds the generated files listed in the following table, each with its generator.

| Path | Contents | Written by |
|---|---|---|
| `liberty/` | the Liberty of the CI sample, tied to the one just built by signoff's `[[rebuilt]]` check | `ucharge lib` (its first line names the command) |
| `liberty/release/` | the Liberty of the release (six cells plain, dlclkp_2 extracted), tied to `build/release/` by the release configurations | `ucharge lib --release`, rewritten by `ucharge write --release` |
| `reports/dfxtp_1.md`, `dlclkp_2.md`, `dfrtp_4.md`, `sdfxtp_2.md` | the figures of each cell with the run that made each | `ucharge report` |
| `reports/edfxtp_1.md`, `dlxtp_1.md` | the same for the cells of the release only, with their hidden states and groups | `ucharge report --release` |
| `reports/pulses_dfxtp_1_sample.csv`, `pulses_release_edfxtp_1_sample.csv` | a short sample of the pulse table (one arc) of the CI sample and of the release | `ucharge report`, `ucharge report --release` |
| `reports/bench.md` | the build budgets, the CI stage times on 2 and 8 cores and the profile of one CI run | `ucharge bench --ci` |
| `reports/refine_CELL.md` | the rounds of the constraint index refinement | `ucharge refine` |
| `reports/opensta_power.md` | the gated shift register of dfxtp_1 and dlclkp_2 in ngspice, the Liberty added event by event and OpenSTA's `report_power`, per window and instance (inputs in `tests/cases/opensta_power/`) | `scripts/opensta_power.py` |
| `tests/cases/sta_power_gate/` | stimuli, VCDs, Verilog and Tcl of the OpenSTA power gate | `python -m ucharge.gates.sta_power --write-cases` |
| `signoff/*.toml` | the sign-off configurations (the `*.limits.toml` files are copies of the locked limits) | `scripts/signoff_configs.py` |

`tests/cases/sta_checks/` holds a two-flop path of dfxtp_1 whose setup and hold checks OpenSTA reports from the
committed plain sample. `python -m ucharge.stacheck --lib LIB` compares the values OpenSTA used with ucharge's own
lookup of the tables at the same slews, and a test of the test command runs it.

`tests/faults/` holds the planted faults that `signoff run` applies to a copy of the project. Three are patches (dQ
written in pC, an inverted hidden-power `when`, and rise and fall power swapped on the sdfxtp_2 clock pin). One is a
build step (`clock_inverter_length.py`), which doubles the channel length of the clock inverter in a copied dfrtp_4
netlist and characterises only the CLK to Q arc of dfrtp_4 again.

# ucharge's own review table

Each finding of the design review of the plan (B1 to B6, O1, O2, L1) and of the second review of the plan (cases 1
to 4, also in `doc/design_review.rst`), the test or run that covers it, and its state. "Open" means the part it
guards is not built yet; its row stands on `signoff/pending`.

| finding | what covers it | state |
|---|---|---|
| B1: CI cannot rebuild the whole library | CI builds a fixed sample (dfxtp_1 and dlclkp_2, plain and extracted); `.ci/run` prints each stage's time; `make bench` prints the budgets measured in one build; the release configuration and `make release` are not built | partly: sample, stage times and bench are in; `make release` stands on the pending list (`ucharge:release`) |
| B2: constraint bisection and model loading | `search.py`: a bracket checked to pass at one end and fail at the other, narrowed by a bracketed secant step (Anderson-Bjoerck, with the ITP projection) falling back to bisection, to 0.5 ps, at most 12 rounds; `tests/test_search.py` against plain bisection on made-up curves, failed brackets and the round limit; every open search of a cell is packed into one deck per worker per round (`constraints.search_constraints`); `make bench` prints transients per constraint entry and the loading share | built; the figures of the last bench stand in the closing note, and a missed target stands on `signoff/pending` |
| B3: doubled clock-inverter fault rebuilds all of dfrtp_4 | the fault's build (`tests/faults/clock_inverter_length.py`) copies the staged dfrtp_4 netlist with X22 and X24 (the first clock inverter) at l=0.3 um, runs only the two CLK->Q decks (112 transients) through the build's own planning and arc assembly (`characterize.arc_entry`), replaces those two arcs in the results and rewrites the Liberty; the other tables are kept; `tests/test_fault_clock_inverter.py` tests the edit and the replacement | fixed: 167 s wall and 166 s CPU at one worker (about 1/15 of the 42 CPU-min of B3); caught by `spec:energy_dfrtp_4` at 1.094 against 1, by a small margin (signoff's arcs check does not catch it: +3.4 % at its grid point) |
| B4: raw files past signoff's copy threshold; writers must not simulate | results cached per run folder by deck hash and measurement-code hash (`ngspice.py`); raw files deleted once measured unless `--keep-raw`; `tests/test_ngspice.py` runs `ucharge write` with an `ngspice` on PATH that fails if called, and checks that a cached deck starts no ngspice and that a change of measurement code re-measures | covered by tests |
| B5: refinement in the build; gate time-outs | the build reads index values from `cells/CELL.toml` and never refines; the constraint index was refined once by a study outside CI (`scripts/constraints_study.sh`, midpoints inserted) and its tables still miss at unseen points, so they stay out of the libraries and stand on `signoff/pending`; each gate is its own `[[bench]]` with `minutes` from its transient count at one worker (energy 3, hidden 6, pulses 3, capacitance and leakage 3, kit power 1, constraints 12 in the study), split by table group | built; `ucharge refine` is not built (pending) |
| B6: hidden-power tables explode | every hidden state is run once at the middle slew and merged within 0.5 fJ (`characterize.merge_hidden`); the hidden gate checks every state by itself (`gates/hidden.py`); the merged count is in `reports/dfxtp_1.md`; `tests/test_characterize.py` tests the merge with unequal energies in both orders | covered |
| O1: Yosys `clockgate` absorbs the enable flop | use case 2 is not built | open (`ucharge:usecase2:mapping`) |
| O2: Yosys `write_spice` port order | use case 2 is not built | open (`ucharge:usecase2:paths`) |
| L1: an aborted analysis inside `.control` does not end the deck | `raw.check_raw` checks stop time, vectors and rows of every raw file before measurement; `tests/test_raw.py` runs a real deck whose second transient aborts (timestep too small) and fails that point only; `tests/test_ngspice.py` does the same through `run_job` | covered by tests |
| second review, case 1: runt clock pulse accepted by constraint searches | the constraint definition fails a probe whose output should stay still and moves by more than 10 % of VDD at any time (`measure.measure_constraint`, the same 10 % as hidden events, `measure.HOLD_FRAC`); the characteriser and the constraint gate share it; dlclkp_2 setup with GATE falling and hold with GATE rising are such probes (`tests/test_constraints.py` checks their expected GCLK hold and the limit just inside and just past) | fixed in the definition; the constraint tables themselves miss the gate at unseen points and stay out of the libraries (pending); dlxtp_1 is not built |
| second review, case 2: differential triangle squeezed into the input ramp | `pulse.fit_triangle` fits Tp and Te to the measured supply current over the whole input-event window; `tests/test_pulse.py` feeds a current spread over 200 ps behind a 17 ps ramp and gets Te near 200 ps; on dfxtp_1 (plain) the differential Te of CLK->Q is 0.14 ns after a 17 ps ramp | fixed |
| second review, case 3: output power arcs with side states | the cell logic lists every side state in which an output arc switches (`cell.output_arcs`); an edge with more than one side state gets one output `internal_power` group per state with its `when` (`liberty.cell_group`), and its delay is that of the slowest state (`liberty.slowest`, tested with unequal values in both orders in `tests/test_latch.py`); dlclkp_2 GCLK fall has two (GATE high or low while CLK was high) and the energy gate runs both; dfxtp_1 has one state per output edge | fixed for dlclkp_2, dfrtp_4 (RESET_B->Q fall in four side states, CLK x D) and sdfxtp_2 (four side states per CLK->Q edge); the energy gate runs every state |
| second review, case 4: charging check passes by construction | `gates/pulses.py` takes the slope of the whole integrated charge of output-rise events against load, at the fastest slew, in its own ngspice runs, before any split; `tests/test_measure.py` makes a window that misses charge and shows the slope moving off VDD | fixed |
| issue 6 finding: a deselected input's tail never settles within 0.1 % of its small peak | sdfxtp_2 D moving with SCE high kicks a floating node of the multiplexer that relaxes as 1/t for hundreds of ns (4.1 nA 6 ns after a 1.5 ns ramp against a band of 0.6 nA), so 5 of 49 hidden-group points failed; the settling band is now at least 5 nA (`measure.SETTLE_FLOOR`): the charge after such a window, run on to 200 ns, is 0.10 fC (0.18 fJ); `tests/test_measure.py` has a tail just above and just below the floor and a peak inside it | fixed; every sdfxtp_2 point settles (build of commit ab72a6b) |

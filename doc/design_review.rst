ucharge review table
====================

The following table lists the findings of the design review of the plan (B1 to B6, O1, O2 and L1), of the review of
the turn-2 plan changes (R1 to R9), of the second review of the plan (cases 1 to 4), of review S (S1 to S9) and of
the later issues of the project (rows named by issue). Each row gives the case that fails without the fix, the
severity, the fix or the reason for none, and the test or run in which the fix is exercised. The severity of R1 to
R9 and S1 to S9 is the one that their review gives. The other findings are graded by ucharge as serious where a
requirement, a budget or a use case fails without the fix, and as minor otherwise. A finding whose part is not
built is listed on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 10 28 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - B1
     - CI rebuilds the whole library from an empty cache: about 196 min on 2 cores against 60.
     - serious
     - CI builds a fixed sample (dfxtp_1, dlclkp_2, dfrtp_4, sdfxtp_2; the constraint tables of dfxtp_1 plain)
       with a budget per stage. ``make release`` builds every table from an empty cache into ``build/release/`` and
       signs it off (S5).
     - ``.ci/run`` stage times on 2 cores; ``make bench``. Pending: ``ucharge:release``,
       ``ucharge:constraints:release``.
   * - B2
     - One deck per search round per arc: model loading about 27 % of the searches.
     - serious
     - Every open search of a cell packed into one deck per worker per round (at least 60 transients a deck);
       bracketed secant search on a 0.5 ps grid (``search.py``).
     - ``tests/test_search.py``; ``ucharge bench`` loading share of the constraint searches (``reports/bench.md``).
   * - B3
     - The doubled clock-inverter fault rebuilt all of dfrtp_4 (about 42 CPU-min).
     - serious
     - The fault's build runs only the two CLK->Q decks of the edited netlist and keeps the other tables; the
       energy bench of dfrtp_4 is split by related pin, so the fault copy runs only the two CLK decks (S5).
     - ``tests/test_fault_clock_inverter.py``; caught by ``spec:energy_dfrtp_4_CLK`` at 1.436 against 1, build 165 s
       and run 153 s at one worker (CI of commit 168ec90, 8 cores; before the split the run took 427 s).
   * - B4
     - Kept raw files pass signoff's 3 GB copy threshold.
     - serious
     - Results cached by deck hash and measurement-code hash; raw files deleted once measured.
     - ``tests/test_ngspice.py``: a cached deck or a writer starts no ngspice.
   * - B5
     - Refinement inside the build doubles the unseen-point runs; gates time out.
     - serious
     - ``ucharge refine`` runs outside CI and commits each constraint kind's index in ``cells/*.toml``; the build
       never refines; one bench per table group with minutes from its transient count.
     - ``tests/test_warm_start.py`` (refine on made-up curves); ``reports/refine_*.md``.
   * - B6
     - One hidden group per state: 120 on sdfxtp_2.
     - serious
     - States merged within 0.5 fJ; the hidden gate checks every state by itself.
     - Hidden gate per state; ``tests/test_characterize.py`` merge with unequal energies in both orders.
   * - O1
     - Yosys ``clockgate`` absorbs the enable flop, so no edfxtp_1 remains.
     - serious
     - Not built: use case 2.
     - Pending: ``ucharge:usecase2:mapping``.
   * - O2
     - Yosys ``write_spice`` writes instances without supply ports and in Liberty pin order.
     - serious
     - Not built: use case 2.
     - Pending: ``ucharge:usecase2:paths``.
   * - L1
     - An analysis that aborts inside ``.control`` does not end the deck, and a short raw file is read.
     - serious
     - Every raw file is checked for stop time, vectors and rows before it is measured.
     - ``tests/test_raw.py`` and ``tests/test_ngspice.py``: a deck whose second transient aborts fails that point.
   * - Second review, case 1
     - A constraint probe passes with a runt pulse on an output that should stay still.
     - serious
     - A probe fails when such an output moves by more than 10 % of VDD at any time (``measure.HOLD_FRAC``).
     - ``tests/test_constraints.py``: dlclkp_2 GCLK hold just inside and just past the limit.
   * - Second review, case 2
     - The differential triangle is squeezed into the input ramp.
     - serious
     - Tp and Te fitted to the supply current over the whole event window.
     - ``tests/test_pulse.py``: a current over 200 ps behind a 17 ps ramp gives Te near 200 ps.
   * - Second review, case 3
     - An output power arc has no state, but its energy depends on it.
     - serious
     - One output group per side state with its ``when``; the energy gate runs every state.
     - Energy gate; ``tests/test_latch.py`` slowest state with unequal values in both orders.
   * - Second review, case 4
     - The charging check passes by construction (dQ written as VDD x C).
     - serious
     - The pulses gate takes the slope of the whole integrated charge against load in its own runs.
     - ``tests/test_measure.py``: a window that misses charge moves the slope off VDD.
   * - Issue 6: settling
     - sdfxtp_2 D with SCE high: a floating node relaxes as 1/t, and 5 of 49 hidden points never settled.
     - serious
     - Settling band at least 5 nA (``measure.SETTLE_FLOOR``); 0.10 fC remains after such a window.
     - ``tests/test_measure.py``: tails just above and below the floor.
   * - Issue 9: output ``when``
     - OpenSTA drops a ``when`` naming GCLK (= CLK & IQ) in a CLK group; the clock-gated window reads -87.6 %.
     - serious
     - A ``when`` names inputs, and outputs whose function does not contain the related pin, in simplest sum of
       products.
     - ``tests/test_cell.py`` (``when_names``, ``simplest_sop``); OpenSTA power gate, dlclkp_2 ``gate_off``.
   * - Issue 9: GCLK groups
     - The three GCLK groups, whose ``when`` names GCLK, each get a third of the GCLK toggles.
     - serious
     - Output groups name side inputs only (``cell.side_whens``). OpenSTA 3.1 still weights the two GCLK groups
       equally, so the ``!GATE`` rise table, which no event adds, balances the group to the steady mean.
     - ``tests/test_cell.py``, ``tests/test_characterize.py`` (balancing table); OpenSTA power gate, dlclkp_2.
   * - Issue 9: OpenSTA power gate
     - dfxtp_1 (extracted) with D toggling: OpenSTA weights the hidden CLK groups by independent duties, +10.34 %.
     - serious
     - None within the per-state split of the design; the cell is left out of the extracted library.
     - OpenSTA power gate; ``signoff/pending``.
   * - Signoff's energy check on keyed groups
     - signoff compares GCLK's rise plus fall (when GATE) alone with a GCLK cycle; the keyed CLK fall group holds
       the rest of the cycle.
     - minor
     - None in the design (the keyed groups are R4's fix). A ``tool:`` row stands on ``signoff/pending``.
     - Energy gate on dlclkp_2, every switching state with every group whose ``when`` holds.
   * - Issue 9: duty weighting
     - OpenSTA weights a ``when`` by its time-averaged duty, not the state at each edge (+4 to +7 % per flop).
     - minor
     - None: a ``when`` is a state condition, and OpenSTA reads only duties from the VCD. The residue is written
       down with its figure.
     - ``reports/opensta_power.md``.
   * - Issue 9: merged mean
     - The merged dfxtp_1 CLK rise group follows D = Q = 0; D = Q = 1 is 0.3 fJ off.
     - minor
     - A merged group's table is the mean of its states.
     - ``tests/test_characterize.py`` (``group_mean``); hidden gate.
   * - Issue 9: grid lines
     - A hold table 3.87 times its bound on a grid line, 1.31 times at the cell centre.
     - serious
     - Unseen points on the first, middle and last grid line of each axis, beside the diagonal and corners.
     - ``tests/test_gates.py`` (``unseen_2d``); energy gate at 44 points a table (same run: worst ratio 0.155,
       dfrtp_4).
   * - R1
     - A neighbour's result is not a close start for a constraint search (14.6 transients against 8).
     - serious
     - Starts from the committed sample, else the parallelogram rule, else the full bracket; bracket doubled while
       it does not hold a pass and a fail.
     - ``tests/test_warm_start.py``; ``ucharge bench`` transients per constraint entry (``reports/bench.md``).
   * - R2
     - Entries chained on their neighbours serialise the searches (loading 41 to 62 %).
     - serious
     - Every entry independent, so a round packs all open searches; parallelogram starts only from entries of an
       earlier round.
     - ``ucharge bench`` loading share of the constraint searches (``reports/bench.md``).
   * - R3
     - Constraint gates in CI overran the budget (about 48 min on 2 cores).
     - serious
     - Each gate point decided by its tolerance ends (2 probes, 3 halvings for the printed ratio); 5 ps maximum step;
       CI builds those of dfxtp_1 plain, ``make release`` the rest (S5).
     - ``tests/test_warm_start.py`` (``decide_entries``); CI stage times on 2 cores (``signoff/pending``,
       ``ucharge:bench:ci_stages``).
   * - R4
     - dlclkp_2 clock fall with GATE changed while CLK was high: about 20 fJ counted twice or not at all.
     - serious
     - CLK fall groups keyed on GATE; GCLK fall per GATE value holds the event less that group.
     - ``tests/test_cell.py``, ``tests/test_characterize.py`` (``keyed_hidden``); hidden and energy gates on the
       mixed states (signoff run of 2026-12-23 on the build of commit 2e002ea: energy ratio 0.087, hidden 0.08 fJ).
   * - R5
     - The latch had no closing-edge check.
     - serious
     - setup_falling by the D to Q delay, taken from D, at most 110 % of its ample-margin value; hold_falling by Q
       holding within 10 % of VDD; the open pulse of GATE for min_pulse_width.
     - ``tests/test_constraints.py`` (``test_transparent_latch_checks_are_on_the_closing_fall``); constraint gate on
       dlxtp_1 in the two-cell signoff run of its release build (setup 1.000, hold 1.000, min_pulse_width 0.050, no
       miss). dlxtp_1 is not in the CI sample (pending: ``ucharge:cell:dlxtp_1``).
   * - R6
     - Unseen points undefined on axes of unequal or even length.
     - minor
     - Diagonal over the shorter axis, the rest on grid lines, middle nearest the geometric centre.
     - ``tests/test_gates.py``: unequal axes, a two-value axis, garbled axes; the refined constraint tables (8 by 7,
       9 by 7, 10 by 7 values) run through the same rule.
   * - R7
     - The quoted passing hold index was not the output of the refine rule.
     - minor
     - The index is the output of ``ucharge refine``, whose run is quoted in the description and its report.
     - ``reports/refine_dfxtp_1.md``, ``reports/refine_dlclkp_2.md``, ``reports/refine_dlclkp_2_min_pulse_width.md``.
   * - R8
     - The ``when`` rule named the stored output on flip-flops only.
     - minor
     - The function test applies to every storage cell (``cell.when_names``).
     - ``tests/test_cell.py`` (``when_names``; dlxtp_1 GATE groups may name Q); hidden gate of dlxtp_1 0.15 fJ and
       OpenSTA power gate 0.34 % in the two-cell signoff run.
   * - R9
     - The min_pulse_width corner was found in the build.
     - minor
     - The corner is the one index value the build derives, per cell and netlist; the gates read it from the
       written Liberty.
     - ``tests/test_warm_start.py`` (corner found and inserted); constraint gate, min_pulse_width benches.
   * - Issue 10: hold curvature
     - dfxtp_1 hold_rising is strongly curved between 70.7 and 500 ps; a 5-value index missed by 3.87 on a grid line.
     - serious
     - Each kind's index chosen by ``ucharge refine`` from the kit's three values.
     - ``reports/refine_dfxtp_1.md``: 8 values a related axis, every unseen point within its bound.
   * - Issue 10: setup bowl
     - dfxtp_1 setup_rising D fall has a bowl of about 3 ps near 10 ps values, where the 2 ps floor applies.
     - minor
     - Refined as the other tables.
     - ``reports/refine_dfxtp_1.md``.
   * - Issue 10: pulse-width corner
     - The least width meets the full-swing floor at a corner; three log-even insertions still missed by 1.07.
     - serious
     - The corner found per table and netlist and inserted in the index.
     - ``tests/test_warm_start.py``; min_pulse_width on the kit's three values and the corner within its bound.
   * - Issue 10: sample equality
     - A search from another start ended anywhere within 0.5 ps, so a rebuilt table differed from the committed one
       by up to 1.7 % on small values (signoff's ``rebuilt`` allows 1 %).
     - serious
     - Probes on a fixed 0.5 ps grid; the value is the least passing grid point whatever the start.
     - ``tests/test_search.py``; signoff ``rebuilt`` in CI.
   * - Issue 10: unequal kind indices
     - Tables of kinds on indices of unequal length raised "grid point with no search".
     - serious
     - Each table sized from its own searches.
     - ``tests/test_warm_start.py`` (``test_tables_on_indices_of_unequal_length``).
   * - Issue 10: clock gate pulse storing 0
     - signoff's pulse check of dlclkp_2 from CLK=1, GATE=0 (latched 1) failed at 141.9 ps against a table of
       135.2 ps, which searched only the low pulse that stores 1.
     - serious
     - The low pulse is searched for both stored values; storing 0 passes when GCLK holds low through the rise of
       CLK.
     - ``tests/test_constraints.py`` (dlclkp_2 pulse searches and their points); signoff ``arcs`` pulse item.
   * - Issue 11: import circles
     - bench.py and cli.py imported each other (through refine.py and report.py too), and constraints.py took the
       private ``_job`` and ``_HeaderTime`` of characterize.py, which imported constraints.py. A lazy import hid
       each circle until a call reached it.
     - minor
     - The shared helpers moved down, not copied: deck jobs (``HeaderTime``, ``add_refs``, ``deck_job``) into
       ``jobs.py``, library names, cell lists, paths and setups into ``project.py``.
     - ``tests/test_imports.py`` (no circle in the package; made-up packages with and without circles).
   * - Issue 11: method in the code
     - Modules opened with summaries of many paragraphs and cited sections of the architecture and the
       specification, so the method was stated in several places and drifted from the characterisation method
       document.
     - minor
     - Every file restyled to the house style (one ruled banner, label comments); the method moved to the
       characterisation method document.
     - Same code before and after (Python syntax trees without docstrings, decks and scripts without comments);
       ``ucharge write`` byte-equal from cached results; signoff figures of CI before and after.
   * - Issue 12: enable in next_state
     - edfxtp_1's ``next_state`` reads the stored value, so the planner failed with "no value for IQ", and DE
       decides the stored value only where D differs from it.
     - serious
     - The stored value is bound where ``next_state`` is read; the preamble stores with DE high; DE takes the
       stored value as a side value, and a probe whose right capture keeps it passes when Q holds.
     - ``tests/test_cell.py`` (edfxtp_1 truth table, preamble from both power-up values),
       ``tests/test_constraints.py`` (side values and expected outputs of DE); constraint gate on edfxtp_1 in the
       two-cell signoff run (setup 0.771, hold 1.000, min_pulse_width 0.462, no miss).
   * - Issue 12: latch ample probe per data slew
     - The ample-margin probe was shared by the searches of one clock slew; a D to Q delay grows with the slew of
       D, so every search of dlxtp_1 at a slow D failed at both bracket ends.
     - serious
     - For a latch whose delay is taken from the data edge, one ample-margin probe per pair of slews.
     - ``tests/test_constraints.py`` (``test_ample_probe_is_per_data_slew_only_where_the_delay_follows_the_data``);
       the dlxtp_1 setup_falling searches (first run failed, second found every entry); constraint gate on dlxtp_1.
   * - S1
     - A base group without ``when`` pairs the pulses gate with the first hidden D-rise event of dfxtp_1 (Liberty
       7.39 fJ against VDD x sum of dQ of -0.63 fJ).
     - serious
     - The split is made in the Liberty only (method, section 6). The result files keep each group's ``when`` and
       whole energy, and the pulse table keys each hidden row set by that ``when``, so a reader takes one row set
       per event by its state (section 5.4); the pulse table of the plain sample is byte-equal to the one before
       the split.
     - ``tests/test_gates.py`` (a split edge with a made-up delta: the base state reads the base alone, the delta
       state base + delta, a row set keyed by a switching state fails); pulses gates of both configurations on
       the split build of commit d5f2f2d.
   * - S2
     - Splitting every edge gives deltas of 7 to 17 fJ on edges that never switch an output.
     - serious
     - Only switching edges (an output arc has an event of that pin and edge) are split; the others keep one group
       per merged set of states.
     - ``tests/test_characterize.py`` (dfxtp_1 CLK rise split, CLK fall and D not; base not the first state in
       order; a merged delta of unequal sdfxtp_2 states; merge limit just inside and past);
       ``tests/test_kitpower.py``; OpenSTA power gates of both configurations on the split build.
   * - S3
     - After the split the inverted-``when`` patch meets a base group without ``when``.
     - serious
     - The patch names its group by cell, pin, edge and ``when`` (dfxtp_1 CLK fall ``D&!Q``) and stops unless the
       group exists, is not a base and holds more than 2 fJ at every slew.
     - Plain signoff of the split build: fault ``when_inverted`` caught by the hidden gate of dfxtp_1.
   * - S4
     - OpenSTA mixes state groups by independent pin duties; a quiet-data window is +15 to +20 %.
     - serious
     - No table can correct it; the reason is stated for switching edges only, and ``reports/opensta_power.md``
       gives a quiet-data window (D of the first stage changing every 8 cycles) with its figure. The energy gate,
       which evaluates each event's state, is the accuracy gate of the tables.
     - ``reports/opensta_power.md`` of commit d5f2f2d: quiet-data window +10.4 % for the whole design, +15.5 to
       +17.6 % per flip-flop; ``tests/test_opensta_power_study.py``.
   * - S5
     - The four-cell sample with the constraint tables of dfxtp_1 and dlclkp_2 took 57.7 min on 2 cores (idle) and
       83.8 min beside other runs.
     - serious
     - CI builds the constraint tables of dfxtp_1 plain only; those of dlclkp_2 (both netlists) and the other cells
       are built and gated by ``make release``. The dfrtp_4 energy bench is split by related pin, so the
       clock-inverter fault runs only the CLK decks. Each stage logs its times and each deck its transients, wall
       and CPU; ``ucharge bench --ci`` profiles the run.
     - ``tests/test_ci_sample.py``, ``tests/test_cilogs.py``; CI stage times on 2 and 8 cores in
       ``reports/bench.md``.
   * - S6
     - The dlclkp_2 hold moves by -2.0 to +1.5 ps with the latch's history; one history per cell is not the worst.
     - serious
     - Not built: two-history probes (issue 20).
     - Pending: ``ucharge:history``.
   * - S7
     - A mean table has no margin at a 4 fJ spread between histories.
     - serious
     - Not built: the spread bound of issue 20.
     - Pending: ``ucharge:history``.
   * - S8
     - "Two histories" is undefined for some states and too few for others (dfrtp_4 ``D&!RESET_B``).
     - serious
     - Not built: entry sequences per state (issue 20).
     - Pending: ``ucharge:history``.
   * - S9
     - sdfxtp_2 D written at 1.331 fF is 43 to 51 % above its SCE = 1 states, so a per-state gate fails.
     - serious
     - Not built: the greatest state checked, every state's value reported (issue 20).
     - Pending: ``ucharge:history``.
   * - Issue 18: release misses of dfrtp_4
     - The first release run (commit 726f5e6) found recovery_rising 2.43 times its bound at one unseen point and
       removal_rising failing signoff's arcs check at 321.3 ps where the table gives 306 ps.
     - serious
     - Both tables were left out of the release library by ``[constraints.left_out]``. Removal: the probe's only
       preamble pulsed the clock under the active clear, which leaves the master's clear-stack node at 1.0 V and
       speeds the clearing (306 ps against 385 ps after the clear asserted last). Each recovery and removal entry is
       now searched after both preambles and the table keeps the worse (method, section 8.2). Recovery: the index
       was too coarse along the clock slew, and the shared ample-margin probe moved entries by up to 2 ps. The
       probe is now one per pair of slews (section 8.3) and the related value 1.13975 ns is inserted (section 8.5).
       Both tables are built again by ``make release``. Histories of hidden states and of the other constraint
       probes are not built (S6 to S8).
     - ``tests/test_constraints.py`` (preambles, variants just past the limit, a clear that cannot store 1, ample
       probe per pair, the worse preamble kept in both orders); build and gate of both tables alone on the plain
       netlist, 81 points, no miss; ``make release`` of commit 2ceb0c6: both tables written, signoff's arcs check
       and the constraint gate (worst ratio 1.000, no miss) passed.
   * - Issue 18: idle cores between phases
     - Cells characterised one after another leave cores idle at the end of each phase and while a constraint
       search runs one small round at a time.
     - minor
     - The cells of a library run side by side on one shared pool, a deck handed over only to a free worker.
     - ``tests/test_ngspice.py`` (slots, deck error); results of dfxtp_1 and dlclkp_2 equal to the sequential
       build's; CI stage times in ``reports/bench.md``.
   * - Issue 18: model load in every deck
     - Each deck loaded the kit's whole ``tt`` section, 4.7 s of CPU before its first transient, of which the two
       transistor subcircuits the hd cells use are a small part; the 2-core CI of commit ea9fddc ran 127 decks
       (about 10 CPU-min of loading at the old cost).
     - serious
     - Each deck includes a staged copy of its model section with only the subcircuits of the netlist's devices,
       copied verbatim from the kit (method, section 3.1); a gate stages signoff's header the same way.
     - ``tests/test_models.py`` (raw data of a dfxtp_1 transient byte-equal to the kit section's; file-size limit
       just past; garbled files fail); CI of commit ea9fddc on 2 cores: libraries and pulse tables byte-equal to
       commit ad50cb4's, all 48 signoff figures equal; model load 0.14 s (``ucharge bench`` on that run).
   * - Issue 18: constraint searches repeat the sample's search
     - A search started from the committed sample bracketed it by +-5 %, which cost 6.36 transients an entry in
       CI (1667 for 262 entries) for values the sample already held.
     - serious
     - A sample start is confirmed in one grid step [v - 0.5 ps, v]; where it does not hold, the first widening
       restores the +-5 % width (method, section 8.3).
     - ``tests/test_warm_start.py`` (two probes at the value, three with rounding, widening by the allowed error,
       max_widen just past); CI of commit ea9fddc: 676 transients, 2.58 an entry, tables byte-equal.
   * - Issue 18: fault copies simulate unchanged gate decks again
     - A fault of the Liberty writer, or of the netlist the build reads, leaves the gate's decks unchanged, yet each
       fault copy ran its bench from nothing (386 transients in all).
     - minor
     - Gate runs share one cache, ``build/gates/runs/``, keyed by the deck hash, with a lock per deck; the staged
       header names its source by file name so that a copy's decks hash as the main run's.
     - ``tests/test_ngspice.py`` (two processes on one deck run ngspice once), ``tests/test_models.py`` (one header
       in two folders); CI of commit ea9fddc on 2 cores: every fault bench deck taken from the cache, faults 4 of 4
       caught with the same figures, the faults check 160 s against 362 s.
   * - Issue 18: pulse-width widening below the floor
     - The release build of commit ae15a88 widened the lesser stored value of an edfxtp_1 clock pulse, started from
       the greater value in the sample, below the full-swing floor to a negative width and stopped.
     - serious
     - A pulse-width bracket widens no lower than the floor, whose probe has failed (method, section 8.3).
     - ``tests/test_warm_start.py`` (widening down to the floor and no lower, at the floor with both ends passing,
       lo just below the floor fails, the lesser variant of a made-up cell); release run of commit 2ceb0c6.
   * - Issue 18: event runs simulate a settled tail
     - Every event ran 6 ns past its ramp (plus 40 ns per pF), while the median event settled 0.6 ns after its
       input crossed; the quiet tail at the 2 ps maximum step cost about a fifth of the CPU of an arc deck.
     - minor
     - An event runs first to 2.5 ns past its ramp; one that failed or settled less than 1 ns before that stop is
       run again with its reference to 6 ns, in a second deck of the same folder (method, section 2.2). The samples
       before the stop do not depend on it, so the results are those of the long run.
     - ``tests/test_second_run.py`` (tail just short of and past 1 ns, a failed point, three loads of dfxtp_1 in
       two runs and in one long run, equal results and pulses); CI of commit e80fc19 on 4 cores: libraries and
       pulse tables byte-equal, all 48 signoff figures equal, 24 second-run transients of 2711, build CPU 1557 s
       against 1835 to 1919 s; release build of commit e80fc19: every release table byte-equal.

   * - Issue 19: extracted dfxtp_1 constraint tables
     - With dfxtp_1 back in the extracted library, the release build of commit 5165f77 wrote its extracted
       setup_rising and hold_rising tables on the index refined on the plain netlist; the constraint gate missed
       at 3 and 1 unseen points (worst ratio 1.198).
     - serious
     - Both tables are left out of the extracted library by ``[constraints.left_out]`` of dfxtp_1 and listed on
       ``signoff/pending`` with their figures. ``ucharge refine`` on the extracted netlist is not run yet (issue 20
       reruns the refinement on both netlists).
     - Release run of commit 5165f77: extracted signoff FAIL on the two tables, then SIGNOFF OPEN with them left
       out (only ``tool:`` rows open).
   * - Issue 30: written-table misses
     - Hold tables of dlclkp_2, dlxtp_1 optimistic after a latch open since power-up; dfrtp_4 CLK rise over 2 fJ
       after a clear; edfxtp_1 D below DE-high states.
     - serious
     - Not fixed; stated in method 6, 8.2.
     - Pending: ``ucharge:history``.

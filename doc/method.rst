Characterisation method
=======================

This document describes how ucharge characterises a cell, how it writes the Liberty file and the pulse table, and
how its gates check the written models. The findings of the reviews and their fixes are listed in the ucharge
review table.

1. Design
---------

1.1 Flow
~~~~~~~~

ucharge characterises sequential cells of sky130_fd_sc_hd in ngspice at the corner tt_025C_1v80. Each cell is
described in a TOML file, and the events to be simulated are derived from that description. A cell is built in the
following steps:

1. Phase 1 simulates each output arc over the slew and load index, each hidden event at the reference slew and each
   leakage state.
2. The hidden states of each pin and edge are merged into groups (section 6).
3. Phase 2 simulates one state of each group over the slew index.
4. The constraint tables that the build asks for are searched (section 8).
5. The measured tables are assembled into one result file per cell (``build/results/LIB/CELL.json``).

The Liberty writer, the pulse table writer and the reports read only the result files, so that a change in a writer
runs no simulation. All quantities are measured in SI units.

Each library is built from one netlist kind. The plain netlist is the kit's SPICE subcircuit of the cell, copied into
``build/netlists/plain/``. The extracted netlist is the Magic C-only extraction that ``signoff extract`` writes into
``build/extracted/``. The library of a netlist kind is named ``ucharge_sky130hd_NETLIST_CORNER`` (LIB below). A build
writes the files listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - File
     - Contents
   * - ``build/results/LIB/CELL.json``
     - The measured tables of one cell, which the writers and the reports read.
   * - ``build/liberty/LIB.lib``
     - The Liberty file (section 7).
   * - ``build/pulses/LIB.csv``
     - The pulse table (section 5.4).
   * - ``build/runs/HASH/``
     - One run folder per deck (section 3.2).

1.2 Cell descriptions
~~~~~~~~~~~~~~~~~~~~~

A cell description names the pins, the supplies, the storage group and the index values of one cell. It is written
from the behaviour given in the cell's datasheet, and the logic check of signoff compares it with the transistors.
The pins and their order in the kit subcircuit are read from the kit netlist. Each pin and supply named in the
description must be a port of the subcircuit, and each port must be described.

The cells of the CI sample are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Cell
     - Function
   * - dfxtp_1
     - Rising-edge D flip-flop with one output.
   * - dfrtp_4
     - Rising-edge D flip-flop with an active-low asynchronous reset (RESET_B) and one output of drive strength 4.
       RESET_B low clears Q whatever the clock does, so a falling Q follows a falling RESET_B. This arc is written
       with the timing type ``clear``.
   * - dlclkp_2
     - Integrated clock gate. A latch that is transparent while CLK is low holds GATE, and GCLK is the AND of CLK
       and the latched value.
   * - sdfxtp_2
     - Rising-edge scan flip-flop. SCE high selects the scan input SCD, and SCE low selects the data input D. Its
       ``test_cell`` group gives the non-scan view for test tools, in which D is captured on CLK.

The release configuration also holds the cells listed in the following table, which the CI sample leaves out.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Cell
     - Function
   * - edfxtp_1
     - Rising-edge D flip-flop with a data enable. DE high stores D on the clock's rise, and DE low keeps the stored
       value (``next_state`` is ``(D&DE) | (IQ&!DE)``).
   * - dlxtp_1
     - Transparent latch, open while GATE is high. Q follows D while the latch is open (a combinational, positive
       unate arc from D) and takes D on the rise of GATE (a ``rising_edge`` arc from GATE).

The functions, the storage group and the ``when`` conditions are Liberty boolean expressions. The following
operators are accepted:

* ``!`` and a trailing ``'`` (not),
* ``&``, ``*`` and juxtaposition (and),
* ``|`` and ``+`` (or),
* ``^`` (exclusive or),
* parentheses and the constants 0 and 1.

1.3 Index values
~~~~~~~~~~~~~~~~

The slew and load index values are those of the kit for the corner. An output that does not switch in a run is
loaded with the smallest load index (``hold_load_pf``). This applies to the other outputs of an arc run and to each
output in hidden events, pin capacitance runs, leakage runs and constraint probes. The constraint tables have index
values of their own (section 8.1).

2. Events and stimulus
----------------------

2.1 Events and states
~~~~~~~~~~~~~~~~~~~~~

An event is an edge of one input pin in one state. The state holds the value of each other input and the stored
value before the edge. All edges of all inputs are derived in all steady states. A state in which a transparent
latch stores a value other than its data, or in which an active clear has not cleared the flip-flop, is not steady
and is left out. An event whose outputs all hold is hidden power. An event that switches an output belongs to the
arc of that output. The leakage states are the steady combinations of the inputs and the stored value.

2.2 Preamble and event timing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each state is reached from any power-up state by a preamble of input changes, which are applied one at a time:

* For a flip-flop, the data inputs start, with the clock low, at the values nearest the target that store the
  target value whatever the power-up value (an active clear counts as storing 0). The clock then rises and falls,
  and it rises once more where the target has the clock high. The data inputs then move to their target values.
* For a latch, the latch starts transparent with data that store the target value. It is closed and opened again,
  and it is closed once more where the target has it closed. The data inputs then move to their target values.

The timing of the preamble and of the event is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - Start of the first preamble ramp
     - 0.2 ns
   * - Slew of the preamble ramps
     - The fastest slew of the index
   * - Gap from the end of a preamble ramp to the next change
     - 1.2 ns, plus 30 ns per pF of the largest load of the run where the change may switch an output
   * - Slew of the event ramp
     - The index slew of the point
   * - End of the first run of an event
     - 2.5 ns plus 40 ns per pF of the largest load after the end of the event ramp, rounded up to a whole picosecond
   * - End of the second run of an event
     - 6 ns plus 40 ns per pF of the largest load after the end of the event ramp, rounded up to a whole picosecond
   * - Settled tail that ends an event in its first run
     - 1 ns
   * - Maximum time step of an event run
     - 2 ps

Until the stored value is known, each change is taken as one that may switch an output, the change that sets the
value included. The stored value of a flip-flop is unknown from power-up until its first clock edge or an active
clear. That of a latch that is transparent at power-up is its data.

Each event is run first to the shorter stop of the table above. An event whose supply current has not settled
(section 4.3) at least 1 ns before that stop, or whose measurement fails, is run again with its reference run to the
longer stop, in a second deck of the same folder, and is measured from that run. The longer stop is 6 ns after the
event ramp because hidden events on the extracted netlist were seen to settle up to 3.2 ns after the input crossed,
and a time of 4 ns left one unseen point unsettled. The samples of an ngspice transient before its stop do not
depend on the stop (a dfxtp_1 energy gate deck run to two stops 3.5 ns apart gave the same samples bit for bit), so
an event that settles in its first run is measured from the same samples as in a run to the longer stop. A unit test
measures three loads of dfxtp_1 in two runs and in one long run and finds the same results and pulses.

2.3 Input ramps
~~~~~~~~~~~~~~~

Each input edge follows the ``normalized_driver_waveform`` of the kit header. For each normalized voltage of the
waveform, its time at the wanted slew is interpolated linearly on the ``input_net_transition`` axis of the waveform.
Beyond the ends of that axis, it is extrapolated linearly from the two nearest index values. The times are taken
from the start of the ramp and must increase with the voltage. A falling ramp has the times of the rising ramp, with
each voltage v replaced by VDD - v.

The waveform of the tt_025C_1v80 header is a straight ramp whose times are linear in the slew. Its 20 % to 80 % time
(the slew thresholds of the header, with a derating of 1) therefore equals the slew off the index as well as on it,
and its 0 to 100 % time is slew / 0.6.

3. Simulation runs
------------------

3.1 Decks
~~~~~~~~~

Each deck loads the device models and the netlist once and runs many transients. Between two transients, the
piecewise-linear sources of the inputs and the output loads are changed with ``alter``. The deck ends with
``quit``. ngspice exits with status 0 even when the last analysis aborts, so each point is decided by its raw
file and not by the exit status. The characteriser loads the kit's model section of the process corner
(``sky130.lib.spice``, section ``tt``), with ``.temp`` and ``.option seed=1``. The gates include the model header
of signoff instead.

Each deck includes a staged copy of its model section (``build/models/``, and the models folder of a gate) instead
of the kit's file. The copy holds every line of the section with each include made absolute, except that each
included file of at least 100 kB that contains nothing but subcircuit definitions and comments is replaced by the
subcircuits that the netlist instantiates, with those that they instantiate in turn, in the order of the file. In
sky130A this applies to ``continuous/models_fet.spice`` (2.0 MB, 22 transistor subcircuits), of which the hd cells
use ``nfet_01v8`` and ``pfet_01v8_hvt``. A file with any other line at top level (a parameter or a model card) is
included whole. The subcircuits are copied verbatim, so the device equations and parameters do not change. The raw
data of a dfxtp_1 transient with the staged copy equals that with the whole section byte for byte (test
``test_staged_models_give_the_same_transient_as_the_kit_section``). The models and the sdfxtp_2 netlist load in
0.14 to 0.19 s of CPU with the staged copy, against 3.83 s with the whole section (``ucharge bench`` on the builds of
the CI runs of commits ea9fddc and e234717, and of commit 9f8ae01 before the change).

The transients are integrated with the gear method. With the trapezoidal rule, the source currents of the extracted
dfxtp_1 rang after an edge, alternating between about +100 nA and -100 nA from one time step to the next for tens
of ns. The reference subtraction and the settling rule would read this ringing as current of the event.

The decks of a cell are listed in the following table. A deck of events also holds the reference runs of its events
(section 4.2).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Deck (template)
     - Transients
   * - Arc (``arc.sp``)
     - One switching state of one output arc over the slew by load index. One deck is made per arc and state.
   * - Hidden states (``arc.sp``)
     - The hidden events at the reference slew. For n hidden events, n / 48 decks (rounded up) are made. The states
       are dealt to the decks in turn and are not split, so that the events of one state share one reference run.
   * - Hidden groups (``arc.sp``)
     - The representative state of each group of one moving pin over the other slews of the index. One deck is made
       per moving pin.
   * - Leakage (``leakage.sp``)
     - Each leakage state, held to its DC state (section 4.4).
   * - Constraint (``constraint.sp``)
     - The probes of one search round of one worker (section 8.3).

3.2 Run folders and result cache
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each deck is run in a folder of its own under ``build/runs/``, named by the first 24 hexadecimal digits of its deck
hash. The deck hash is the SHA-256 of the ngspice version and of the deck text, in which each included file is
replaced by the hash of its content. The folder contains the files listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - File
     - Contents
   * - ``deck.sp``
     - The deck.
   * - ``.spiceinit``
     - ``set num_threads=1``.
   * - ``ngspice.log``
     - The output of ngspice.
   * - ``cpu_s``
     - The CPU seconds of the ngspice run.
   * - ``done``
     - The raw files that ngspice wrote.
   * - ``results.json``
     - The measured results, with the deck hash and the hash of the measurement code.

The hash of the measurement code covers ``measure.py``, ``pulse.py`` and ``raw.py``. Cached results are used only
when both hashes match and no point of the deck failed, because no failure is kept as a result. A deck with a
failed point is run again. A deck whose run finished and whose raw files were kept is measured again without a new
simulation. The raw files are deleted once they are measured, unless ``--keep-raw`` is given.

The gates run their decks in the same way under ``build/gates/runs/`` of the project that signoff runs them from.
Their deck hashes do not depend on the signoff folder, because the included header, netlist and staged model
section are replaced by the hashes of their contents. A fault copy of the project whose patch leaves the gate's deck
unchanged (a fault of the Liberty writer) can therefore measure the gate's decks from the runs of the main signoff
run, where signoff's copy of the project holds them.
Two processes that ask for the same deck at once take turns through a lock file beside the run folder, so that the
deck is run once.

The decks are run on a pool of worker processes, one per core that the process may use (its CPU affinity, bounded
by ``OMP_NUM_THREADS`` where that is set). The longest deck is started first. The length of a deck is estimated as
the sum over its transients of the stop time divided by the maximum time step.

``ucharge lib`` characterises the cells of a library side by side, one thread per cell, on one shared pool. A deck
is handed to the pool only when a worker is free, and the threads that wait for a worker are served in turn. No core
therefore idles while one cell waits between its phases, and the rounds of a constraint search wait for at most one
running deck each, not for a whole phase of another cell. The progress output of the threads passes through a writer
that hands on whole lines only, because two threads printing at once merged lines in the first 2-core CI run of the
shared pool. The results do not depend on the order in which the decks
run: the results of dfxtp_1 and dlclkp_2 built this way on 2 cores were equal, but for their deck hashes, to those
of the 8-core CI build of commit 168ec90, which built the cells one after another.

3.3 Raw files
~~~~~~~~~~~~~

The raw files are written by ngspice 45 with the ``write`` command inside the ``.control`` block, in the binary
format (float64, little-endian byte order) or in the ascii format. Only real plots are read, and a file must hold one
plot. A second plot is refused, because reading only the first would hide a ``write`` that grouped the vectors of
two analyses. A file whose data do not match the counts of its header, or that holds a value that is not finite, is
refused as well.

An analysis that aborts inside ``.control`` still leaves a raw file of the points that it reached. A raw file is
therefore checked against the analysis that was asked for before it is measured. The following conditions must
hold:

* The time axis increases strictly. ngspice 45 wrote no repeated time point in the runs made for the reader, among
  them runs with PWL and PULSE sources that have steps of zero width, runs with ``option method=gear``, with ``uic``
  or with a start time, and a transient that aborted with "Timestep too small".
* The last time point equals the stop time within 1e-9 relative. ngspice 45 ends a transient on the stop time or one
  float64 step short of it (9.999999999999999e-09 s for 10 ns with ``option method=gear``).
* Each vector that the measurement needs is present.
* The number of rows is at least the stop time divided by the maximum time step. A ratio within 1e-9 of a whole
  number is taken as that number.

A point whose raw file fails these checks fails. A failed point fails the build, because no value is defaulted.

4. Measurement
--------------

4.1 Crossings, delay and slew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Crossings are linear interpolations between raw samples on the time axis of the raw file. The delay runs from the
crossing of the moving input at the input threshold to the crossing of the output at the output threshold. The slew
is the time between the slew thresholds, divided by ``slew_derate_from_library``. The thresholds and the derating
are read from the Liberty header of the kit for the corner.

4.2 Supply charge and reference runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply charge is the integral of the current drawn from the supplies at VDD (VPWR and VPB) less the leakage
baseline. The baseline is the mean current over the 0.5 ns just before the event.

For each state, set of loads and event time, a reference run is made with the preamble of the events and no event.
It lasts as long as the longest event run that it serves. The supply, ground and source currents of the reference
run are interpolated onto the time axis of the event run and subtracted sample by sample. The slow tails of the
preamble's edges and the leakage then drop out. On dfxtp_1 these tails are hundreds of nA that decay over
nanoseconds. The difference must be quiet over the stretch before the event, within 0.1 % of the event's peak.

The pin capacitance is the charge delivered by the source of the moving pin from the start of the event to settling,
less that of the reference run, divided by the swing (VDD for a rise and -VDD for a fall).

4.3 Windows
~~~~~~~~~~~

The windows follow section 3 of the paper "Time-Domain Current Waveform Simulation for CMOS VLSI Circuits Using
Charge-Based Model". An input event draws the capacitor differential current, and an output event draws the charging
and short-circuit currents. Two windows are measured:

* The input-event window runs from the start of the input ramp to the time at which an output leaves its rail by
  2 % of VDD. Where all outputs hold, it runs to settling.
* The output-event window runs from the end of the input-event window to settling.

Settling is the last time at which the supply current lies outside the baseline by more than 0.1 % of the event's
peak. After it, the current stays inside that band to the end of the analysis. The event also lasts until each
switching output has arrived, because the discharge of a falling output flows to ground after the supply current
has settled.

The band is not narrower than 5 nA. An input that a multiplexer deselects (sdfxtp_2 D with SCE high) kicks a floating
node that relaxes for hundreds of ns. After a 1.5 ns ramp, 4.1 nA remain 6 ns later and fall as 1/t. The charge
after that time, with the run continued to 200 ns, is 0.10 fC (0.18 fJ), which is a fifth of the 1 fJ floor of the
energy gate (ucharge review table, row "Issue 6: settling").

The limits of a measurement are given in the following table.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
   * - Output leaving its rail
     - 2 % of VDD
   * - Settling band
     - 0.1 % of the event's peak, at least 5 nA
   * - Output that holds
     - Moves by no more than 10 % of VDD
   * - Settled tail at the end of each analysis
     - At least 0.2 ns

4.4 Leakage
~~~~~~~~~~~

Each state is held for 1 ms after its preamble, with gear steps of up to 100 us, and gmin is set to 1e-15 (the
ngspice default is 1e-12). The leakage is averaged over the last 300 us, because the tails of the preamble decay over
up to about 100 us. On dfxtp_1 the supply current 2 us after the preamble was still 30 % above its value at 1 ms.
The means of the two halves of the averaging stretch must agree within 1 %, and each output must lie within 10 % of
VDD of its value in the state.

5. Supply-current pulses
------------------------

5.1 Triangle model
~~~~~~~~~~~~~~~~~~

The pulses follow sections 3.1 to 3.4 of the paper "Time-Domain Current Waveform Simulation for CMOS VLSI Circuits
Using Charge-Based Model". Each component of the supply current of an event is an asymmetric triangle that starts at
Ts, peaks at Tp and ends at Te, and whose area is the charge dQ. The fifth time Tcut is the time at which an
overlapped pulse is cut (section 4 of the paper). In the pulses that ucharge writes, Tcut equals Te. A positive
current is drawn from VDD, and a negative dQ is charge that flows back into VDD. The sampled supply current is taken
as piecewise linear between its samples and is integrated by the trapezoidal rule.

Each event gets up to three triangles. Their times are given relative to the 50 % crossing of the moving pin, and
they are fitted per deck once all points of the deck are measured. The three triangles are:

* The differential triangle holds the charge of the input-event window (section 3.2 of the paper). Ts is placed at
  the start of the ramp, and Tp and Te are fitted to the measured supply current over the whole window. They are not
  tied to the end of the input ramp, because a triangle squeezed into a 17 ps clock ramp has a peak ten times too
  high where the flip-flop switches for about 200 ps (ucharge review table, row "Second review, case 2").
* The charging triangle exists for a rising output only (section 3.3 of the paper). Its dQ is
  VDD x (C_load + C_out), and Ts, Tp and Te are placed at the 2 %, 50 % and 98 % crossings of the output.
* The short-circuit triangle holds the rest of the charge of the output-event window (section 3.4 of the paper).

5.2 Triangle fit
~~~~~~~~~~~~~~~~

The dQ of a triangle is not fitted. It is the integrated charge of its window, and it is negative where more charge
flows back into VDD than is drawn from it. Ts is placed at the start of the window. Tp and Te are fitted inside the
window by least squares, in which the objective is the integral over the window of the squared difference between
the triangle and the piecewise-linear current. The vertices of the triangle are merged into the sample grid, so that
both functions are linear on each segment and the integral is exact.

The objective is minimised by the bounded Powell method from one deterministic start. Tp starts at the peak of the
current in the sign of dQ. Te starts from the centroid of the current of that sign, because the centroid of a
triangle lies at (Ts + Tp + Te) / 3. The triangle must be at least 1e-6 of the window long, and Tp must lie at least
1e-6 of the window from Ts and from Te, because a vertical edge would make the objective discontinuous in the
parameters.

The fit fails when the window holds fewer than 3 samples, when dQ is zero, when no current of the sign of dQ flows in
the window, or when the minimiser reports a failure. A failed fit fails its point.

5.3 Output capacitance and charge balance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

C_out is fitted once per arc and state, at the fastest slew of the deck. The net charge left in the cell and its load
over the output window (the VDD charge less the charge returned to ground) is fitted by least squares against the
load, and C_out is the intercept divided by VDD. A negative value is kept as fitted. At least three distinct loads
are needed, so events of a rising output with fewer loads at the fastest slew (the scattered points of a gate) get no
pulses.

The short-circuit dQ of a rising output is the charge of the output-event window less the charging dQ. Its triangle
is fitted to the supply current less the charging triangle, taken on the samples of the run. The dQ of the triangles
must add up to the integrated charge of the event within 1e-12 relative.

The charging check does not use these triangles, because their charging dQ has a slope of VDD by construction. The
pulses gate takes the slope of the whole integrated charge of output-rise events against load at the fastest slew,
in runs of its own, and compares it with VDD (section 9.7). The cell reports compare the peak of the summed
triangles, taken on the samples of the run, with the peak of the simulated supply current, and the times of the two
peaks.

5.4 Pulse table
~~~~~~~~~~~~~~~

The pulse table (``build/pulses/LIB.csv``) contains the triangles of each event at each grid point, one row per
triangle. An output arc has a set of rows at each slew and load of the index. A hidden group has a set of rows at
each slew, with its related pin empty and the load held on the outputs as its load. The columns are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Column
     - Contents
   * - ``cell``
     - Full cell name.
   * - ``pin``
     - The output of an output arc, or the moving input of a hidden group.
   * - ``related_pin``
     - The related pin of an output arc. It is empty for a hidden group.
   * - ``edge``
     - The output edge of an output arc, or the input edge of a hidden group.
   * - ``when``
     - The side state of an output arc, or the states of a hidden group, as the ``when`` of the group before the
       split of section 6 (a base group keeps it here). It is empty where the group has none.
   * - ``index_1_ns``
     - Input slew (ns).
   * - ``index_2_pf``
     - Output load (pF).
   * - ``component``
     - ``differential``, ``charging`` or ``short_circuit``.
   * - ``ts_ns``, ``tp_ns``, ``te_ns``, ``tcut_ns``
     - Times of the triangle relative to the 50 % crossing of the moving pin (ns).
   * - ``dq_fc``
     - Charge of the triangle (fC).
   * - ``delay_ns``, ``slew_ns``
     - Delay and output slew of an output arc (ns). They are empty for a hidden group.

Each row set holds a whole physical event. The split of a switching edge into a base and deltas (section 6) is made
in the Liberty only, so a reader takes one row set per event: the output arc's rows for a switching event, and the
rows of the hidden group whose ``when`` holds in the state before the event for a hidden one.

The writer reads only the result files. It writes deterministically, with cells, arcs and groups sorted and a fixed
number format of six decimals, to a temporary file that is then renamed. The first lines of the file give the
command that wrote it and the units. A reader of the table refuses a missing file, a garbled header or row, and a
value that is not a finite number, and it names the line of the file.

6. Hidden-state merge and ``when``
----------------------------------

The hidden states of each pin and edge are measured at the reference slew, which is the middle slew of the index.
States whose energies there lie within 0.5 fJ of each other share one ``internal_power`` group. The states are sorted
by energy (ties by key), and a group grows while its newest member lies within 0.5 fJ of its first.

Each group is run over the whole slew index with one representative state, in one deck per moving pin. The first
hidden state of the pin and edge represents its group, so that it gives the pin capacitance (the capacitance gate
runs the same event). Other groups are represented by their middle state. The pin capacitance written is the median
over the slew index, and it can lie below the pin's other states (pending ``ucharge:history``). The reference-slew
point of each group is taken from the first phase and is not run again. The table of a merged group is the mean of
its states. The representative's energy over the slew index is shifted by the mean offset of the group's states from
the representative at the reference slew, and the dQ of each pulse is scaled to the shifted energy. When a group
followed its representative alone, the dfxtp_1 CLK rise group of D = Q = 0 and D = Q = 1 was 0.3 fJ from the state
D = Q = 1 (plain library of commit 4b858ce, ucharge review table, row "Issue 9: merged mean").

A ``when`` names only pins whose values OpenSTA 3.1 evaluates in a group related to the moving pin:

* the other input pins of the cell,
* an output of a storage cell whose function does not contain the moving pin (Q of a flip-flop is ``IQ``). An
  output whose function contains the moving pin is not named (dlclkp_2 GCLK = ``CLK&IQ`` in a CLK group), because
  OpenSTA drops such a ``when`` and weights the group by the probability of the rest of the function.

The ``when`` of a group is the simplest sum of products over these pins that holds in each state of the group and in
no state of the other groups of the same pin and edge (an exact minimum cover, with the unused input vectors as
don't-cares). The cover with the fewest terms is taken, then the one with the fewest literals, then the one whose
text (with its terms sorted) comes first, so that the ``when`` does not depend on the order of the states. The
dfxtp_1 D groups are therefore ``!CLK`` and ``CLK``, not ``(!CLK&!Q) | (!CLK&Q)``. A group whose states hold each
nameable vector of the edge gets no ``when``. Two groups that no nameable pin tells apart fail the build.

Where a switching state of the edge has the same nameable pins as a hidden state, no ``when`` can leave it out, and
the group holding that hidden state is keyed. This is the case of dlclkp_2 at a clock fall. GATE may have changed
while CLK was high, so GATE is not the latched enable, and the latch node cannot be named. The CLK fall groups are
``!GATE`` and ``GATE``. Each holds the hidden energy of latched 0 with that GATE value. The GCLK fall arc with the
same GATE value holds the switching event less that group less 1/2 C_load VDD^2, so that a tool adds the switching
event in the states with latched 1. All four states of GATE and the latched value then sum to what ngspice drew, and
the hidden and energy gates run all four. At a clock rise GATE is the latched value, so ``!GATE`` names the hidden
rise directly.

A switching edge is an edge of an input pin that switches an output in some states and not in others (the
flip-flops' CLK rise, dlclkp_2 CLK rise and fall, dfrtp_4 RESET_B fall). The groups of a switching edge are split
into a base and deltas, as in the kit's own libraries, whose clock pin carries one group without ``when``:

* The base group is the group that holds the edge's least hidden state at the reference slew (with the states merged
  with it). It is written without ``when``, so that a tool adds it on every event of the edge.
* Each other group of the edge is a delta group. It keeps its ``when`` and holds its energy less the base at each
  slew, which may be negative.
* An output arc of the edge holds the switching event less the base, less the delta group whose ``when`` holds in
  its switching state (a keyed group), and less 1/2 C_load VDD^2.

Without the split, OpenSTA 3.1 weighted the extracted dfxtp_1 CLK rise group ``(!D&!Q) | (D&Q)`` by the probability
of its condition from the pins' duties and added it on half of the clock rises of a window in which none was hidden,
on top of output arcs that already held those events (+10.34 % in that window, ucharge review table, row "Review S:
base and delta"). An edge that never switches an output keeps one group per merged set of states, because OpenSTA
then reads the same sum either way. The split exists only in the Liberty. The result files keep each group's
``when`` and whole energy, and the pulse table keys each row set by that ``when`` (section 5.4).

7. Liberty output
-----------------

7.1 Library and header
~~~~~~~~~~~~~~~~~~~~~~

The Liberty writer reads only the result files and runs no simulation. It writes deterministically, with sorted
groups, a fixed number format of ten decimals and no dates, and its first lines give the command that wrote the
file. The library is written to a temporary file that is then renamed, so that a build leaves a whole library or
none.

The library header (units, thresholds, operating conditions, driver waveform and table templates) is that of the
kit's Liberty file for the corner, as liberty-parser writes it back. liberty-parser writes numbers outside quoted
strings in their shortest form (1.8000000000 becomes 1.8) and drops comments. Quoted tables such as ``index_1`` and
``values`` are kept as written, so no value changes. The kit's file is cut at its first ``cell`` group before it is
parsed. With liberty-parser 0.0.29, parsing the whole file of the tt corner (12.8 MB) took 5.0 s and 133 MB, and
parsing the cut header took 0.03 s. The parsed header is cached per file, so that a build reads it once. A table
energy is in the square of the voltage unit times the capacitive load unit, which is pJ for the kit header. The area
of each cell is read from the kit LEF.

7.2 Energy of an event
~~~~~~~~~~~~~~~~~~~~~~

For each event, the energy that a power tool adds must equal the energy that ngspice drew. The energy of an event
is the sum of the following terms:

* the ``internal_power`` groups of the moving pin whose ``when`` holds in the state before the event,
* the output arc (``related_pin`` being the moving pin) of each switching output,
* 1/2 C_load VDD^2 for each switching output.

The input pins hold the hidden events, with one group per merged set of states, its ``when``, and only the edge
that the group holds. On a switching edge the groups are a base without ``when`` and deltas (section 6). The output
arcs hold the whole switching event less 1/2 C_load VDD^2, less the base of the edge and less a keyed delta group
whose ``when`` holds in the switching state. Output edges with one switching state need no ``when``.

7.3 Output groups with several side states
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Where an arc has several side states, each state gets one group with its ``when``, because the energies differ by
state. The ``when`` of an output group names the side inputs only, not the output, as the simplest sum of products
that tells the state from the other states of the arc. The side states of the two edges are paired by their
``when``.

OpenSTA spreads the toggles of an output over its groups and adds the mean of the rise and fall tables of each
group. A group that holds no state of an edge is therefore given a table there (a fill table), which no event adds.
For an output whose function does not contain the related pin, the fill table is the mean of the tables of the
states of that edge, each state with an equal weight, so that the groups do not depend on the order of the arcs. An
edge with one state is thus written in each group. Where the rise and fall states have different side states
(sdfxtp_2 Q on CLK), each group holds the states of one edge only and takes the mean of the other edge.

OpenSTA 3.1 weights the groups of an output by their ``when`` only where the output's function does not contain
the related pin. Where it does (dlclkp_2 GCLK = ``CLK&IQ``), OpenSTA gives each group of the output the same weight
and adds the mean of each group's rise and fall tables. A group that holds no state of an edge (the ``!GATE`` group
of GCLK at a rise, because GCLK rises only with GATE high) has a table there that no event adds. For such an output,
where the edge has one state, that table is written as the balancing table: the edge's one state plus the other edge
of the group that holds it, less the group's own other edge. Each group then has the rise and fall sum of the
steady state (GATE held high through the clock cycle), which OpenSTA adds on each GCLK cycle, and the tables of each
event are unchanged. Where such an edge has several states, the mean of its states is written. The kit power gate
does not compare fill and balancing tables, and its report names them.

7.4 Delay, transition and other attributes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The delay and transition tables of an arc are those of its slowest side state at each grid point. Where two states
are equally slow, the state that comes first by ``when`` is kept. A flip-flop's arcs are written with the timing
type ``rising_edge`` and the sense ``non_unate`` unless the description gives others for the arc (the clear arc of
dfrtp_4 is ``clear``). The arcs of other cells take both from the description.

The other attributes of a pin are written as follows:

* ``rise_capacitance`` and ``fall_capacitance`` are the medians over the slew index (section 6), and
  ``capacitance`` is their mean,
* ``max_transition`` is the last slew index value, and ``max_capacitance`` of an output is the last load index
  value,
* each leakage state has a ``leakage_power`` group whose ``when`` names each input and output, and
  ``cell_leakage_power`` is the mean over the states.

7.5 Constraint groups
~~~~~~~~~~~~~~~~~~~~~

The constraint tables of an input pin are written as ``timing`` groups, one for each timing type and related pin,
with ``violation_delay_degrade_pct`` of 10. The tables of ``setup_rising``, ``hold_rising``, ``recovery_rising`` and
``removal_rising`` use the template ``vio_3_3_1``, in which index_1 is the related pin transition and index_2 the
constrained pin transition, and so do ``setup_falling`` and ``hold_falling`` of a transparent latch. The tables of
``min_pulse_width`` use the template ``constraint_3_0_1``, in which index_1 is the transition of the pulsed pin, and
the group names the output on which the width is checked as ``related_output_pin``. Each group contains only the
edges that have a table. The recovery and removal groups of a clear therefore contain the release edge only, and its
pulse width group contains only the pulse that turns the clear on.

The ``test_cell`` group of a scan cell contains each pin with its direction, its function and its ``signal_type``,
and the storage group of ``[test_cell]`` in the cell description.

8. Constraint tables
--------------------

8.1 Tables and index
~~~~~~~~~~~~~~~~~~~~

Constraint tables (setup, hold and minimum pulse width, with recovery and removal on dfrtp_4) are indexed by the
related and constrained pin transitions. Each table kind has its own index, given in ns in the part of the
description that ``ucharge refine`` writes (``[constraints.KIND]``, with ``related_ns`` and, for two-dimensional
tables, ``constrained_ns``). The build reads these values and does not refine them. The one index value that the
build derives itself is the corner of each min_pulse_width table (section 8.4), because it differs between the plain
and extracted netlists.

``[constraints] sample`` lists the kinds that the CI sample builds, and the CI sample builds them on the plain
netlists only. Only dfxtp_1 lists kinds (setup_rising, hold_rising and min_pulse_width), so that the constraint
searches of CI stay within the time of a 2-core machine. ``ucharge lib --release`` builds each kind of each cell on
both netlist kinds into ``build/release/``, with run folders of its own, so that ``make release`` starts from an
empty cache. The CI build starts each search from the committed CI sample (``liberty/``). The release build starts
from the committed release sample (``liberty/release/``) and, at a point that sample does not hold, from the CI
sample, as described in section 8.3. A table that misses the constraint gate is left out of its library by
``[constraints.left_out]`` of the description, keyed by netlist kind, and it is listed on ``signoff/pending`` with
its measured ratio until it passes.

8.2 Constraint definition
~~~~~~~~~~~~~~~~~~~~~~~~~

One probe is one transient at a given separation. Each output of a probe is loaded with ``hold_load_pf``. A probe
passes when each output takes its expected value. Where an output switches, its delay from the edge that makes it
switch (the clock edge, the onset of a clear pulse, or the data edge of a transparent latch) must be at most 110 %
of the delay with ample margin, which is the kit's ``violation_delay_degrade_pct`` of 10. The ample-margin probe has
a separation of 5 ns. Where an output should stay still, it must not move by more than 10 % of VDD at any time in
the run, so that a runt pulse on the output of a clock gate fails the probe even though its final value is right.

Separations are taken between the scheduled 50 % crossings of the straight input ramps, as listed in the following
table.

.. list-table::
   :header-rows: 1

   * - Timing type
     - Separation
     - Expected output
   * - setup_rising
     - the data edge this far before the clock edge
     - the new data value stored
   * - hold_rising
     - the data edge this far after the clock edge
     - the old data value stored
   * - recovery_rising
     - the release of the clear this far before the clock edge
     - a stored 1
   * - removal_rising
     - the release of the clear this far after the clock edge
     - the output stays cleared
   * - setup_falling
     - the data edge this far before the closing edge of a transparent latch
     - the new data value passed to the output
   * - hold_falling
     - the data edge this far after the closing edge of a transparent latch
     - the output holds the old data value
   * - min_pulse_width
     - from the first 50 % crossing of the pulse to its second
     - the output switches

The clock gate's minimum pulse width is that of the low pulse of CLK, which opens the latch. It is searched for
both stored values. Where the pulse must store 1, GCLK follows the rise of CLK with its delay checked as above.
Where it must store 0, GCLK falls with CLK whatever the width, so the probe passes when GCLK then stays within 10 %
of VDD of ground from the start of the rise of CLK to the end of the run. The table keeps the greater of the two.

A pulse narrower than the 0 to 100 % time of its ramps does not reach the rails. The search therefore starts at that
time, and where the cell passes there, the pulse width is that time (the least full-swing pulse). Where the second
edge of a pin starts before its first edge ends, the two ramps are cut where their straight lines cross, and the pin
turns at that voltage.

The other inputs of a setup or hold probe take side values under which the constrained pin alone decides the stored
value and no clear is active at either value of the pin. The side values are found by counting through the values
of the other inputs (the clock left out) in the order of their sorted names, and the first set that qualifies is
taken, so that inputs that do not change the stored value stay at 0. One set is taken for each sense, first the set
in which the stored value follows the pin, then the set in which it takes the inverse of the pin. A pin that the
stored value can both follow and invert (a scan enable with D and SCD unequal) is therefore searched under both, and
the table keeps the greater value.

For a clear pin, the active value 0 is tried before the active value 1. Its side values are the first set under
which the pin alone turns the clear on and off and the clock would store 1 once the clear is off. A clear pulse is
searched at both clock levels. For the clock pulse of a flip-flop that must store a value v, each pin of
``next_state`` is held at v, and the other inputs take the first values in counting order that leave the clear off.
A clock pulse is searched for both stored values. The tables keep the worse of the two in both cases.

A recovery or removal probe starts with the clear active, the clock low and the side values set. This state is
reached by the two preambles listed in the following table, and each entry is searched after both. The table keeps
the greater value.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Variant
     - Preamble
     - Internal state of dfrtp_4 that it leaves
   * - 0
     - The preamble of section 2.2: the clock rises and falls while the clear is active.
     - The node between the clocked transistors of the master's clear stack (``a_639_47#``) at about 1.0 V
   * - 1
     - The clock stores 1 under the side values with the clear off, and the clear is then asserted with the clock
       low, as an asynchronous clear is used.
     - The same node at 0 V

No input drives that node in this state. It shares its charge with the master node when the clock rises, so that it
speeds the clearing of the master after variant 0 and slows it after variant 1. The search values of dfrtp_4 (plain
netlist) after each preamble are given in the following table. Neither preamble is the worse for both kinds.

.. list-table::
   :header-rows: 1

   * - Kind
     - Slews (CLK, RESET_B)
     - Variant 0
     - Variant 1
   * - removal_rising
     - 188 ps, 500 ps
     - 306.0 ps
     - 385.0 ps
   * - removal_rising
     - 10 ps, 10 ps
     - 119.5 ps
     - 182.5 ps
   * - recovery_rising
     - 10 ps, 10 ps
     - -79.5 ps
     - -101.0 ps
   * - recovery_rising
     - 1139.8 ps, 754.9 ps
     - 33.5 ps
     - 33.5 ps

With the preamble of section 2.2 alone, the first release build wrote 306 ps at CLK 188 ps and RESET_B 500 ps,
where the arcs check of signoff found the cell still storing D at a separation of 321.3 ps.

The setup and hold tables hold the probe after the preamble of section 2.2; after a latch held open since power-up,
the hold tables of dlclkp_2 and dlxtp_1 are optimistic (pending ``ucharge:history``).

A flip-flop whose ``next_state`` reads the stored value (the enable flip-flop edfxtp_1, ``(D&DE) | (IQ&!DE)``) is
handled as follows. The power-up value must not matter to the preamble, so the clock pulse of the preamble uses data
values that store the wanted value at either stored value (DE high). A pin that decides the stored value whatever is
stored (D with DE high) takes its side values as above. A pin that decides it only for one stored value (DE, which
matters only where D differs from the stored value) takes the stored value as a side value too, and the probe starts
from it. Where the right capture keeps the stored value (a setup probe of DE falling, a hold probe of DE rising),
the output must stay within 10 % of VDD to the end of the run, and the probe passes on that alone. For the clock
pulse that must store v, the data pins are held at v where that stores v from the opposite value, and otherwise the
fewest data pins are moved away from v (D low with DE high to store 0).

A transparent latch whose output does not read the clock (dlxtp_1, open while GATE is high) is checked against its
closing edge, so its timing types are setup_falling and hold_falling. Its output does not switch on that edge, so
the setup probe moves D while the latch is open and passes when Q takes the new value with a D to Q delay, taken from
the 50 % crossing of D, of at most 110 % of that delay with ample margin. Because that delay depends on the slew of
D, the ample-margin probe is run for each pair of clock and data slews. The hold probe moves D after the closing
edge and passes when Q stays within 10 % of VDD to the end of the run. The minimum pulse width is that of the open
pulse of GATE (high), for both stored values, with the delay of Q taken from the opening edge.

8.3 Constraint search
~~~~~~~~~~~~~~~~~~~~~

Each entry is searched by itself. Each open search of a cell is packed into one deck per worker a round (at least 60
transients a deck), so that one model load serves many probes. The first bracket of an entry is chosen in the
following order:

* the committed sample's value of the same cell, table and point, where the sample holds that point,
* the parallelogram rule r(i, j') + r(i', j) - r(i', j') on entries found in an earlier round, on the smallest
  parallelogram whose three other corners are known (i' < i, j' < j),
* the full bracket of 2 ns (setup and recovery from -0.7 to 1.3 ns, hold and removal from -1.3 to 0.7 ns, the
  same for the falling types of a latch, and a pulse width from the least full-swing pulse to 2 ns above it).

A value of the committed sample is taken as a start only at a point whose slews equal index values of the sample's
table within 1e-6 relative. A sample that is absent, or that does not hold the cell or its constraint tables, gives
no starts. A sample that cannot be read fails the build. The full bracket is used only for entries on the first row
or column of a table. Other entries without a sample start wait until the three other corners of a parallelogram
are found, and an entry whose parallelogram is not completed (because an entry of the first row or column gave no
value) fails the build. A minimum pulse width starts from the sample only where the sample value lies above the
full-swing floor, and its start bracket begins no lower than the floor.

A sample start v gives the bracket from v - 0.5 ps to v, one grid step. The sample was written by a search of the
same definition, so that where the cell and the method are unchanged, v passes and v - 0.5 ps fails, and the entry
is confirmed by these two probes. A parallelogram start v gives the bracket v +- max(5 % of v, 2 ps). When both ends
pass or both fail, the end nearer the threshold is kept and a new end is placed beyond it at twice the bracket
width, at most 8 times. The first new end of a sample start lies 2 max(5 % of v, 2 ps) beyond the kept end, so that
its bracket then has the width of a parallelogram start's, and such a search may widen 9 times. The lower end of
a minimum pulse width is placed no lower than the full-swing floor, whose probe has failed. This case arises
because the table keeps the greater of the two stored values, so that the sample start of the lesser can lie far
above its value. Without the limit, the release build of commit ae15a88 widened the edfxtp_1 clock pulse below the
floor to a negative width and stopped. A search that still has no pass and no fail fails with its entry named, and
the table is not written. The search then narrows the
bracket to 0.5 ps. Each round probes one point: the secant root of the degradation g(s) = delay(s) / delay_ample -
1.10 between the two ends, kept within the radius of the midpoint that the ITP method of Oliveira and Takahashi
allows, or the midpoint where no secant step is possible. The value is the passing end of the final bracket, which is
the definition and the stop of plain bisection.

The secant step uses the following rules:

* Where the same end of the bracket is replaced in two rounds in a row, the degradation of the kept end is scaled by
  the Anderson-Bjoerck factor m = 1 - g_new / g_old, in which g_old and g_new are the degradations of the replaced
  end before and after the round. Where m does not lie between 0 and 1, the factor 0.5 of the Illinois method is
  taken instead. No scaling is applied after a round that replaced the other end.
* The radius of the ITP projection is set so that the search ends within one round more than plain bisection would
  take, where the round limit allows that round, and within the rounds of plain bisection otherwise. Where no round
  is left to spare, each point is the midpoint.
* Where the failing end has no positive degradation (its output did not switch, or an output that should hold
  moved), or the passing end has no degradation, the degradation gives no sign change, and the round probes the
  midpoint.

The rounds are counted once the bracket holds a pass and a fail, and a search still wider than 0.5 ps after 14 rounds
fails. Plain bisection of a 2 ns bracket to 0.5 ps takes 12 rounds, and the other two rounds serve the points that
are moved onto the grid.

All probes of a search lie on a grid of 0.5 ps (from 0 for setup, hold, recovery and removal, and from the least
full-swing pulse for a pulse width), at least one grid step inside each end of the bracket. The value is then the
least passing grid point whatever the start. Two builds from different starts therefore write the same table, which
the ``rebuilt`` check of signoff needs.

The preamble that sets the state before the probed edges leaves 0.8 ns after each step, and the transient ends 1.5
ns (plus 15 ns per pF of the output load) after the last ramp, so a probe takes 4.5 to 10 ns (the ample-margin probe
included). The maximum time step is 5 ps. Against a 2 ps step, it moved 74 of the 112 entries of the dfxtp_1 tables
(plain netlist, 5-value index) by nothing, 36 by one grid step of 0.5 ps and 2 by 1 ps, at half the CPU time. The
ample-margin probe of a setup or hold entry is shared by all constrained slews of one related slew, because the
constrained edge lies 5 ns from the clock edge. A recovery or removal entry has one ample-margin probe per pair of
slews, because the slew of the clear's release 5 ns before the clock edge moves the delay. In dfrtp_4 (CLK 1.5 ns)
the delay with ample margin is 340.9 ps at a RESET_B slew of 10 ps and 341.3 ps at 866 ps, with a 5 ps or a 1 ps
time step. Near the recovery threshold at slow slews the degradation changes by only 0.1 % of the delay a
picosecond, so that the shared probe moved entries by up to 2 ps (73.5 ps against 71.5 ps at CLK 1.5 ns and RESET_B
866 ps). A transparent latch whose delay is taken from the data edge has one ample-margin probe per pair of slews
too (section 8.2).

8.4 Minimum pulse width and its corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The minimum pulse width is the larger of the cell's least width and the full-swing floor, which is the pulse whose
input ramps reach the rail (the 0 to 100 % time of the driver waveform at that slew, slew / 0.6 for the straight
ramps of the kit header). The kit's tables equal that floor at 0.5 and 1.5 ns. The curve has a corner at the
slew from which the floor takes over, and no spread of index values interpolates across it. The build therefore
searches the corner of each table in the same rounds as the other entries, by the bracketed secant search on the
natural log of the slew (0.5 % stop, 14 rounds at most) over the index range. A probe of the corner search passes
when the full-swing pulse passes for each variant of the entry.

The corner is inserted into the table's index with the floor as its value, unless it lies within 1 % of an index
value. The gates read the index from the written Liberty and so use the same corner. Above the corner an entry is
settled by one passing full-swing probe. Where both ends of the corner search pass, or both fail, no corner is
written, and the floor or the cell's least width holds over the whole index. Any other failure of the corner search
fails the build.

8.5 Refinement of the constraint index
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ucharge refine CELL --netlist plain extracted`` chooses the index of each constraint table kind and is run outside
CI. It starts from the kit's index of the cell (0.01, 0.5 and 1.5 ns on both axes), and a kind of which the kit has
no table takes the index of the cell's setup table (setup_rising, or setup_falling of a latch). It builds the tables
on each netlist, runs the constraint gate (section 9.10) at their unseen points and inserts the geometric midpoint
of each interval that a missed point lies in. A point on an index value of one axis inserts a value on the other
axis only. Entries already found are kept, and new entries start from the previous round's table. The
min_pulse_width corner of each netlist is found in the first round and kept in the later rounds. The rounds stop
when no point misses, after at most four rounds and at most 10 values an axis.

The command writes the index into the cell description, with the run that chose it (``chosen_by``), and a report of
each round into ``reports/refine_CELL.md``. With ``--kinds``, only the named kinds are refined, the report is written
to ``reports/refine_CELL_KINDS.md``, and the other kinds keep their index and the run that chose it. The command
exits with status 1 where points still miss.

The runs of this rule are listed in the following table. The first five were made with ``ucharge refine`` on
2026-12-23 on the code of commit 0512d9c with uncommitted changes, whose search and gate are those committed with
these indices. edfxtp_1 and dlxtp_1 were refined on the code of commit 81e2cff with uncommitted changes, as their
reports state. The minimum pulse width of dfxtp_1 passed on the kit's three values with the corner inserted. That of
dlclkp_2 was refined alone (``--kinds min_pulse_width``) after its low pulse that stores 0 was added (section 8.2),
which moved the corner to 253 ps (plain) and 340 ps (extracted) of slew.

.. list-table::
   :header-rows: 1

   * - Cell
     - Netlists
     - Rounds
     - Points in the last round
     - Misses, round 1 to last
     - Worst ratio in the last round
   * - dfxtp_1
     - plain
     - 4
     - 208
     - 41, 27, 5, 0
     - 1.000 (hold_rising and setup_rising)
   * - dlclkp_2
     - plain and extracted
     - 4
     - 203 on each
     - 28 and 25, 22 and 21, 4 and 2, 0 and 0
     - 1.000 (hold_rising)
   * - dlclkp_2, min_pulse_width
     - plain and extracted
     - 4
     - 7 on each
     - 1 and 1, 1 and 1, 0 and 1, 0 and 0
     - 0.727 plain, 0.203 extracted
   * - dfrtp_4
     - plain
     - 4
     - 297
     - 50, 36, 8, 1
     - 1.000 (setup_rising), not met (the index after round 4 is written but untested)
   * - sdfxtp_2
     - plain
     - 4
     - 552
     - 81, 48, 2, 1
     - 1.749 (hold_rising), not met (the index after round 4 is written but untested)
   * - edfxtp_1
     - plain
     - 4
     - 370
     - 57, 31, 2, 0
     - 1.000 (hold_rising)
   * - dlxtp_1
     - plain
     - 4
     - 197
     - 34, 19, 9, 0
     - 1.000 (hold_falling and setup_falling)
   * - dfrtp_4, recovery_rising and removal_rising
     - plain
     - 4
     - 74
     - 11, 8, 4, 1
     - 1.116 (recovery_rising), not met (the index after round 4 is written but untested)

dfxtp_1 was refined on the plain netlist alone, while it was left out of the extracted library. The tables of
dfrtp_4 and sdfxtp_2, and the cells edfxtp_1 and dlxtp_1, are built only by ``make release``.

The recovery_rising and removal_rising tables of dfrtp_4 were refined again alone (``--kinds
recovery_rising,removal_rising``) on the code of commit 7c3b26f, which searches them after both preambles of section
8.2 with one ample-margin probe per pair of slews. The removal table passed on the kit's index in every round. The
constraint gate on the recovery index written after round 4 missed at CLK 1139.8 ps and RESET_B 754.9 ps (table
37.31 ps, direct search 33.50 ps, ratio 1.905). The direct searches at that RESET_B slew give 44.5, 33.5 and 27.5 ps
at CLK 866, 1139.8 and 1500 ps, so the table is too coarse along the clock slew. Along the RESET_B slew it is not
(44.6 ps interpolated against 44.5 ps searched at CLK 866 ps). The rule of this section would insert a value on both
axes, and the constrained axis would then hold 11 values. The related value 1.13975 ns was therefore inserted alone.
The build and gate of both tables on that index are given in the following table.

.. list-table::
   :header-rows: 1

   * - Table
     - Index (related by constrained)
     - Points
     - Misses
     - Worst ratio
   * - recovery_rising
     - 10 by 10
     - 65
     - 0
     - 0.537
   * - removal_rising
     - 3 by 3
     - 16
     - 0
     - 1.000

9. Gates
--------

9.1 Gates and figures
~~~~~~~~~~~~~~~~~~~~~

The gates check the written models by direct ngspice runs at unseen points, or by reading them with OpenSTA or
against the kit. Each gate is run by signoff as a ``[[bench]]`` command. It reads the model header and the netlist
of signoff (``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``) for its ngspice runs, and it reads the Liberty file and,
for the pulses gate, the pulse table that ucharge wrote. The figures are printed on standard output as
``name = value`` lines, and a gate that cannot run exits non-zero. The gates and their bounds are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 22 26 34 18

   * - Gate (section)
     - Command
     - Figure
     - Bound
   * - Energy (9.4)
     - ``python -m ucharge.gates.energy``
     - ``worst_ratio``
     - 1
   * - Hidden power (9.5)
     - ``python -m ucharge.gates.hidden``
     - ``worst_error_fj``
     - 2 fJ
   * - Capacitance and leakage (9.6)
     - ``python -m ucharge.gates.caplk``
     - ``worst_error_pct``
     - 5 %
   * - Pulses (9.7)
     - ``python -m ucharge.gates.pulses``
     - ``charge_slope_error_pct`` and ``dq_energy_error_pct``
     - 2 % and 1 %
   * - Kit power (9.8)
     - ``python -m ucharge.gates.kitpower``
     - ``median_error_pct``
     - 40 % plain, 20 % extracted
   * - OpenSTA power (9.9)
     - ``python -m ucharge.gates.sta_power``
     - ``worst_error_pct``
     - 10 %
   * - Constraint (9.10)
     - ``python -m ucharge.gates.constraints``
     - ``worst_ratio`` and ``misses``
     - 1 and 0

The energy, hidden-power, kit power, capacitance, leakage and constraint bounds are limits of the ucharge
specification (section "Use cases, most important first, with their limits", use case 1, and section "Timing and the
rest of the Liberty"). The worst of a set of figures is the greatest value. Where two values are equal, the one with
the least name is reported, so that the result does not depend on the order in which the runs finish. A figure that
is not finite fails its gate.

9.2 Unseen points
~~~~~~~~~~~~~~~~~

The gates check the written tables at unseen points, which lie between the index values. A 1-D table is checked at
the geometric midpoint of each interval. A 2-D table (slew by load) is checked at the following fixed points, each
taken once and in this order:

* the midpoints of interval i on both axes, for i over the shorter axis (the diagonal),
* the last slew interval with the first load interval, and the first slew interval with the last load interval,
* the midpoint of each interval of each axis on the first, middle and last index value of the other axis (the grid
  lines), the slew intervals on the load index values before the load intervals on the slew index values.

The middle value is the one nearest the geometric centre of the axis. Where two index values lie equally near, the
lesser is taken, so the middle value of a two-value axis is its first value. An index axis must hold two or more
positive and finite values that increase, or the gate fails.

A 7 by 7 table has 44 such points. The grid lines were added because interpolation errors of opposite sign along the
two axes cancel at the centre of a cell. In a sweep of the dfxtp_1 hold table on the 5-value index (plain netlist,
ucharge review table, row "Issue 9: grid lines"), the error was 1.31 times its bound at the centre of a cell
(188 ps, 188 ps) and 3.87 times on a grid line (clock 500 ps, data 188 ps). The energy gate runs all of these
points. The constraint gate runs them where constraint tables are built.

9.3 Table lookup
~~~~~~~~~~~~~~~~

The gates and the Liberty reader look up tables as OpenSTA does. The rules below were read in the table model of
OpenSTA (``TableAxis::findAxisIndex``, ``Table1::findValue`` and ``Table2::findValue``):

* The lower index of the interval for a value x is 0 when the axis has one point or when x is at or below the first
  index value, and it is the last interval when x is at or above the last index value. Otherwise it is the largest
  index whose value does not exceed x. A point outside the table therefore uses the outermost interval on that side,
  and a point on an inner index value uses the interval that starts there.
* A one-dimensional table is interpolated linearly with the fraction dx = (x - x_l) / (x_u - x_l) and no clipping,
  so that outside the table the value is the linear extrapolation of the outermost interval.
* A two-dimensional table with both axes longer than one point is interpolated bilinearly as
  (1 - dx1)(1 - dx2) y00 + dx1 (1 - dx2) y10 + dx1 dx2 y11 + (1 - dx1) dx2 y01. The rows of the values follow
  index_1.
* A one-point axis is constant. The table is then interpolated along the other axis only, and a 1 by 1 table is its
  value.

Older OpenSTA sources compute in single precision, and the newer ``Table::findValue`` computes the fractions in
double precision. ucharge computes in double precision, and its tests compare the lookup with OpenSTA 3.1.0 (``sta``
on this machine) within 1e-4 ns. For a one-point axis, an older ``Table1::findValue`` returns the value at the lookup
point cast to an index, and the newer ``Table::findValue`` returns the first value. ucharge returns the single value,
as OpenSTA 3.1.0 did in a run made on this machine, in which a one-point ``cell_rise`` table gave the same delay at
transitions from 0.1 to 2.4 ns. OpenSTA multiplies the table value by the PVT scale factor of the library (the
``k_*`` attributes). The Liberty headers of ucharge carry no such attribute, so the factor is 1 and is not applied.

9.4 Energy gate
~~~~~~~~~~~~~~~

The energy gate simulates each event of each output arc at the unseen points of its 2-D table, in ngspice on the
netlist and models of signoff. The switching output is loaded with the load of the point, and the other outputs with
``hold_load_pf``. The simulated energy is compared with the energy that a power tool adds for the event from the
written Liberty (section 7.2). The figure of a point is the ratio of the absolute error to max(5 % of the simulated
energy, 1 fJ). The gate prints ``points`` and ``worst_ratio``.

9.5 Hidden-power gate
~~~~~~~~~~~~~~~~~~~~~

The hidden-power gate simulates each hidden state of each input pin and edge by itself, in ngspice on the netlist
and models of signoff, at the unseen slews (the geometric midpoints of the slew index). Each energy is compared with
what a power tool adds from the written Liberty, which is the sum of the input pin's ``internal_power`` groups whose
``when`` holds in that state. An inverted ``when`` counts one state twice and drops another, and fails this gate.
The figure is the worst absolute error in fJ. A cell with many hidden states is checked in one bench per moving pin
(``--pins``, section 12.3).

9.6 Capacitance and leakage gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capacitance and leakage gate simulates, for each input pin and edge, the event on which the characteriser
measures the pin capacitance. This is the first hidden state of the pin and edge, in which the outputs hold. It is
run at the unseen slews, in ngspice on the netlist and models of signoff. The charge delivered by the source of the
pin over the swing is compared with the written ``rise_capacitance`` or ``fall_capacitance``. Each leakage state is
simulated as the characteriser simulates it (section 4.4), and the result is compared with the written
``leakage_power`` whose ``when`` names that state. The error is taken in percent of the simulated value. The gate
prints ``points`` and ``worst_error_pct``, the worst absolute error.

9.7 Pulses gate
~~~~~~~~~~~~~~~

The pulses gate checks the pulse table in two ways:

* Charging slope. Each output-rise event is simulated in ngspice runs of the gate, on the netlist and models of
  signoff, at the fastest slew of the index over the whole load index. The slope of the integrated supply charge
  against load is compared with VDD (section 3.3 of the paper named in section 5.1). The charge is taken before any
  split into triangles, because a charging triangle with a dQ of VDD x (C_load + C_out) has a slope of VDD by
  construction. The figure ``charge_slope_error_pct`` is the worst over the output-rise events.
* Summed dQ. The rows of the written pulse table are grouped by event and grid point. For each group, VDD times the
  sum of the dQ of its triangles is compared with the energy that a power tool adds for that event from the written
  Liberty (section 7.2). A row of an output arc is matched to the one event of the related pin that makes the output
  edge in the side state of its ``when``. A row of a hidden group is matched to a hidden state of the group, because
  each state of a group has the group's energy. Two rows of one triangle for one event fail. The figure
  ``dq_energy_error_pct`` is the worst relative error. A unit written wrong in the table fails this check.

The count of grouped events is printed as ``events``.

9.8 Kit power gate
~~~~~~~~~~~~~~~~~~

The kit power gate compares the internal power of one cell written by ucharge with the tables of the kit for the
corner, entry by entry at the index values of the kit. The kit's Liberty is read for this comparison only, and the
power conventions are converted explicitly. The gate simulates nothing.

The kit's tables of dfxtp_1 (``sky130_fd_sc_hd__tt_025C_1v80.lib``) are summarised in the following table. Each input
pin has one ``internal_power`` group with no ``when``, and Q has one group per related pin (CLK) with no ``when``.

.. list-table::
   :header-rows: 1

   * - Table
     - Values in the kit
   * - CLK rise_power
     - About 0.018 pJ over the slew index
   * - CLK fall_power
     - About 0.023 pJ over the slew index
   * - D rise_power
     - Slightly negative (-0.0004 to -0.0007 pJ), +0.0003 pJ at the slowest slew
   * - D fall_power
     - About 0.005 pJ
   * - Q rise_power (related_pin CLK)
     - Grows with load by about 1/2 C VDD^2
   * - Q fall_power (related_pin CLK)
     - Falls with load by as much (-0.24 pJ at 0.162 pF)

The Q tables show the symmetric split, in which the tool adds 1/2 C VDD^2 per output transition as switching power
and the output arc holds the rest of the event's supply energy.

A power tool adds the group of an input pin that has no ``when`` on each edge of the pin, the switching edges
included. A kit whose sum is to equal the event's energy therefore takes the clock pin's energy out of its output
arcs. This convention was examined with runs made when the gate was written (ucharge decks, ngspice 45, tt, slew
0.1224745 ns, load 0.5 fF), on the Magic C-only extraction ``build/extracted/sky130_fd_sc_hd__dfxtp_1.spice`` and on
the plain subcircuit of the kit. Their results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Event of dfxtp_1
     - Extracted (fJ)
     - Plain (fJ)
     - Kit table (fJ)
   * - CLK rise with D = Q (hidden, two states)
     - 18.6 and 17.3
     - 6.2 and 5.9
     - 17.45 (CLK rise_power)
   * - CLK rise that makes Q rise, less 1/2 C VDD^2
     - 37.6
     - 18.7
     -
   * - The same less the matched hidden energy of 17.3 fJ
     - 20.3
     -
     - 17.44 (Q rise_power)
   * - CLK fall with D = Q
     - 23.4 and 24.7
     -
     - 22.43 (CLK fall_power)
   * - CLK fall with D different from Q
     - 40.1 and 37.0
     -
     - 22.43 (CLK fall_power)
   * - D rise and fall with CLK high
     - -0.61 and 5.24
     -
     - -0.61 and 5.35
   * - D rise and fall with CLK low
     - 12.9 and 17.1
     -
     - -0.61 and 5.35

The output arc of the kit is the event less the clock pin's hidden energy, and its tables are of an extracted layout.
The input tables of the kit match the states in which no storage node moves, not a mean over states. The mean over
hidden states used below is therefore not the kit's definition for CLK fall and D. It is kept, and the figures per
table show its effect.

ucharge writes the same structure on a switching edge (section 6): the base group without ``when`` and the output
arcs less the base. Each table of ucharge is compared with the kit's table of the same pin and edge as follows, and
the report names the comparison of each table:

* ``base``. On a switching edge, the base group is compared with the kit's input group directly. The edge must have
  exactly one group that holds every hidden state (the base, without ``when``), or the gate fails. Delta groups are
  not compared, and the report lists their ``when``. A delta whose ``when`` holds in no hidden state fails.
* ``arc``. An output arc is compared with the kit's output arc directly, with no hidden energy added or taken out.
* ``mean of N states``. On an edge that never switches an output (the flip-flops' CLK fall, D, SCD, SCE and DE,
  dfrtp_4 RESET_B rise, dlclkp_2 GATE), the mean over the N hidden states of the edge is taken of the energy of the
  one group whose ``when`` holds in each state. A state that no group or two groups hold fails.
* ``arc, mean of N side states``. Where ucharge writes one output table per switching state with its ``when``
  (dlclkp_2 GCLK fall, sdfxtp_2 Q on CLK with 4 states per edge, and dfrtp_4 Q fall on RESET_B with 4 states), the
  kit has one table with no ``when``. The ucharge value is the mean over the switching states, each taken once, of
  the one table whose ``when`` holds in that state. A switching state that no table or two tables hold fails. A table
  that holds no switching state of the edge fails as well, unless it holds a switching state of the other edge. Such
  a table is a fill table (section 7.3), which no event adds. It is not compared, and the report names it.
* Clear arc (dfrtp_4 Q fall, related_pin RESET_B, timing type ``clear``). RESET_B fall is a switching edge, so its
  base is compared with the kit's RESET_B group and the clear arc with the kit's arc, as for a clock.
* Scalar tables of the kit. A scalar table (template ``scalar``) holds one value and no index, as the dfrtp_4 Q
  ``rise_power`` related to RESET_B (0 pJ) does. Scalar tables are taken out of the kit's cell before it is read. One
  on an output edge that no event of the cell makes (no RESET_B edge makes Q rise) is added by a tool to no event,
  and ucharge writes no table there. It is listed with its value and not compared. Any other scalar table fails, and
  so does a scalar table that holds an index or more than one value.

The error of an entry is (ours - kit) / abs(kit) in percent. Where abs(kit) is below 1 fJ, the error is
(ours - kit) / 1 fJ instead. The entries are taken at the index values of the kit. The index values of ucharge must
equal those of the kit within 1e-5 relative, or the gate fails. The kit writes its output power index to 7 digits
(0.1224745 ns, 0.1620583 pF) and each other index to 6 digits (0.122474, 0.162058), as ucharge does. The ucharge
tables are interpolated at the exact values of the kit, as OpenSTA does.

The gate prints its figures on standard output as ``name = value``. They are ``entries``, ``entries_below_1fJ``,
and the ``median_error_pct`` and ``worst_error_pct`` of the absolute error, for the whole cell and for each table.
A histogram of the absolute error is printed as a short table, with bins of 0 to 5, 5 to 10, 10 to 20, 20 to 40,
40 to 80, 80 to 160 and above 160 %. Each bin includes its upper bound, and the first also includes 0. A markdown
section and a PNG are written under ``build/reports/``. The gate exits non-zero when any input cannot be read.

9.9 OpenSTA power gate
~~~~~~~~~~~~~~~~~~~~~~

The OpenSTA power gate checks what OpenSTA makes of the written power tables. Each cell that has a case is simulated
alone in ngspice on the netlist and models of signoff, with a 5 ns clock, 50 ps transitions (20 % to 80 %) and 5 fF
on each output. The same activity is written as a VCD, and OpenSTA reads the Liberty, a one-instance Verilog netlist
and the VCD (``read_liberty``, ``read_verilog``, ``read_vcd``, ``report_power``). The cases are listed in the
following table. Each window is 8 clock cycles long, and the other inputs are held inactive (RESET_B high on
dfrtp_4, SCE and SCD low on sdfxtp_2, DE high on edfxtp_1).

.. list-table::
   :header-rows: 1

   * - Cell
     - First window
     - Second window
   * - dlclkp_2
     - ``gate_off``: CLK toggles, GATE low
     - ``gate_on``: CLK toggles, GATE high
   * - dfxtp_1, dfrtp_4, sdfxtp_2, edfxtp_1, dlxtp_1
     - ``d_eq_q``: the clock (GATE on dlxtp_1) toggles, D held equal to Q
     - ``d_toggle``: D toggles every cycle, a quarter period after the clock fall

Each case starts with a preamble of 2 clock cycles that sets a known state. It is followed by the first window, a
lead-in of 2 cycles with the pattern of the second window, and the second window. The value of each pin in a cycle is
the value that it holds at the clock rise. The VCD is made from the function of the cell, with each input change at
the threshold crossing of its ramp and each output change 0.3 ns after the input change that causes it. It is made
from both stored values at power-up, and the two VCDs of each window must be equal, which shows that the preamble
sets one state. The VCD of a window holds, at time 0, the value of each signal just before the window, and then each
change from the start to the end of the window. A change on either edge of the window belongs to the window. The
stimuli, VCDs, Verilog and Tcl are committed in ``tests/cases/sta_power_gate/`` and written by
``python -m ucharge.gates.sta_power --write-cases tests/cases/sta_power_gate``.

The ngspice figure is the supply charge of the window (VPWR and VPB) times VDD over the window's length. The deck is
run in a separate folder with one thread. A non-zero exit of ngspice, an error line in its log or a raw file that
fails the checks of section 3.3 fails the gate. Each signal of the VCD is compared with the threshold crossings of
its ngspice waveform, and the following conditions must hold:

* the initial values are equal,
* the VCD has as many changes as the waveform has crossings,
* each change lies within 0.5 ns of its crossing and has the same new value.

OpenSTA runs the committed script of the cell, which reads the Liberty named by ``UCHARGE_STA_LIB``. For each window
it reads the VCD and prints the activity annotation report and both power reports (``report_power`` and
``report_power -instances``) to 8 digits. A run fails when ``sta`` is not found, when it exits non-zero or when it
prints a line that starts with Error or Warning. Each pin must be annotated from the VCD. The power reports are read
in watts. Each row must add up (internal plus switching plus leakage equals total) within half a unit in the last
printed digit of each of its figures plus four single-precision rounding steps of its largest figure, because
OpenSTA sums its power in single precision. The Total line must equal the sum of the group rows in each column within
the same kind of tolerance.

The figure is the worst absolute error of OpenSTA's total power of the instance against ngspice over the windows.

The reading of the power tables by OpenSTA 3.1.0 was found from its ``report_power`` on a made-up flip-flop in a
one-flop design, over cases of clock period and transition, D transition and activity, and Q load. The figures
computed by the following rules agreed with ``report_power`` to 1e-6 relative, and the rules match the functions
``findInputInternalPower``, ``findOutputInternalPower``, ``findSwitchingPower`` and ``findActivity`` of OpenSTA's
power code:

* A table energy is in the square of the voltage unit times the capacitive load unit, which is pJ (V^2 x pF) for
  the kit header.
* The activity density is the number of transitions per time unit, rising and falling together. A clock pin makes
  2 transitions per period, and the output Q of a flip-flop takes the density of D, at most 1 per period.
* The internal power of a pin is the mean of its ``rise_power`` and ``fall_power`` times its density. Half of the
  transitions are therefore counted at the ``rise_power`` energy and half at the ``fall_power`` energy. Each table
  is looked up at the pin's transition time of that edge.
* The internal power of the output pin (related_pin CLK) is looked up at the transition time of CLK and the load of
  Q, and it is counted at the density of Q, not of the clock.
* The switching power is 1/2 C_load VDD^2 times the density of Q, and the leakage is ``cell_leakage_power`` in
  ``leakage_power_unit``.

A table written in fJ therefore misses by a factor of 1000, and a table that holds the energy of both edges misses by
a factor of 2. The test of this reading compares within 1 %, which rules out both and also the reading of
``rise_power`` alone for each transition.

OpenSTA 3.1 weights each ``when`` by the probability of its condition from the duties of its pins, taken as
independent. Where the state at each edge differs from that average, OpenSTA's figure differs from the tables added
event by event. With one group per hidden state on the dfxtp_1 CLK rise, half of the clock rises of the ``d_toggle``
window were weighted as hidden although none is, and the window of dfxtp_1 on the extracted netlist was 10.34 % over
ngspice (gate run on the extracted build of the code of commit 5d9c2b7). With the base-and-delta split of section 6
the window is +0.17 % and the ``d_eq_q`` window +0.05 % (CI of commit 5165f77 on 2 cores). Correlated data and
outputs still move OpenSTA's figure on edges that never switch an output, and ``reports/opensta_power.md`` gives a
quiet-data window for that.

9.10 Constraint gate
~~~~~~~~~~~~~~~~~~~~

The constraint gate reads each constraint table of a cell from the written Liberty, with the index written there,
and takes its unseen points by the rule of section 9.2 (two-dimensional tables) or the geometric midpoint of each
interval (min_pulse_width). A table that the cell description calls for and the written Liberty lacks fails the
gate. At each point the table value v is checked by a tolerance bracket. Its ends are the values below and above v
whose error against v is max(5 %, 2 ps) of the end itself, so that a threshold found between them is within the
bound.

A point passes when each variant of the entry passes at the upper end and one at least fails at the lower end, which
proves the bound in two probes. Three more halvings of the bracket give the printed estimate and ratio. A pulse
narrower than the full swing fails by the definition and is not simulated. A point whose ends do not split in this
way is a miss. It is searched from the table value (section 8.3), and its measured value and ratio are printed. The
gate prints ``points``, ``misses``, ``transients`` and ``worst_ratio``. It runs as one signoff bench per group of
table kinds (setup, hold, recovery and removal, and minimum pulse width).

9.11 OpenSTA setup and hold check
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The setup and hold tables are also checked as OpenSTA reads them, on a design of two dfxtp_1 flip-flops in series on
one clock (u1 driving u2). The case is committed in ``tests/cases/sta_checks/`` and is listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Clock
     - 2 ns period, ``set_clock_transition`` of 0.08 ns
   * - Inputs
     - ``set_input_transition`` of 0.08 ns on clk and d, input delay of 0.3 ns on d
   * - Output
     - Output delay of 0.3 ns and a load of 5 fF on q
   * - Checks
     - Setup (max path) and hold (min path) at u2/D

An ideal clock's pins take the clock's own slew in delay and check calculation, not the input transition of its
port, so both are set to one value. The reports end at u2/D, because the worst setup path of the design ends at q.
For each check, the script prints the report of ``report_checks`` with four decimals and a record of OpenSTA's values
at full precision (the margin, which is the library setup or hold time, the clock and data edges, the clock slew and
the slew of D).

The margin is compared with the table of the written Liberty, interpolated at the same slews (the ``rise_constraint``
table where D rises, and the ``fall_constraint`` table where it falls). The two must agree within 0.01 ps plus 0.1 %
of the table value. The report must agree with the record within half of its last digit, with the setup margin
printed as a negative delay of the required time. A warning or error line in the output of OpenSTA, a line that is
not parsed, or a missing section, record or report line fails the check.

The check is run by ``python -m ucharge.stacheck --lib LIB``, which exits with status 1 where a check differs from
its table, and by the test command on the committed plain sample.

10. OpenSTA power of a gated shift register
-------------------------------------------

The study ``scripts/opensta_power.py`` simulates a 4-bit shift register of dfxtp_1, clocked through one dlclkp_2, in
ngspice and compares the supply power with the Liberty added event by event and with OpenSTA ``report_power``. Its
report (``reports/opensta_power.md``) lists the stimulus and the runs.

The transitions of the design are found by a logic walk. The walk starts from the net values at the operating point
of the ngspice run and applies the input changes at the times their ramps cross the input threshold. Each output
change is placed 1 ps after the change that caused it, which only orders the changes. For each edge of an instance
input, the walk records the state of the instance (its inputs and outputs before the edge) and the outputs that
switch. An input that moves while an output of its instance is still changing is an error, except where that output
change is due at the same time, as the D and Q of a shift stage are.

Each change of the walk is timed by the ngspice crossing of its net that stands at the same place in the order of
that net's crossings. Inputs are crossed at the input threshold and the other nets at the output threshold. The run
is rejected when the crossings of a net differ in count or direction from the changes of the walk, or when an output
crossing does not follow the crossing of its cause within a quarter of the period. A crossing within 0.25 ns of a
window boundary is also rejected, so that each transition lies clearly inside or outside a window.

The Liberty energy of an event is the sum of three kinds of terms:

* the ``internal_power`` groups of the moving pin that have no related pin and whose ``when`` holds, looked up at the
  slew of the edge,
* the output groups whose related pin is the moving pin and whose ``when`` holds, looked up for each switching output
  at the slew and at the load of its net,
* 1/2 C VDD^2 for each switching output.

The load of a net is the Liberty capacitance of its load pins, plus 5 fF on the port Q. The leakage of an instance in
a window is the ``leakage_power`` of each state held in the window times the time it is held. The power of a state is
the sum of the ``leakage_power`` groups whose ``when`` holds in it, and a state that no group covers is an error.
After an input change that moves outputs of the instance, the instance is taken to hold its earlier state until the
last of those outputs has moved.

OpenSTA's power per ``internal_power`` group is read from the trace of ``sta::set_debug power 2`` in the format of
OpenSTA 3.1. For each group the trace gives the ``when``, the transition density (converted from transitions per ns
to transitions per second), the duty, the energy and the power, and for an output group also its related pin and
its weight. Each traced group must be the Liberty group at the same place, with the same related pin and a ``when``
of the same Boolean function. The traced groups of an instance must sum to its internal power in ``report_power``
within 0.5 % of the sum of their absolute values, because the trace prints three digits per group.

The transitions that each group covers are counted per edge. An input group covers the transitions of its pin whose
state satisfies its ``when``. An output group covers the transitions of its output that its related pin makes while
its ``when`` holds. The difference of OpenSTA from the Liberty added event by event is split into four parts, which
sum to it:

* The group weights part is, for each group, OpenSTA's power less its energy per transition times the rate of the
  transitions that the group covers.
* The group energies part is that rate times the difference of OpenSTA's energy per transition from the mean Liberty
  energy of the covered transitions. It is given separately for groups whose covered transitions are half rises and
  half falls and for the other groups, and the rounding of the traced group powers is added to it.
* The switching part is OpenSTA's switching power less that of the Liberty.
* The leakage part is OpenSTA's leakage power less that of the Liberty.

11. Reports and test cases
--------------------------

11.1 Reports
~~~~~~~~~~~~

``ucharge report`` writes a short markdown report per cell (``reports/CELL.md``). It is made from the result files
(``build/results/LIB/CELL.json``), the signoff reports (``build/signoff/NAME/report.json``) and the kit power
comparison of the built Liberty, which the report runs and which simulates nothing. A cell has a section for each
netlist kind whose signoff configuration lists it. Each figure names the run that made it, and the first lines of
each report give the command that made it.

The hidden-power part of a report lists, for each moving pin and edge, the hidden states measured before the merge
and the groups after it, followed by each group as written with its reference energies. The report fails where a
hidden state is in no group or in two groups, or where a group holds a state that has no reference energy.

``ucharge report`` also writes a sample of the pulse table of the plain library (``reports/pulses_CELL_sample.csv``).
The sample holds the header lines of the table and the output-rise arc of the first cell of the configuration at the
first, middle and last values of the slew and load index, which gives three slews by three loads.

11.2 Test cases cut from a build
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Some test cases are cut from a plain build by ``tests/cases/refresh.py``, which is run from the root of the project
after ``make lib``. The results of dfxtp_1 and dlclkp_2 are copied unchanged into ``tests/cases/core/``. The rows of
dfxtp_1 in the plain pulse table at the first, fourth and seventh slew and, on output arcs, at the first, fourth and
seventh load are copied unchanged into ``tests/cases/gates/pulses_dfxtp_1_plain_cut.csv``. The committed Liberty
samples in ``liberty/`` must come from the same build, because the tests read both together.

11.3 CI logs and profile
~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` runs five stages (install, tests, build_plain, build_extracted and signoff). The signoff stage runs the
plain and the extracted configuration at the same time, because the short extracted run fills the cores that the
tails of the plain run leave idle, and each run writes its own log (``build/ci/signoff_plain.log`` and
``build/ci/signoff_extracted.log``). ``.ci/run`` copies the output of each stage to ``build/ci/STAGE.log`` and writes
the wall time, the CPU time and the exit code of each stage to ``build/ci/stages.tsv``, together with the commit and
the number of cores in ``build/ci/run.txt``. The CPU time of a stage is that of every process the stage waited for,
read from the shell's own child times in ``/proc``.

Each deck prints one line when it ends, which gives its kind (``arc``, ``hidden``, ``leakage``, ``constraint``,
``capacitance``), its title, its transients, its failed points and its wall and ngspice CPU seconds, or ``cached``.
A constraint search prints its wall time, rounds, transients and decks for each cell.

``ucharge bench --ci BUILD LABEL`` adds the profile of a CI run to the bench report. It reads the logs above and
signoff's folders of the same run (``build/signoff/NAME``): the seconds of each check from ``report.json``, and for
each bench and each fault step the wall time from the start of the command (its ``.cmd`` file) to the last write of
its log, and the decks printed in that log. The report gives the stage times against the stage budgets of a 2-core
machine, the decks of the build by kind, the benches longest first and the faults. A second ``--ci`` adds another
run's stage times, and ``--before BUILD OUTPUT LABEL`` compares the stages, benches and faults with a run made before
these logs existed, whose stage times are read from its printed output. The runs after the first give their stage
times only. A line that starts as a deck line, a stage line or a constraint time line and does not parse fails the
report, and so does a deck line merged with other output, a missing log or a missing report.

12. Sign-off configurations
---------------------------

12.1 Configurations
~~~~~~~~~~~~~~~~~~~

The signoff configurations (``signoff/sky130hd_plain.toml`` and ``signoff/sky130hd_extracted.toml`` of the CI
sample, ``signoff/sky130hd_release.toml`` and ``signoff/sky130hd_release_extracted.toml`` of ``make release``) are
generated by ``scripts/signoff_configs.py``, which must be run from the root of the project. The cell lists and the
benches of each cell are written from the lists in that script, with one constraint bench per table group, and each
configuration includes its locked limits. The release configurations read ``build/release/`` and hold the constraint
gates of each table kind. The plain release configuration also holds edfxtp_1 and dlxtp_1, which the CI sample
leaves out for its time on 2 cores, and ``ucharge lib --release`` builds the cells of the release configuration. The
extracted release configuration includes the locked extracted limits.

The commands of the configurations run through ``scripts/py``. This wrapper runs the Python of the venv with the
``src/`` folder of its copy first on the path. A fault copy therefore runs the sources of the copy, patched where the
fault requires, and not those from which the venv was installed.

12.2 Cells left out
~~~~~~~~~~~~~~~~~~~

A cell whose model misses a gate is left out of a library by its description (``[left_out]``, keyed by netlist
kind, with the gate it misses). The build neither characterises nor writes it for that library, and the
configuration keeps it in its cell list without benches, so that signoff's ``present`` check names it. The cell
stands on ``signoff/pending`` with its measured error until it passes.

12.3 Bench minutes
~~~~~~~~~~~~~~~~~~

The minutes of a bench are estimated from its count of transients at 2 s per transient at one worker. A transient
was measured at 0.6 to 0.9 s at one worker, model loading included. The transients of a bench are counted as
follows:

* The energy bench counts two transients for each switching event at each unseen point, which covers the event runs
  and the reference runs (one reference run per state and load). A cell whose output arcs have several related pins
  (dfrtp_4: CLK and RESET_B) gets one energy bench per related pin (``--pins``), so that a fault that damages the
  arcs of one pin runs only that pin's bench in its copy.
* The constraint bench counts 14 transients for each unseen point of each search variant (an ample probe, the two
  ends of the tolerance bracket, three halvings and a search of up to 8 transients where a point misses). A
  min_pulse_width table counts one point more for its corner.
* The hidden-power bench counts each hidden state at each unseen slew, plus one reference run per state.

A bench is given at least 3 minutes, and a hidden-power bench at least 6 minutes. A cell with more than 40 hidden
states gets one hidden-power bench per moving pin, to stay within the bench time-out.

12.4 Planted faults
~~~~~~~~~~~~~~~~~~~

The planted faults are built by signoff in a copy of the project. A fault is either a patch, whose build rewrites the
Liberty and the pulse table from the cached results (``ucharge write``) and runs no simulation, or a build step that
damages the netlist of the copy and characterises again only the arcs that it names. The faults of the plain
configuration are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Fault
     - Change
     - Figure that must fail
   * - ``dq_unit_pc``
     - Patch: dQ written in pC while the header of the pulse table says fC.
     - ``dq_energy_dfxtp_1``
   * - ``when_inverted``
     - Patch: the ``when`` of the first hidden-power group of the clock pin written inverted.
     - ``hidden_dfxtp_1``
   * - ``swapped_clock_power``
     - Patch: the rise and fall power tables of the sdfxtp_2 clock pin swapped.
     - ``hidden_sdfxtp_2_CLK``
   * - ``clock_inverter_length``
     - Build step: the channel length of the first clock inverter of dfrtp_4 (X22 and X24) doubled from 0.15 um to
       0.3 um in a copy of the staged plain netlist.
     - ``energy_dfrtp_4_CLK``

The build step of ``clock_inverter_length`` runs the two CLK->Q decks of the build again on the edited netlist. The
new arcs replace those of the cached result, each with its keyed hidden energy taken from the hidden groups of that
result, and the Liberty and the pulse table are written from the results. The Liberty that results must fail the
energy gate of dfrtp_4 at its CLK->Q events. Signoff runs in the fault copy only the bench of the figure
that must fail, which is the energy bench of the CLK arcs (two decks), not the four RESET_B decks as well.

Characterisation method
=======================

1. Design
---------

ucharge characterises sequential cells of sky130_fd_sc_hd in ngspice. Each cell is described in a TOML file, and
the events to be simulated are derived from that description. The decks of a cell are planned at a corner, run and
measured, and the measured tables are assembled into one result file per cell (``build/results/LIB/CELL.json``).
The Liberty writer, the pulse table writer and the reports read only that file, so a change in a writer runs no
simulation. All quantities are measured in SI units.

2. Cell descriptions
--------------------

2.1 Contents
~~~~~~~~~~~~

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

The functions, the storage group and ``when`` conditions are Liberty boolean expressions. The following operators
are accepted:

* ``!`` and a trailing ``'`` (not),
* ``&``, ``*`` and juxtaposition (and),
* ``|`` and ``+`` (or),
* ``^`` (exclusive or),
* parentheses and the constants 0 and 1.

2.2 Index values
~~~~~~~~~~~~~~~~

The slew and load index values are those of the kit for the corner. In events where an output holds (hidden power
and pin capacitance), the output is loaded with the smallest load index (``hold_load_pf``).

Each constraint table kind has its own index, given in ns in the part of the description that ``ucharge refine``
writes (``[constraints.KIND]``, with ``related_ns`` and, for two-dimensional tables, ``constrained_ns``). The build
reads these values and never refines them. The one index value that the build derives itself is the corner of each
min_pulse_width table (section 2.6), because it differs between the plain and extracted netlists.

2.3 Constraint tables
~~~~~~~~~~~~~~~~~~~~~

Constraint tables (setup, hold and minimum pulse width, with recovery and removal on dfrtp_4) are indexed by the
related and constrained pin transitions. ``[constraints] sample`` lists the kinds that the CI sample builds, and
``ucharge lib --release`` builds every kind of every cell into ``build/release/``, with run folders of its own.
Both start each search from the committed sample of the same library (``liberty/`` and ``liberty/release/``), as
described in section 2.5. A table that misses the constraint gate is left out of its library and listed on
``signoff/pending`` with its measured ratio until it passes.

2.4 Constraint definition
~~~~~~~~~~~~~~~~~~~~~~~~~

A probe passes when every output takes its expected value. Where an output switches, its delay from the edge that
makes it switch (the clock edge, or the onset of a clear pulse) must be at most 110 % of the delay with ample margin,
which is the kit's ``violation_delay_degrade_pct`` of 10. Where an output should stay still, it must never move by
more than 10 % of VDD at any time in the run, so that a runt pulse on the output of a clock gate fails the probe
even though its final value is right.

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
   * - min_pulse_width
     - from the first 50 % crossing of the pulse to its second
     - the output switches

The clock gate's minimum pulse width is that of the low pulse of CLK, which opens the latch. It is searched for
both stored values. Where the pulse must store 1, GCLK follows the rise of CLK with its delay checked as above.
Where it must store 0, GCLK falls with CLK whatever the width, so the probe passes when GCLK then stays within 10 %
of VDD of ground from the start of the rise of CLK to the end of the run. The table keeps the greater of the two.

A pulse narrower than the 0 to 100 % time of its ramps never reaches the rails. The search therefore starts at that
time, and where the cell passes there the pulse width is that time (the least full-swing pulse).

The other inputs of a setup or hold probe take side values under which the constrained pin alone decides the stored
value and no clear is active. A pin that the stored value can both follow and invert (a scan enable with D and SCD
unequal) is searched under both, and the table keeps the greater value. The same rule keeps the worse of the two
captured values of a clock pulse and of the two clock levels of a clear pulse.

2.5 Constraint search
~~~~~~~~~~~~~~~~~~~~~

One probe is one transient at a given separation. Every open search of a cell is packed into one deck per worker
a round (at least 60 transients a deck), so that one model load serves many probes. Each entry is searched by
itself, and its first bracket is chosen in the following order:

* the committed sample's value of the same cell, table and point, where the sample holds that point,
* the parallelogram rule r(i, j') + r(i', j) - r(i', j') on entries found in an earlier round, on the smallest
  parallelogram whose three other corners are known (i' < i, j' < j),
* the full bracket of 2 ns (setup and recovery from -0.7 to 1.3 ns, hold and removal from -1.3 to 0.7 ns; a pulse
  width from the least full-swing pulse to 2 ns above it).

A start value v gives the bracket v +- max(5 % of v, 2 ps). When both ends pass or both fail, the known end is kept
and the other moves out by twice the width, at most 8 times; a search that still has no pass and no fail fails with
its entry named, and the table is not written. The search then narrows the bracket to 0.5 ps. Each round probes one
point: the secant root of the degradation g(s) = delay(s) / delay_ample - 1.10 between the two ends, with the
Anderson-Bjoerck scaling where the same end is replaced twice, kept within the radius of the midpoint that the ITP
method of Oliveira and Takahashi allows, or the midpoint where no secant step is possible. The value is the passing
end of the final bracket, which is the definition and the stop of plain bisection. A search still wider than
0.5 ps after 12 rounds fails.

All probes of a search lie on a grid of 0.5 ps (from 0 for setup, hold, recovery and removal, from the least
full-swing pulse for a pulse width), so that the value is the least passing grid point whatever the start. Two
builds from different starts therefore write the same table, which the ``rebuilt`` check of signoff needs.

The preamble that sets the state before the probed edges leaves 0.8 ns after each step, and the transient ends
1.5 ns after the last ramp, so a probe takes 4.5 to 10 ns (the ample-margin probe of 5 ns separation included).
The maximum time step is 5 ps. On the 112 entries of the dfxtp_1 tables (plain netlist, 5-value index) it moved 74
entries by nothing, 36 by one grid step of 0.5 ps and 2 by 1 ps against a 2 ps step, at half the CPU time. The
ample-margin probe of a setup, hold, recovery or removal entry is shared by all constrained slews of one related
slew, because the constrained edge lies 5 ns from the clock edge and its slew does not change the delay.

2.6 Minimum pulse width and its corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The minimum pulse width is the larger of the cell's least width and the full-swing floor, which is the pulse whose
input ramps reach the rail (the 0 to 100 % time of the driver waveform at that slew, slew / 0.6 for the straight
ramps of the kit header). The kit's own tables equal that floor at 0.5 and 1.5 ns. The curve has a corner at the
slew from which the floor takes over, and no spread of index values interpolates across it. The build therefore
searches the corner of each table in the same rounds as the other entries, by the bracketed secant search on the
natural log of the slew (0.5 % stop, 14 rounds at most) over the index range, where a probe passes when the
full-swing pulse passes for every variant of the entry. The corner is inserted into the table's index with the
floor as its value, unless it lies within 1 % of an index value. The gates read the index from the written Liberty
and so use the same corner. Above the corner an entry is settled by one passing full-swing probe.

2.7 Refinement of the constraint index
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``ucharge refine CELL --netlist plain extracted`` chooses the index of each constraint table kind and is run
outside CI. It starts from the kit's index of the cell (0.01, 0.5 and 1.5 ns on both axes), builds the tables on
each netlist, runs the constraint gate (section 8.4) at their unseen points and inserts the geometric midpoint of
each interval that a missed point lies in. A point on an index value of one axis inserts a value on the other axis
only. Entries already found are kept, and new entries start from the previous round's table. The rounds stop when
no point misses, after at most four rounds and at most 10 values an axis. The command writes the index into the
cell description, with the run that chose it, and a report of every round into ``reports/refine_CELL.md``.

The runs of this rule are listed in the following table (``ucharge refine`` on 2026-12-23, on the code of commit
0512d9c with the uncommitted changes of issue 10, whose search and gate are those committed with these indices).
The minimum pulse width of dfxtp_1 passed on the kit's three values with the corner inserted. That of dlclkp_2 was
refined alone (``--kinds min_pulse_width``) after its low pulse that stores 0 was added (section 2.4), which moved
the corner to 253 ps (plain) and 340 ps (extracted) of slew.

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
     - 1.000 (setup_rising); not met, the index after round 4 is written but untested
   * - sdfxtp_2
     - plain
     - 4
     - 552
     - 81, 48, 2, 1
     - 1.749 (hold_rising); not met, the index after round 4 is written but untested

dfxtp_1 was refined on the plain netlist alone, because it is left out of the extracted library. The tables of
dfrtp_4 and sdfxtp_2 are built only by ``make release``, which has not been run to its end.

3. Events and states
--------------------

An event is an edge of one input pin in one state. The state holds the value of each other input and the stored
value before the edge. All edges of all inputs are derived in all steady states. A state in which a transparent
latch stores a value other than its data, or in which an active clear has not cleared the flip-flop, is not steady
and is left out. An event whose outputs all hold is hidden power. An event that switches an output belongs to the
arc of that output.

Each state is reached from any power-up state by a preamble of input changes that are applied one step apart.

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
baseline. The baseline is the mean current over a quiet stretch just before the event.

For each state and set of loads, a reference run is made with the preamble of the events and no event. It lasts as
long as the longest event run that it serves. The supply, ground and source currents of the reference run are
interpolated onto the time axis of the event run and subtracted sample by sample. The slow tails of the preamble's
edges and the leakage then drop out. On dfxtp_1 these tails are hundreds of nA that decay over nanoseconds. The
difference must be quiet over the stretch before the event, within 0.1 % of the event's peak.

The pin capacitance is the charge delivered by the source of the moving pin over the event, divided by the swing.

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
energy gate.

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

Each state is held for 1 ms after its preamble, and gear steps of up to 100 us reach the DC state. The leakage is
averaged over the last 300 us, because the tails of the preamble decay over about 100 us. The means of the two
halves of that stretch must agree within 1 %, and each output must lie within 10 % of VDD of its value in the state.

5. Supply-current pulses
------------------------

The pulses follow sections 3.2 to 3.4 of the paper "Time-Domain Current Waveform Simulation for CMOS VLSI Circuits
Using Charge-Based Model". Each event gets up to three triangles, each with Ts, Tp, Te, Tcut and dQ. The triangles
are fitted per deck once all points of the deck are measured, and their times are given relative to the 50 %
crossing of the moving pin. The three triangles are:

* The differential triangle holds the charge of the input-event window. Ts is placed at the start of the ramp, and
  Tp and Te are fitted to the measured supply current over the whole window. They are not tied to the end of the
  input ramp, because a triangle squeezed into a 17 ps clock ramp has a peak ten times too high where the flip-flop
  switches for about 200 ps (ucharge review table, second review, case 2).
* The charging triangle exists for a rising output only. Its dQ is VDD x (C_load + C_out), and Ts, Tp and Te are
  placed at the 2 %, 50 % and 98 % crossings of the output.
* The short-circuit triangle holds the rest of the charge of the output-event window. It is fitted to the supply
  current less the charging triangle.

C_out is fitted once per arc and state, at the fastest slew of the deck. The net charge left in the cell and its load
over the output window (the VDD charge less the charge returned to ground) is fitted by least squares against the
load, and C_out is the intercept divided by VDD. A negative value is reported as fitted. At least three distinct
loads are needed, so events of a rising output with fewer loads at the fastest slew (the scattered points of a gate)
get no pulses. The dQ of the triangles must add up to the integrated charge of the event.

The charging check does not use these triangles, because their charging dQ has a slope of VDD by construction. The
pulses gate takes the slope of the whole integrated charge of output-rise events against load at the fastest slew,
in its own runs, and compares it with VDD.

6. Hidden-state merge and ``when``
----------------------------------

The hidden states of each pin and edge are measured at the reference slew, which is the middle slew of the index.
States whose energies there lie within 0.5 fJ of each other share one ``internal_power`` group. The states are sorted
by energy (ties by key), and a group grows while its newest member lies within 0.5 fJ of its first.

Each group is run over the whole slew index with one representative state. The first hidden state of the pin and
edge represents its group, so that it gives the pin capacitance (the capacitance gate runs the same event). Other
groups are represented by their middle state. The pin capacitance written is the median over the slew index. The
reference-slew point of each group is taken from the first phase and is not run again. The table of a merged group
is the mean of its states: the representative's energy over the slew index is shifted by the mean offset of the
group's states from the representative at the reference slew, and the dQ of each pulse is scaled to the shifted
energy. When a group followed its representative alone, the dfxtp_1 CLK rise group of D = Q = 0 and D = Q = 1 was
0.3 fJ from the state D = Q = 1 (plain library of commit 4b858ce, as measured for issue 9 of the project's tracker).

A ``when`` names only pins whose values OpenSTA 3.1 evaluates in a group related to the moving pin:

* the other input pins of the cell,
* an output of a storage cell whose function does not contain the moving pin (Q of a flip-flop is ``IQ``). An
  output whose function contains the moving pin is not named (dlclkp_2 GCLK = ``CLK&IQ`` in a CLK group), because
  OpenSTA drops such a ``when`` and weights the group by the probability of the rest of the function.

The ``when`` of a group is the simplest sum of products over these pins that holds in every state of the group and
in no state of the other groups of the same pin and edge (an exact minimum cover, with the unused input vectors as
don't-cares). The dfxtp_1 D groups are therefore ``!CLK`` and ``CLK``, not ``(!CLK&!Q) | (!CLK&Q)``. A group whose
states hold every nameable vector of the edge gets no ``when``. Two groups that no nameable pin tells apart fail
the build.

Where a switching state of the edge has the same nameable pins as a hidden state, no ``when`` can leave it out, and
the group holding that hidden state is keyed. This is the case of dlclkp_2 at a clock fall. GATE may have changed
while CLK was high, so GATE is not the latched enable, and the latch node cannot be named. The CLK fall groups are
``!GATE`` and ``GATE``. Each holds the hidden energy of latched 0 with that GATE value. The GCLK fall arc with the
same GATE value holds the switching event less that group less 1/2 C_load VDD^2, so that a tool adds the switching
event in the states with latched 1. All four states of GATE and the latched value then sum to what ngspice drew, and
the hidden and energy gates run all four. At a clock rise GATE is the latched value, so ``!GATE`` names the hidden
rise directly.

7. Liberty output
-----------------

The Liberty writer reads only the assembled results and runs no simulation. It writes deterministically, with
sorted groups, a fixed number format and no dates. The library is written to a temporary file that is then renamed,
so that a build leaves a whole library or none.

For each event, the energy that a power tool adds must equal the energy that ngspice drew. The energy of an event
is the sum of the following terms:

* the ``internal_power`` groups of the moving pin whose ``when`` holds in the state before the event,
* the output arc (``related_pin`` being the moving pin) of each switching output,
* 1/2 C_load VDD^2 for each switching output.

The output arcs therefore hold the whole switching event less 1/2 C_load VDD^2. The input pins hold the hidden
events, with one group per merged set of states, its ``when``, and only the edge that the group holds. An output arc
leaves out the energy of a keyed group (section 6) whose ``when`` holds in its switching state. Output edges with one
switching state need no ``when``. Where an arc has several side states, each state gets one group with its ``when``,
because the energies differ by state. The ``when`` of an output group names the side inputs only, never the output,
as the simplest sum of products that tells the state from the other states of the arc. The side states of the two
edges are paired by their ``when``, and an edge with one state is written in every group.

OpenSTA 3.1 weights the groups of an output by their ``when`` only where the output's function does not contain
the related pin. Where it does (dlclkp_2 GCLK = ``CLK&IQ``), OpenSTA gives every group of the output the same
weight and adds the mean of each group's rise and fall tables. A group that holds no state of an edge (the
``!GATE`` group of GCLK at a rise, because GCLK rises only with GATE high) has a table there that no event adds.
For such an output, that table is written as the balancing table: the edge's one state plus the other edge of the
group that holds it, less the group's own other edge. Every group then has the rise and fall sum of the steady state
(GATE held high through the clock cycle), which OpenSTA adds on each GCLK cycle, and each event's tables are
unchanged. The kit power gate leaves the balancing table out of its comparison and says so.

The delay and transition tables of an arc are those of its slowest side state at each grid point. Where two states
are equally slow, the state that comes first by ``when`` is kept.

8. Gates
--------

The gates check the written tables at unseen points, which lie between the index values, by direct ngspice runs on
the netlist and models of signoff. A 1-D table is checked at the geometric midpoint of every interval. A 2-D table
(slew by load) is checked at the following fixed points, each taken once:

* the midpoints of interval i on both axes, for i over the shorter axis (the diagonal),
* the last slew interval with the first load interval, and the first slew interval with the last load interval,
* the midpoint of every interval of each axis on the first, middle and last index value of the other axis (the grid
  lines). The middle value is the one nearest the geometric centre of the axis.

A 7 by 7 table has 44 such points. The grid lines were added because interpolation errors of opposite sign along the
two axes cancel at the centre of a cell. In a sweep of the dfxtp_1 hold table on the 5-value index (plain, issue 9
of the project's tracker), the error was 1.31 times its bound at the centre of a cell (188 ps, 188 ps) and 3.87
times on a grid line (clock 500 ps, data 188 ps).
The energy gate runs all of these points. The constraint gate runs them where constraint tables are built.

8.1 Hidden-power gate
~~~~~~~~~~~~~~~~~~~~~

The hidden-power gate simulates each hidden state of each input pin and edge by itself, in ngspice on the netlist and
models of signoff, at the unseen slews (the geometric midpoints of the slew index). Each energy is compared with what
a power tool adds from the written Liberty, which is the sum of the input pin's ``internal_power`` groups whose
``when`` holds in that state. An inverted ``when`` counts one state twice and drops another, and fails this gate. The
figure is the worst absolute error in fJ, and it is bounded by 2 fJ.

8.2 Kit power gate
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
hidden states used below is therefore not the kit's definition for CLK fall and D. It is kept as the design states
it, and the figures per table show its effect.

ucharge writes the other way round. The output arc holds the whole switching event less 1/2 C VDD^2, and the input
pins hold only hidden events, with one group per state set and its ``when``. The ucharge side is converted before
the comparison as follows:

* Output arc. The related pin's hidden energy on the same edge is taken out of the ucharge arc, in the state that
  matches the switching event. That state has the same value of each other input, and its stored value is the one
  that the event leaves. The energy is interpolated at the entry's slew. Where several switching states make the arc,
  the matched states are averaged. Where no hidden state matches, the mean over all hidden states of that pin and
  edge is taken. The report says which rule was applied.
* Input pin ``rise_power`` and ``fall_power``. The mean is taken over the pin's hidden states of that edge of the
  energy that the tool adds in each state (the sum of the ucharge groups whose ``when`` holds there). Each state is
  weighted once, so that a merged group counts once per state that it holds. States of the edge that switch an
  output belong to the output arc and are not in the mean, and the report names them (dfrtp_4 RESET_B fall with Q
  high). Where no state of the edge switches an output (sdfxtp_2 D, SCD and SCE with 16 states per edge, and dfrtp_4
  RESET_B rise), all states are in the mean.
* Output arc with several side states. ucharge writes one table per switching state with its ``when`` (dlclkp_2 GCLK
  fall, sdfxtp_2 Q on CLK with 4 states per edge, and dfrtp_4 Q fall on RESET_B with 4 states). The kit has one
  table with no ``when``. The ucharge value is the mean over the switching states, each taken once, of the one table
  whose ``when`` holds in that state, less the mean of the matched hidden states as above. A switching state that no
  table or two tables hold fails, and so does a table that holds no switching state.
* Clear arc (dfrtp_4 Q fall, related_pin RESET_B, timing type ``clear``). It is treated as a clock arc. The RESET_B
  pin of the kit has one group with no ``when``, which a tool adds on each RESET_B fall, including the one that
  clears Q. The ucharge arc is therefore taken less the RESET_B fall hidden energy in the matched states (the same
  CLK and D, with Q low).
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

The median error is bounded by 40 % on the plain netlist and by 20 % on the extracted netlist (specification, use
case 1).

8.3 OpenSTA power gate
~~~~~~~~~~~~~~~~~~~~~~

The OpenSTA power gate checks what OpenSTA makes of the written power tables. Each cell of the sample is simulated
alone in ngspice on the netlist and models of signoff, with a 5 ns clock, 50 ps transitions and 5 fF on each
output. The same activity is written as a VCD, and OpenSTA reads the Liberty, a one-instance Verilog netlist and the
VCD (``read_liberty``, ``read_verilog``, ``read_vcd``, ``report_power``). The cases are listed in the following
table. Each window is 8 clock cycles long.

.. list-table::
   :header-rows: 1

   * - Cell
     - First window
     - Second window
   * - dlclkp_2
     - ``gate_off``: CLK toggles, GATE low
     - ``gate_on``: CLK toggles, GATE high
   * - dfxtp_1, dfrtp_4, sdfxtp_2
     - ``d_eq_q``: CLK toggles, D held equal to Q (other pins inactive)
     - ``d_toggle``: D toggles every cycle, a quarter period after the clock fall

The ngspice figure is the supply charge of the window (VPWR and VPB) times VDD over the window's length. Each
toggle of the VCD must match an ngspice crossing within 0.5 ns, or the gate fails. The figure is the worst absolute
error of OpenSTA's total power against ngspice over the windows, bounded by 10 %. The stimuli, VCDs, Verilog and Tcl
are committed in ``tests/cases/sta_power_gate/`` and written by ``python -m ucharge.gates.sta_power --write-cases``.

OpenSTA 3.1 weights each ``when`` by the probability of its condition from the duties of its pins, taken as
independent. Where the state at each edge differs from that average, OpenSTA's figure differs from the tables added
event by event. On dfxtp_1 with D toggling, half of the clock rises are weighted as hidden although none is. The
``d_toggle`` window of dfxtp_1 on the extracted netlist is 10.34 % over ngspice for this reason, while the tables
added event by event are 1.22 % under it, and the cell is left out of the extracted library (``signoff/pending``).

8.4 Constraint gate
~~~~~~~~~~~~~~~~~~~

The constraint gate (``python -m ucharge.gates.constraints``) reads each constraint table of a cell from the written
Liberty, with its own index, and takes its unseen points by the rule of section 8 (two-dimensional tables) or the
geometric midpoint of each interval (min_pulse_width). At each point the table value v is checked by a tolerance
bracket. Its ends are the values below and above v whose error against v is exactly max(5 %, 2 ps) of the end
itself, so that a threshold found between them is within the bound. A point passes when every variant of the
entry passes at the upper end and one at least fails at the lower end, which proves the bound in two probes. Three
more halvings of the bracket give the printed estimate and ratio. A pulse narrower than the full swing fails by the
definition and is not simulated. A point whose ends do not split in this way is a miss. It is searched from the
table value (section 2.5), and its measured value and ratio are printed. The figures are the worst ratio, bounded by
1, and the count of misses, bounded by 0. The gate runs as one signoff bench per group of table kinds (setup and
hold, recovery and removal, minimum pulse width).

9. Reports
----------

``ucharge report`` writes a short markdown report per cell (``reports/CELL.md``). It is made from the assembled
results (``build/results/LIB/CELL.json``), the signoff reports (``build/signoff/NAME/report.json``) and the kit power
comparison of the built Liberty, which the report runs and which simulates nothing. A cell has a section for each
netlist kind whose signoff configuration lists it. Each figure names the run that made it, and the first lines of
each report give the command that made it.

10. Sign-off configurations
---------------------------

The signoff configurations (``signoff/sky130hd_plain.toml`` and ``signoff/sky130hd_extracted.toml`` of the CI
sample, ``signoff/sky130hd_release.toml`` and ``signoff/sky130hd_release_extracted.toml`` of ``make release``) are
generated by ``scripts/signoff_configs.py``, which must be run from the root of the project. The release
configurations read ``build/release/`` and hold the constraint gates of every table kind; the extracted one
includes the locked extracted limits. The cell lists and the benches of each cell are written from the lists in that script, with one
bench per table group, and the locked limits are included.

A cell whose model misses a gate is left out of a library by its description (``[left_out]``, keyed by netlist
kind, with the gate it misses). The build neither characterises nor writes it for that library, and the
configuration keeps it in its cell list without benches, so that signoff's ``present`` check names it. The cell
stands on ``signoff/pending`` with its measured error until it passes.

The minutes of a bench are estimated from its count of transients at 2 s per transient at one worker. A transient
was measured at 0.6 to 0.9 s at one worker, model loading included. A cell with more than 40 hidden states gets one
hidden-power bench per moving pin, to stay within the bench time-out.

The planted faults are built by signoff in a copy of the project. A fault is either a patch whose build rewrites the
Liberty and the pulse table from the cached results and runs no simulation, or a build step that damages the netlist
of the copy and characterises again only the arcs that it names (dfrtp_4 CLK->Q from an edited netlist).

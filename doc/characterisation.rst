=======================
Characterisation rules
=======================

1. Method
=========

Every cell is characterised on the netlist that ``signoff extract`` writes
(``build/extracted/CELL.spice``), with the kit's combined device models and the deck header of
``tcl/ngspice.tcl``: the corner's temperature, gmin and abstol of 1e-15 and chgtol of 1e-18 C.
These options equal the ``[spice]`` options of ``signoff/ntv.toml``. Because the extracted
netlists change whenever a layout is redrawn, the tables are always rebuilt by running
``make char`` again.

``char/characterise.tcl`` writes two batched decks for each cell at each corner, runs each with one
thread in its own folder ``build/char/CELL/CORNER/``, and reads the "name = value" lines that
ngspice prints with ``ngspice::figures``. Every table point is its own run inside the deck's
``.control`` block, and the inputs and loads are set again with ``alter`` before each run, so the
models are loaded once per deck. Cells and corners run as parallel processes (``tcl/jobs.tcl``),
first every probe and then every tables deck. The results are stored as a Tcl dict in
``results.tcl``, and ``char/liberty.tcl`` writes ``build/lib/slidx_ntv__CORNER.lib`` from those
files alone. Committed copies under ``lib/`` are made only by an explicit target.

A flop also has constraint decks, which run beside its tables deck (section 8). The two decks of
every cell at one corner are listed below.

=============  =========================================================  ================================
deck           runs                                                       gives
=============  =========================================================  ================================
probe.sp       one transient per arc at 2 fF and at 32 fF (8 for xor2_1)  input capacitance, straight lines
                                                                          of delay and slew against load
tables.sp      one transient per arc, slew and load (144 for xor2_1),     every table, pin capacitance,
               one operating point per input vector (4)                   energy and leakage
=============  =========================================================  ================================

2. Runs and figures
===================

A combinational arc exists for every input, output and side state of the other inputs in which
that input turns the output over. Each arc is one Liberty timing group with its side state as
``when`` and ``sdf_cond``, so the tabulated delay is that of exactly the side state that its
``when`` allows. xor2_1 and xnor2_1 have four arcs each, a positive and a negative unate arc from
each input.

In each transient the side state is held, and the related pin rises and then falls on a straight
ramp that lasts its 20 to 80 % slew over 0.6. The ramp's corners are breakpoints for ngspice just
after each input edge. Each edge opens a window that lasts until the next edge starts, and every
figure of that edge is read inside its window. The figures are defined as follows.

=================  =================================  ===============================================
figure             Liberty                            definition
=================  =================================  ===============================================
delay              cell_rise, cell_fall               50 % of the input to 50 % of the output
slew               rise_transition, fall_transition   20 to 80 % of the output
energy             internal_power, rise_power and     VDD times the charge that VPWR gives in the
                   fall_power                         window, less the final supply current times the
                                                      window, less half C V^2 of the load
pin capacitance    capacitance, rise_capacitance,     input charge in the window, less its final
                   fall_capacitance                   current times the window, over VDD, at the
                                                      first slew and load, greatest over side states
leakage            leakage_power with ``when``,       VDD times the VPWR current at the operating
                   cell_leakage_power (mean)          point of every input vector
=================  =================================  ===============================================

Half C V^2 is taken off each edge as in the kit's tables, so rise plus fall power is the supply
energy of a full cycle less the C V^2 that the load takes, and fall_power is negative at heavy
loads. VPB shares the VPWR source, so its junction current is part of the supply figures. The
``capacitance`` attribute is the greater of the rise and fall values.

3. Step, windows and checks
===========================

The probe gives, for every arc and output edge, a straight line of delay and of slew against load.
In the tables deck the maximum time step of each run is the lesser of the two delays that its
arc's lines predict at the run's load, over 150, and each window lasts four times the greater
predicted delay plus slew of that arc after the input ramp. The probe itself steps from a slew set
for each process, which lies below the fan-out-of-one delay of every cell there. A combinational
probe steps that slew times the root of the load over 2 fF, over 150, and each of its windows
lasts 48 times that slew and root. A flop's probe steps the same product over 300, with windows
twelve times as long, and uses ten times the slew.

=========  ===============
process    probe slew (ns)
=========  ===============
tt         100
ff         5
ss         1500
=========  ===============

A run stops the build, with the name of its deck and run, when any of the following holds. The
same checks apply to the probe.

* ngspice exits with an error, prints an error line (a failed ``meas`` included) or writes no log.
* A figure is missing or is not a finite number.
* A delay is not positive, or spans fewer than 100 maximum steps.
* A slew, a pin capacitance or a leakage power is not positive.
* An output ends a window more than 10 % of VDD from the rail that the function gives, or sits
  there at a leakage operating point.

In the tables built on 2026-12-20 the shortest delay spanned 142 steps. A delay of xor2_1 at tt
rerun at a quarter of the step moved by 0.0065 % (``tests/char.test``, ``quarter-step``).

4. Index points
===============

The index of a corner is chosen from the probes of every cell in the library at that corner. The
fan-out of one is the least input capacitance that the probes give of any pin. The Liberty files
take their pin capacitances from the tables deck, so their least ``rise_capacitance`` or
``fall_capacitance`` can lie a little below it (2.82 against 2.85 fF at tt). The loads of an output
run in six equal ratios from that fan-out to the output's max_capacitance, which is 16 fan-outs for
each unit of drive. The slews run in six equal ratios from the least output slew that any arc gives
at a fan-out of one to the greatest that any arc gives at its max_capacitance. Index values are
rounded to three digits before they are simulated. xor2_1, xnor2_1 and xor3_1 share one index at
each corner, which the committed Liberty files under ``lib/`` hold as given below.

=============  ============  =================================  ===================================
corner         fan-out of    slew index (ns)                    load index (fF)
               one (fF)
=============  ============  =================================  ===================================
tt_025C_0v40   2.85          80.1, 152, 289, 549, 1040, 1980    2.85, 4.96, 8.64, 15, 26.2, 45.6
ss_000C_0v36   2.69          1560, 2890, 5370, 9970, 18500,     2.69, 4.68, 8.15, 14.2, 24.7, 43
                             34300
ff_100C_0v44   3.19          3.1, 5.16, 8.6, 14.3, 23.8, 39.7   3.19, 5.55, 9.67, 16.8, 29.3, 51
=============  ============  =================================  ===================================

Every delay and slew table is 6 by 6, and so is every internal_power table. xor2_1 and xnor2_1
each have four timing groups, four internal_power groups and four leakage states. xor3_1 has 12
timing groups, 12 internal_power groups and 8 leakage states.

5. Sequential cells
===================

The flop's arcs are described by ``char/cells.tcl`` as data, beside the combinational ones. The
table lists each arc with its Liberty form.

================  ============  ============  ===================================================
arc               pin           related pin   tables
================  ============  ============  ===================================================
rising_edge       Q, Q_N        CLK           cell_rise, cell_fall, rise_transition,
                                              fall_transition over CLK slew and load
setup_rising      D             CLK           rise_constraint, fall_constraint over CLK and D slew
hold_rising       D             CLK           rise_constraint, fall_constraint over CLK and D slew
min_pulse_width   CLK           CLK           rise_constraint (high), fall_constraint (low) over
                                              CLK slew, related_output_pin Q
================  ============  ============  ===================================================

The clock-to-output arcs, pin capacitance, energy and leakage are measured. One capture run per
slew and load gives three rising edges, the first storing 1 from the power-up state and the next
two storing 0 and then 1, with D moved in the middle of each low phase. Both outputs carry the
run's load and both edges of each are read. The energy of each rising-edge window, less half C
V^2 for each output, is written as the internal_power of Q. A flop's leakage state holds a stored
value, which an operating point cannot set, so each of the eight states is a transient that
stores the value, settles CLK and D at the state's levels and reads the supply current over the
last tenth of a long hold. The Liberty writer adds the ``ff`` group and marks the clock pin.

A capture run of the characteriser agrees with the flop bench's own capture deck within 0.3 %
(``flop-bench``). The flop is not in ``CELLS`` until it has a layout, because its Liberty needs the
area and the extracted netlist. Until then it is characterised on its schematic with ``-netlist
schematic``. A schematic run of a cell with no LEF writes its Liberty cell without an area, while a
run on the extracted netlist stops when the LEF is missing. The setup, hold and pulse-width tables
come from the searches of section 8.

6. Liberty files
================

Each file follows the kit's conventions: ``delay_model`` table_lookup, the units of the kit's
files (ns, V, mA, kohm, nW, pF, and pJ for internal power), thresholds of 50 % and slews of 20 to
80 % with ``slew_derate_from_library`` of 1, ``nom_voltage``, ``voltage_map`` and
``operating_conditions`` of the corner, and ``pg_pin`` groups VPWR, VGND, VPB and VNB with
``related_power_pin`` and ``related_ground_pin`` on every signal pin. The first lines name the
file and say that ``char/liberty.tcl`` generated it. Every file is read by OpenSTA
(``read_liberty``) with no warning and by Yosys (``read_liberty -lib``).

A flop follows the kit's sky130_fd_sc_hd__dfxtp_1. Its cell holds an ``ff`` group (``IQ``,
``IQ_N``, ``clocked_on`` CLK, ``next_state`` D), CLK is marked as a clock, and Q and Q_N have the
functions IQ and IQ_N. Setup and hold are ``setup_rising`` and ``hold_rising`` timing groups on pin
D, and the pulse widths are one ``min_pulse_width`` group on pin CLK. Each carries
``violation_delay_degrade_pct`` of 10, which is the growth that defines it. The constraint
templates are named ``constraint_related3_constrained3`` (``related_pin_transition`` by
``constrained_pin_transition``) and ``constraint_related3``.

7. Results
==========

``make char`` ran on 2026-12-20 from an empty ``build/char``, for xor2_1, xnor2_1 and xor3_1 on
the netlists that ``signoff extract`` writes, at tt, ss and ff. Each table run takes its step and
window from its own arc's two edges in the probe. Held to 6 cores with ``taskset -c 2-7`` while
another run used the other two, it took 6.7 minutes; the tables deck of xor3_1 holds 440 runs and
took 211 to 249 s at each corner, against 148 runs in 37 to 45 s for xor2_1 and xnor2_1. When one
step and one window served every arc of a cell at a load, the same decks took 459 to 508 s and 52
to 68 s, and the target 11.1 minutes on 8 cores. Before xor3_1 was drawn the target took 1.6
minutes on 8 cores and 3.5 minutes held to 2 cores. The budget is 15 minutes on 2 cores;
``doc/budget.rst`` gives the minutes on 2 cores with xor3_1.

A combinational probe waits 48 guesses of the corner's delay for each edge, with 150 steps a
guess. With 12 guesses the output of xor3_1 had not settled by the end of its window at tt and
ss; with 300 steps a guess over the longer window a probe of xor2_1 took about 30 s against 8 s,
and with 75 the delays found at ff spanned fewer than 100 steps, which stopped the build.

Loading the models with ``.lib ... sky130.lib.spice tt`` takes about 8 s of every deck. The same
files given as ``.include`` lines, as ``signoff`` writes them, load in under 1 s.

``signoff/ntv.toml`` gives the three committed files under ``lib/`` as the ``lib`` of each corner,
and ``[[rebuilt]]`` compares them with the ones just built. ``signoff run signoff/ntv.toml`` on
2026-12-20, with xor3_1 in the library, gave the results below.

=========  ==============  ==============================================================
check      items passed    remarks
=========  ==============  ==============================================================
logic      19 of 19
arcs       302 of 302      every delay, slew, energy, leakage and capacitance within its
                           limit
liberty    60 of 60        the specify delays of the three cells lie within their tables
rebuilt    7 of 7          the committed LEF, Verilog and Liberty equal the rebuilt ones
=========  ==============  ==============================================================

An earlier run of a copy of the configuration, before the Verilog models had specify blocks, put
the arcs within 2.6 % on delays and slews, 6 % on energies, 2.2 % on leakage, and 17 to 23 % on the
pin capacitance of xnor2_1 A (limit a factor of 1.35).

The pin capacitance of xnor2_1 A is the greatest over both side states and both edges. With B
high it is 5.07 fF at ff and with B low 4.19 fF, and the arcs check measured changes with B low
only, so the difference is one of definition. The largest delay difference, 2.6 %, is that of
xnor2_1 at ss with B falling, A high, a slew of 6.22 us and 3.15 fF (run r121 of
``build/char/slidx_ntv__xnor2_1/ss_000C_0v36/tables.sp`` against
``build/signoff/ntv_char/models/slidx_ntv__xnor2_1/ss_000C_0v36/arcs1-0.sp``). The two decks
share gmin but not step control: ``signoff`` steps at most 4.13 us there with gear integration and
chgtol of 1e-16 C, while the table's run steps at most 1/150 of the delay.

8. Flip-flop constraints
========================

Setup, hold and the clock pulse widths follow one rule, which comes from the second and third
reviews of the plan (``doc/design_review.rst``, rows S1, S2 and P5). Each constraint is the point
where CLK to Q grows by 10 % over its value in a reference run with the data settled early and
long clock phases, and the flop must still store the new value. A path that meets a written
constraint therefore sees at most 1.1 times the tabulated CLK to Q. CLK to Q is taken on Q and on
Q_N, each against its own reference, and the worse growth counts. A value is stored when both
outputs end the run within 10 % of VDD from their rails.

The trial behind each table is given below. A trial first stores the opposite value, so that the
outputs switch at the trial edge.

=================================  ===================================================  ===========
table                              trial                                                stored
=================================  ===================================================  ===========
setup_rising, rise_constraint      D rises and reaches half VDD the constraint before   1
                                   CLK does
setup_rising, fall_constraint      D falls the same way                                 0
hold_rising, rise_constraint       D falls early and rises again the constraint after   0
                                   CLK reaches half VDD
hold_rising, fall_constraint       D rises early and falls again after CLK              1
min_pulse_width, rise_constraint   CLK is high for the constraint at half VDD, with D   greater of
                                   settled early                                        1 and 0
min_pulse_width, fall_constraint   CLK is low for the constraint before the trial       greater of
                                   edge, after a high phase that stored the opposite    1 and 0
                                   value and in which D moved
=================================  ===================================================  ===========

Each trial is one transient in a constraint deck. Both outputs are read just before the trial edge,
where they must show the opposite value (otherwise the first edge failed and the build stops), and
at the end of the run, which lies one margin after the last event and at least two after the
trial edge. The deck prints CLK to Q inside an ngspice ``if`` block only where the output has
crossed half VDD between those two readings, so a trial that stores nothing prints no failed
measure. A clock pulse narrower than its own ramp is a runt that turns back at its peak, and its
width is still taken at half VDD, as STA takes it.

The setup and hold tables are 3 by 3, over CLK slew (``index_1``) and D slew (``index_2``). The
pulse widths are 3 long, over CLK slew, and their trials drive D with the same slew as CLK. The
three slews are the ends of the corner's slew index (section 4) and their geometric mean. Both
outputs carry a fan-out of one.

Each constraint is found by a bisection of 10 steps in a fixed range, and the written value is the
least value that passed. A margin is one settle of the search: the greater CLK to Q of its
reference run plus the output slew that the probe predicts at a fan-out of one. The ranges are
given below.

============  ==========================================================
constraint    range
============  ==========================================================
setup, hold   from one margin and one D ramp before CLK to as far after
pulse widths  from 0.02 margins to one margin and one CLK ramp
============  ==========================================================

The reference runs are spaced by the probe's settle plus the CLK ramp, and each search by the
settle of its own reference, because a slow clock edge delays the flop well past what the probe
predicts (at ss, with a CLK slew of 19.1 us, CLK to Q was 28.4 us against a predicted settle of
21.5 us). An end of a range is simulated only where no middle of the bisection has replaced it, and
an end on the wrong side stops the build, so an answer outside its range fails. The build also
stops when the growth at a written value lies outside 10 ± 2 %, which a curve too steep for 10
steps would give. In the tables below the growth at every written value lies between 8.7 and
10.0 %.

Each step of a bisection depends on the one before, so one deck for each step holds one run for
every search of a group: 18 setup, 18 hold or 12 pulse-width searches. The three groups of a
corner run as separate processes beside the tables deck, and each begins with a deck of its
reference runs, so a group runs 11 decks of 6 to 18 runs. A loop in the ngspice control language
could keep a whole search in one deck, but the search and its checks would then live in that
language, where they cannot be tested without ngspice, and it would save only the model load of
about 1 s in each deck, against 20 to 60 s of runs.

Each run steps at most the least CLK to Q that the probe predicts at a fan-out of one, over 150,
and a pulse trial also at most 1/100 of its pulse. Every CLK to Q that a trial measures must span
100 steps, or the build stops. Setup and hold are distances between input edges, which are
breakpoints of the sources, so in those runs the step bounds CLK to Q only. Whole searches rerun
at a quarter of the step moved every answer by one bisection step at most: 0.18 ns for setup at
ff (0.35 % of CLK to Q), 0.15 ns for hold at tt and 0.08 ns for the pulse widths at ff.

The flop's schematic, with 0.65 um pfets outside the precharge pair, was characterised with xor2_1
and xnor2_1 by ``tclsh tests/char_flop_cases.tcl``. That script runs ``char/characterise.tcl
-netlist schematic`` on the schematics of all three cells at the three corners, so the index differs
a little from that of section 4. The figures at the middle slews are given below in ns, with the
span over each whole table.

=====================================  ==============  ==============  ==============
figure                                 tt_025C_0v40    ss_000C_0v36    ff_100C_0v44
=====================================  ==============  ==============  ==============
constraint slews                       40.2, 211,      765, 3820,      1.58, 6.17,
                                       1110            19100           24.1
CLK to Q of Q, rise and fall, at the   982.4,          18583.7,        49.7, 49.9
Verilog entry                          1130.8          20552.0
setup, D rising                        242.1           5224.1          5.9
setup, D falling                       6.5             1054.6          -1.6
hold, D rising                         651.2           12420.6         33.1
hold, D falling                        926.0           17374.4         41.5
min_pulse_width, high                  783.3           14974.5         37.0
min_pulse_width, low                   683.3           15119.4         15.1
setup over the tables                  -492 to 621     -4733 to 11427  -11.3 to 13.2
hold over the tables                   465 to 1888     9181 to 34356   24.2 to 60.0
high width over the table              591 to 1827     11832 to 33351  33.0 to 60.0
low width over the table               536 to 1594     12137 to 32779  11.8 to 29.7
=====================================  ==============  ==============  ==============

Hold at the middle slews is 0.57 to 0.83 times the CLK to Q of its own reference run, and up to 1.3
times where a slow D edge meets a fast clock edge, because D must stay until SB or RB has
discharged, which takes most of CLK to Q. Two flops wired Q to D with no logic between them still
meet it with the tables' own figures. At ff with the slowest CLK slew, CLK to Q is 61 to 82 ns over
the load index, and the hold at the slew that Q gives at each of those loads is 38 to 60 ns. With a
slow clock edge setup turns negative, because CLK reaches half VDD late in its ramp, after
evaluation has begun. The low phase binds over the high one only at ss and the two faster CLK
slews, and there by 2.6 % at the fastest and 1.0 % at the middle slew. At tt and ff the high phase
binds.

The sign-off check and the run times below are of the earlier schematic with 0.84 um pfets. Its
three Liberty files and the Verilog model of the flop were checked by
``signoff run --only liberty,arcs,logic`` on a copy of the project outside it. A copy of
``signoff/ntv_flop.toml`` (kind cells, the flop as a ``[[cell]]`` with no layout) with the files as
the ``lib`` of each corner cannot judge the flop: its liberty items stop at the missing LEF and its
logic and arcs items at the missing layout. A configuration of kind models, with the flop alone,
its schematic as the netlist and the same corners and ``[spice]`` options, passed every item, as
given below.

=========  ==============  ==============================================================
check      items passed    remarks
=========  ==============  ==============================================================
liberty    22 of 22        every specify delay and limit comes from the Liberty files
logic      12 of 12        Q and Q_N agree with the Verilog model over 23 steps
arcs       93 of 93        delays and slews within 1.7 % of its runs, leakage within
                           2.4 %, energy within 1.3 %, pin capacitance within 1.3 % of the
                           span it measured, and the flop works at one setup, hold and
                           pulse point of each corner and is disturbed 30 % short of it
=========  ==============  ==============================================================

The whole run took 15.0 minutes from an empty build folder, held to 2 cores with ``taskset -c
0,1``, and 6.6 minutes on 6 cores. The seconds of each process on 2 cores are given below. The
constraint searches take 903 of the 1670 process seconds, so with the flop ``make char`` reaches
its budget of 15 minutes on 2 cores with three cells.

=================================  ===================
process (each corner)              seconds, 2 cores
=================================  ===================
probe, each cell                   7 to 11
tables, xor2_1 and xnor2_1         50 to 58
tables, flop                       118 to 128
setup searches                     106 to 118
hold searches                      106 to 125
pulse-width searches               70 to 78
=================================  ===================

The tests of ``tests/char_flop.test`` take 12 s on 2 cores. They are listed below.

=====================================  ============================================================
test                                   checks
=====================================  ============================================================
``trial-*``                            setup, hold and both pulses against the 50 % crossings of
                                       the sources, runts included, and the guarded delay lines
``figures-*``                          stored and lost values, a first edge that failed, missing
                                       and garbled levels and delays, a delay under 100 steps
``growth-*``, ``window-limits``        10 % just past and just inside, the worse output in both
                                       orders, 8 and 12 % just past and just inside
``bisect-*``                           an answer just past a step and on a step, every search in
                                       one call per step, the ends judged only where needed, no
                                       answer in range (below and above), an empty range
``liberty-*``                          the kit's groups, attributes and templates, values in ns,
                                       OpenSTA and Yosys
``specify-*``, ``verilog-*``           each specify entry against its table, a missing entry, a
                                       missing or garbled results file, iverilog capture
``points-CORNER``                      setup, hold and both pulses of the stored tt, ss and ff
                                       results re-simulated, growth within 10 ± 2 %
``short-CORNER``                       each pulse 1 % short grows CLK to Q past 10 %
``lost-CORNER``                        each pulse 30 % short loses the data
``quarter-step``                       the setup point at tt at a quarter of the step moves CLK to
                                       Q by under 1 %
=====================================  ============================================================

The stored results are ``tests/cases/char_dfxbp_CORNER.tcl``, written by
``tests/char_flop_cases.tcl`` from the run that gives the figures above, and must be written again
when the schematic or the trial runs change. A pulse 1 % short of its width still
stores the data at every corner, with CLK to Q grown by 10.4 to 13.8 %, and one 30 % short loses
it, which is the distance at which ``signoff`` looks for a disturbed flop.

9. Verilog models
=================

``tcl/write_verilog.tcl`` writes the functional model of every cell, with the port order of the
kit (outputs first) and the power pins under ``USE_POWER_PINS``. A combinational output is an
``assign`` of its function in the cell's ``cells/CELL/cell.tcl``. The flop stores D in ``IQ`` on the rising
edge of CLK, drives Q with IQ and Q_N with its inverse, and sets IQ unknown when a timing check
toggles ``notifier``. With ``-results DIR`` every model gets a specify block from the typical
corner's results (``DIR/CELL/tt_025C_0v40/results.tcl``), in ns with three decimals. The entry of
each item is given below.

=============================================  ===================================================
specify item                                   entry
=============================================  ===================================================
``if (when) (A +=> X) = (rise, fall)``         cell_rise and cell_fall of the arc, slew 3 of 6 and
                                               load 1 (a fan-out of one)
``(posedge CLK => (Q : D)) = (rise, fall)``    the same entry of the rising_edge arc of Q and of
                                               Q_N
``$setuphold (posedge CLK, posedge D, ...)``   rise_constraint of setup_rising and hold_rising,
                                               CLK and D slew 2 of 3
``$setuphold (posedge CLK, negedge D, ...)``   fall_constraint of the same
``$width (posedge CLK, ...)``                  rise_constraint of min_pulse_width, CLK slew 2 of 3
``$width (negedge CLK, ...)``                  fall_constraint of the same
=============================================  ===================================================

The flop's output paths carry no polarity, because Yosys reads ``-:`` as a part select. Without
``-results`` the writer gives functional models only, with the first lines that ``make verilog``
has always written, and this is what that target writes until it is given the results. iverilog
reads the models and ignores the timing checks. Yosys's ``read_verilog`` stops at conditional
specify paths, as it does on the kit's own models.

=====================
Design review results
=====================

1. First review
===============

Before any design work, readers who had no part in the plan worked concrete cases through it, and
the plan and the locked specification were fixed as below. A row whose test or run has not landed stands in ``signoff/pending`` as ``review:R<n>``.
The table gives each failing case, its severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A cut retention path passed the first hold test, because a short clock pulse lifts a
       floating SB only slightly and D toggling refreshes it.
     - high
     - Hold test in the evaluation phase with D changed once and a 0.20 V dip for 100 CLK-to-Q
       delays. SB, RB, S and R are labelled in the flop's top cell.
     - ``tclsh studies/flop/proof.tcl`` (``make flop``): the intact schematic passes the hold
       test and the copy patched by ``tests/faults/cut_retention.patch`` captures and fails it at
       tt, ss and ff (``doc/imd_flop.rst``, section 4). The ``[[fault]]`` entry that makes
       ``signoff run`` fail ``spec:noise_hold`` needs the flop's layout. Row ``review:R1``.
   * - R2
     - lvtn grown 0.18 um around an NMOS at the kit's height meets its mirror across VGND at
       0.11 um (lvtn.2), and the sign-off deck lacks lvtn.9 against the kit's hvtp.
     - high
     - Bottom keep-out of 0.37 um and an lvtn-top limit near the sides in the template, and an own
       lvtn.9 check on abutment arrays.
     - ``signoff run`` abutment (rows sharing rails), ``make lvtn_hvtp`` on every cell beside the
       seven neighbours, and ``tests/lvtn_hvtp.test`` (cases just inside and outside 0.38 um, and
       a pair with NMOS from y = 0.235 um that fails lvtn.2 when stacked).
   * - R3
     - SB and RB were judged after the precharge had reset them, so an intact flop failed.
     - high
     - SB and RB are judged at the end of the phase that holds the pulse.
     - ``tests/imd.test``: the hold bench's two evaluation-phase cases give 0 upsets with no dip
       (``bench-no-dip``) and 1 with SB read 50 mV off (``bench-sb-offset``), at tt. The two
       precharge-phase cases belong to the noise curve, which is not written yet. Row
       ``review:R3``.
   * - R4
     - The kit's dfxtp_1 does not capture at 0.40 V, so its noise range is undefined and a flop
       that never switches would read as immune.
     - medium
     - One absolute range for both flops, capture proved first (works = 0 otherwise), and curves
       taken at the kit flop's lowest working supply.
     - Not landed (noise bench not written). Row ``review:R4``.
   * - R5
     - Broad locked pending rows let a regression in a landed cell stand as open.
     - medium
     - Locked rows narrowed to single cells, spec rows and faults.
     - ``signoff lock`` and ``signoff run`` on every CI run. The project's list holds no row for
       xor2_1 or xnor2_1 in drc, abutment, lvs, pex, lef, original or logic.
   * - R6
     - Power-up with CLK high can start in SB = RB = 0 with a path from VDD to ground.
     - medium
     - Power-up bench for CLK high and low and both values of D at every corner.
     - ``tclsh studies/flop/proof.tcl`` (``make flop``), item powerup, on the schematic at tt,
       ss, ff, sf and fs. It prints SB, RB, S, R, Q and the supply current after each of the four
       ramps and checks that the first rising edge captures D (``doc/imd_flop.rst``, section 6).
   * - R7
     - A 1 ms settle limit stopped the supply search by speed, and sf and fs gated nothing.
     - medium
     - Bisection to 5 mV with 10 ms a vector and the cause recorded, and a CI-gating check of every
       cell's vectors at sf and fs.
     - ``make vectors`` in ``make check`` (tt, ss, ff, sf and fs) with ``tests/vectors.test``. The
       supply search is not written yet. Row ``review:R7``.
   * - R8
     - ngspice's default gmin of 1e-12 S passes more current than a cell leaks at ss.
     - medium
     - gmin and abstol of 1e-15 in every deck and in the ``[spice]`` options.
     - ``tests/options.test`` holds ``tcl/ngspice.tcl`` to ``signoff/ntv.toml``.
       ``tests/char.test``: ``leakage-device`` sends one off nfet_01v8_lvt 0.42/0.35 through the
       characteriser's leakage deck at ss_000C_0v36 and needs its supply current within 2 times of
       the device study's off-current (6.35 fA against 5.98 fA), and ``leakage-default-gmin``
       needs the same deck without gmin to land outside (366 fA).
   * - R9
     - Ten neighbours gave 610 junctions, past the 500 of an ordinary run.
     - medium
     - Seven neighbours.
     - ``signoff run`` abutment item ``rows_2.72um``, 66 junctions in 13 rows with two cells.
   * - R10
     - Budgets rested on unmeasured seconds per run, and the default step follows the print
       interval.
     - medium
     - Device study measures seconds per run, the hold bench is separate from the curve, and every
       deck sets its maximum step.
     - ``make device`` (seconds per transient at each corner) and ``doc/budget.rst``, which gives
       the minutes of the hold bench and of ``make char`` on 2 cores.

2. Second review
================

A second reading of the plan and the specification gave the cases below. Neither the flop nor the
characteriser exists yet, so neither case was simulated on a flop. For S1 the recharge itself was
simulated with one device (``tclsh studies/review/precharge.tcl``, 2026-12-19): a pfet_01v8
0.84/0.15 with its gate low lifts 4 fF from ground to 0.10 V in 1 us, to half VDD in 2.0 us and to
90 % in 4.4 us at ss_000C_0v36, so a 1 us low phase leaves SB far below half VDD and the case
holds. S2 follows from the definition of the constraint alone. The rule of each fix is written
into ``doc/characterisation.rst``, and each case stands as a ``review:S<n>`` row until its test
lands.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With no minimum clock pulse width, a 1 us low phase at ss leaves SB near ground, so the old
       value is kept while setup and hold are met.
     - high
     - Minimum CLK high and low widths measured at every corner for both data changes, written as
       min_pulse_width in Liberty and ``$width`` in the specify block.
     - ``tests/char_flop.test``: ``points-CORNER`` re-simulates both widths at tt, ss and ff and
       needs 10 +- 2 % CLK-to-Q growth with the data stored; ``short-CORNER`` gives a pulse 1 %
       short of each width, which grows CLK to Q past 10 %, and one 30 % short, which loses the
       data. The flop runs on its schematic until it is drawn.
   * - S2
     - Setup and hold found at capture failure sit on the metastable edge, where CLK to Q is
       several times the tabulated delay.
     - high
     - Setup and hold taken where CLK to Q grows by 10 % over its settled value, with correct
       capture.
     - ``tests/char_flop.test``: ``points-CORNER`` re-simulates the written setup and hold at
       tt, ss and ff and needs 10 +- 2 % growth with the new value captured; ``growth-past``,
       ``growth-inside`` and ``window-limits`` hold the judge to the limit, with cases just past
       each end.

3. Third review
===============

After the first cells landed, a probe placed xor2_1 and xnor2_1 in an OpenROAD block beside kit
cells, and detailed routing stopped at pin access. The plan was changed and read again, and the
cases below were found. P7 was found while a flip-flop bench was run at three step sizes. A row
whose test or run has not landed stands in ``signoff/pending`` as ``review:P<n>``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - xor2_1 passed every drawn check, but its inner met1 straps (0.23 um on a 0.37 um pitch)
       covered five of the six signal tracks, and OpenROAD found no access point for pin A in N or
       FS (DRT-0073).
     - high
     - Inner met1 on the platform's tracks as 0.14 um straps, at most two tracks in a
       combinational cell and three in the flop, and two access positions for every signal pin.
     - ``make pin_access`` on every cell in N and FS beside the seven neighbours, and the first
       xor2_1 abstract (``tests/cases/first_xor2_1.lef``) as a case in
       ``tests/pin_access.test`` that must fail on pin A. xor2_1 and xnor2_1 are redrawn on the
       platform's tracks and reach at least two access points on every pin.
   * - P2
     - OpenROAD's pin access skips a pin with no net, so an unconnected placement reported no
       error.
     - high
     - Every signal pin of every instance is on a net, and the run fails unless the pin count
       that OpenROAD reports equals the count expected.
     - ``tests/pin_access.test``: a placement with no nets must fail the count.
   * - P3
     - ``signoff``'s routed check fails for every listed row cell that the block does not use.
     - high
     - The block is built once every listed cell has Liberty, and each later cell is drawn,
       characterised and placed in the block in one issue.
     - ``make block``, and ``signoff run`` routed passing on every landing with xor2_1, xnor2_1
       and xor3_1 in the block. Its registers are kit registers until the flop is drawn.
   * - P4
     - Two 0.23 um pads at the same x on neighbouring tracks leave 0.11 um of met1 spacing.
     - medium
     - Pads on neighbouring tracks at least 0.38 um apart in x, and an access position counts
       only where a 0.29 x 0.23 um pad keeps 0.14 um from every met1 shape.
     - ``signoff run`` drc, ``make pin_access``, and the pad check of ``template::strap`` in
       ``tcl/template.tcl``, which stops a build that places two pads closer.
   * - P5
     - A pulse width taken at the edge of capture starts evaluation with SB near half VDD at ss,
       and ``signoff`` accepts a constraint written at any push-out.
     - medium
     - min_pulse_width, setup and hold all at 10 % CLK-to-Q growth, with a test that
       re-simulates one point of each at every corner.
     - ``tests/char_flop.test``: ``points-CORNER`` at tt, ss and ff for setup, hold and both
       pulse widths, and ``short-CORNER`` for the pulse after a cycle that stored the opposite
       value.
   * - P6
     - A gate 0.40 um from the edge puts its lvtn corner 0.356 um from the kit's flush hvtp
       corner, under lvtn.9 (0.38 um).
     - medium
     - nfet_01v8_lvt gates 0.44 um from a side while their top is at most 0.79 um, 0.56 um up to
       0.89 um.
     - ``make lvtn_hvtp`` beside every neighbour.
   * - P7
     - ngspice's default chgtol (1e-14 C) is larger than the charge of a 4 fF node at 0.40 V, so
       its step control does not see such nodes.
     - high
     - chgtol of 1e-18 C in every deck and in ``[spice]``, a maximum step of at most 1/100 of
       the measured figure, and a quarter-step rerun of one point per bench.
     - ``tests/options.test`` (chgtol in both), and the quarter-step cases of
       ``tests/device_study.test``, ``tests/vectors.test`` and ``tests/imd.test``.

4. Findings while drawing
=========================

A first redraw of xor2_1 and xnor2_1 at 11 sites on the platform's met1 tracks passed drc, lvs,
pex, lef, original and logic, and every signal pin reached two or more access points in the
pin-access run, but it failed ``signoff``'s abutment check. The table gives the case and the fix
that the landed cells carry.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Every kit cell carries hvtp from 1.25 um to its top edge. Where two kit cells meet corner
       to corner across a shared VPWR rail and cells without hvtp fill the other two corners, the
       two hvtp shapes touch at a point (hvtp.1 and hvtp.2, sky130_fd_sc_hd__dfxtp_1 beside
       __tapvpwrvgnd_1 in the abutment array). Strips at the cell sides leave a neck where rows are
       offset, and a band that reaches past the top edge leaves a 0.19 um step beside a kit cell.
     - high
     - An hvtp band from 2.34 um to the top edge across the whole cell, which merges with any
       neighbour's hvtp above and below the rail. Every pfet_01v8 gate ends 0.18 um or more below
       it (hvtp.4), so the pull-up row is 0.65 um tall and its supply contacts sit at 1.925 um.
     - ``signoff run`` drc and abutment on every run, and ``make lvtn_hvtp``.

5. Fourth review
================

Two layout studies of the flop did not close, and a schematic run showed that stacked precharge
devices need fewer retention fingers, so the plan was changed. One reader worked cases through the
changed parts, which cover the flop's core, its drawing and the block's registers. The hvtp band
was also held against the kit's GDS, and no fault was found in it. A row whose test or run has not
landed stands in ``signoff/pending`` as ``review:Q<n>``. The table gives each failing case, its
severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The hold row fails by a whole flip and never by drift. On the schematic the stacked core
       with two fingers holds a CLK dip to VDD - 0.20 V and flips at VDD - 0.22 V at tt, ss and
       ff, and the present eight-finger core flips at VDD - 0.22 V at tt and ss. The plan still
       argued hold from a precharge device a few hundred times weaker, which no longer fits
       CLK-gated retention. A dip below VDD/2 held for 100 delays is a clock low, so no
       margin in depth can be set.
     - high
     - The hold argument is rewritten around CLK-gated retention. The deepest dip held is
       measured on the extracted netlist for both cores and given beside noise_hold, and the
       finger count is chosen on the extracted netlist.
     - ``make dip`` (``studies/flop/dip.tcl``) with ``tests/dip.test``: on the schematics the
       stacked core with two fingers holds a dip of exactly 0.20 V at tt, ss and ff and the
       eight-finger core 0.210 to 0.220 V (IMD flip-flop reading, section 4.1). One finger flips
       at all three corners. The run on the extracted netlist and the finger count confirmed on it
       wait for the flop's layout. Row ``review:Q1``.
   * - Q2
     - The plan blamed the eight fingers for the failed flop layout, but the layout study routed
       the finger block alone without a short and found the failure in the latch. Six fingers
       once passed at tt, ss, ff and sf.
     - medium
     - The stacking is claimed for area only, and the latch is drawn in the kit's flop style
       (split gates, free li1), where the studies failed.
     - Not landed, because the flop is not drawn. A third layout study counted six or more signal
       nets across one cut of every column order tried, against six routing paths in the
       template's rows (IMD flip-flop reading, section 7.3), and a fourth found the evaluation path
       alone taking the three met1 tracks (section 7.4). Row ``review:Q2``.
   * - Q3
     - Once the IMD flop replaces the kit registers, every clock sink and every register net
       touches a library cell. Marking every library net dont_touch then leaves clock-tree
       synthesis a clock net that it may not buffer, or stops the flow on an ODB error.
     - high
     - The clock net stays off the dont_touch list and is built by clock-tree synthesis, and the
       datasheet lists the cells that the flow added.
     - Not landed. The block's registers are still kit registers until the flop is
       characterised. The cells that the flow added are listed in Routed block, section 4. Row
       ``review:Q3``.
   * - Q4
     - The block passes the routed check while its kit registers do not capture at ss 0.36 V and
       need 125 us phases at tt, and the flow's timing report mixes 1.8 V and 0.40 V Liberty. A
       copied recipe would then show clean timing for a block that cannot be clocked.
     - medium
     - The block proves placement, routing, DRC and LVS only, and its datasheet says so. No
       timing figure from mixed Liberty is given as a result. A library clock buffer and inverter
       come when the library grows past its ten cells.
     - Routed block, section 8.
   * - Q5
     - If MN3 and MN14 share a diffusion, removing MN3 from the layout merges RB into TR, and
       MN14 (gate CLK) alone then joins RB to QQ, which hold the same value in evaluation.
       Retention survives the cut and the fault goes uncaught, or it fails LVS in place of the
       hold row.
     - high
     - cut_retention removes MN3, MN4, MN14 and MN15 in both views, so that no device joins SB or
       RB to the latch, and the patched views pass lvs.
     - ``tests/faults/cut_retention.patch`` removes MN3, MN4, MN14 and MN15 from the schematic, and
       ``make flop`` shows the cut copy capturing and failing the hold test at tt, ss and ff. Its
       layout part and the lvs run of the patched copy need the flop's layout. Row
       ``review:Q5``.

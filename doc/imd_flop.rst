=====================
IMD flip-flop reading
=====================

1. Design
=========

slidx_ntv__dfxbp_1 is the implicit-multiplexed differential (IMD) flip-flop of "Ultra-low voltage
implicit multiplexed differential flip-flop with enhanced noise immunity" (Electronics Letters,
2012), read from the text of its section "Proposed design" because the figures of the paper are
not available. It captures D on the rising edge of CLK and drives Q and Q_N through output
inverters. Every NMOS is nfet_01v8_lvt and every PMOS is pfet_01v8.

While CLK is low, SB and RB are precharged high, so S and R (their inverses) are low and the data
latch holds QQ and QB on the virtual rails RB, SB (supply) and S, R (ground). When CLK rises, D
discharges SB or DB discharges RB through a stack with a cross-coupled device and a clocked foot.
The inverse S or R rises and opens one device of the implicit multiplexer (MN5 or MN6), which
pulls QQ or QB low, while MP3 or MP4 pulls the other node high. Until CLK falls, the discharged
node is held low through the latch (the retention path), so D may change after the hold time.

Q follows QQ and is driven by the inverter on QB. Power-up with CLK high leaves the flop holding D,
and power-up with CLK low leaves SB and RB precharged and Q at either value until the first rising
edge (section 6).

2. Device table
===============

The table lists every device of the schematic ``cells/slidx_ntv__dfxbp_1/slidx_ntv__dfxbp_1.spice``
with its nets and the sentence of the paper's "Proposed design" section that it rests on. Devices
that the paper does not name are numbered on from MN10 and MP4. NMOS are 0.42/0.35 um and PMOS
0.65/0.15 um unless the size column says otherwise. The PMOS are 0.65 um wide because the pfet row
of the cell template ends 0.205 um below the hvtp band (finding H1 of the design review results, section 4).

.. list-table::
   :header-rows: 1
   :widths: 8 9 8 8 8 12 47

   * - Device
     - Size
     - Drain
     - Gate
     - Source
     - Role
     - Basis in the paper
   * - MP9, MN16
     -
     - DB
     - D
     - VPWR, VGND
     - data inverter
     - "D (DB) will discharge SB (RB)". The library cell makes DB itself.
   * - MP12
     - 0.42/0.15
     - PS
     - CLK
     - VPWR
     - precharge, stacked
     - "When CLK is low, SB/RB are precharged to high"; the abstract "suppresses the idle leakage by
       stacked transistors". The stack weakens the precharge under a CLK dip (section 3).
   * - MP5
     - 0.42/0.15
     - SB
     - CLK
     - PS
     - precharge, stacked
     - as MP12
   * - MP13
     - 0.42/0.15
     - PR
     - CLK
     - VPWR
     - precharge, stacked
     - as MP12
   * - MP6
     - 0.42/0.15
     - RB
     - CLK
     - PR
     - precharge, stacked
     - as MP12
   * - MN8
     -
     - SB
     - D
     - ES
     - evaluation
     - "When CLK is triggered to high, D (DB) will discharge SB (RB) to low through MN8 (MN7)"
   * - MN11
     -
     - ES
     - RB
     - FOOT
     - cross-coupled
     - "its discharge path MN8 (MN7) has already been turned off by RB (SB)"
   * - MN7
     -
     - RB
     - DB
     - ER
     - evaluation
     - as MN8
   * - MN12
     -
     - ER
     - SB
     - FOOT
     - cross-coupled
     - as MN11
   * - MN13
     -
     - FOOT
     - CLK
     - VGND
     - clocked foot
     - "When CLK is triggered to high"
   * - MP7, MN9
     -
     - S
     - SB
     - VPWR, VGND
     - SB inverter
     - "then S/R are discharged to low", "and S (R) is charged to high (low)"; MN9 is named in the
       stacking sentence beside S
   * - MP8, MN10
     -
     - R
     - RB
     - VPWR, VGND
     - RB inverter
     - as MP7, MN9
   * - MP1
     -
     - QQ
     - QB
     - RB
     - INV1
     - "the data (QQ and QB) stored in MP1, MN1, MP2 and MN2, where SB/RB and S/R act as virtual
       VDD and virtual GND"; "RB, QQ, and S ... are inserted between cascode transistors MP1, MN1"
   * - MN1
     -
     - QQ
     - QB
     - S
     - INV1
     - as MP1
   * - MP2
     -
     - QB
     - QQ
     - SB
     - INV2
     - as MP1
   * - MN2
     -
     - QB
     - QQ
     - R
     - INV2
     - as MP1
   * - MP3
     -
     - QQ
     - SB
     - VPWR
     - charge control
     - "QQ (QB) is charged by MP1 and MP3 (MP2 and MP4)"; "The I-MUX will not discharge QQ (QB)
       until SB (RB) turns off MP3 (MP4)"
   * - MP4
     -
     - QB
     - RB
     - VPWR
     - charge control
     - as MP3
   * - MN5
     -
     - QQ
     - R
     - S
     - I-MUX
     - "for SB = '1' and RB = '0', MN5 is turned on to discharge QQ and Q"
   * - MN6
     -
     - QB
     - S
     - R
     - I-MUX
     - "For SB = '0' and RB = '1', MN6 is turned on to discharge QB"
   * - MN3
     -
     - RB
     - R
     - TR
     - retention
     - "IMD-FF connects SB (RB) with data latch output QB (QQ) through MN4 (MN3 and MN5)"
   * - MN14
     - 0.42/0.35, m = 2
     - TR
     - CLK
     - QQ
     - retention, clocked
     - "since QB (QQ) exists as a discharge path to MN7 (MN8) as CLK = '1'" (section 3)
   * - MN4
     -
     - SB
     - S
     - TS
     - retention
     - as MN3
   * - MN15
     - 0.42/0.35, m = 2
     - TS
     - CLK
     - QB
     - retention, clocked
     - as MN14
   * - MP10, MN17
     -
     - Q
     - QB
     - VPWR, VGND
     - output
     - "MN5 is turned on to discharge QQ and Q". The library cell buffers the output.
   * - MP11, MN18
     -
     - Q_N
     - QQ
     - VPWR, VGND
     - output
     - as MP10, MN17

The core (everything but the data inverter and the output inverters) has 25 devices against the
paper's 22: 16 of the paper's named devices, the four precharge devices (two in series for each of
SB and RB), the two SB and RB inverter PMOS, the clocked foot MN13, and MN14 and MN15. With the data
inverter and the output inverters the cell has 31 devices, or 33 gates with the two fingers of MN14
and MN15. Its total gate width is 15.93 um, against 20.13 um for the earlier core with single
precharge devices and eight fingers (section 3), 21 % less.

The statements of the plan hold for this reading. During evaluation RB, QQ and S share one value,
and SB, QB and R the other. The latch has no DC path in any state (section 5), and every charge
path of QQ and QB passes through MP3, MP4 or the I-MUX as SB and RB select.

3. Two readings of the retention path
=====================================

The paper joins SB to QB through MN4 and gives the retention path "as CLK = '1'", which allows two
readings. In the first, MN3 and MN4 join RB to QQ and SB to QB with no clocked device, so the
precharge device must overpower the retention path when CLK falls. In the second, a device gated
by CLK (MN14, MN15) sits in series with each, so the retention path opens before the precharge
starts. Both were simulated with the hold bench of section 4, which first proves capture. The
unclocked reading (``studies/flop/unclocked.spice``) keeps the 0.84/0.15 um PMOS of the earlier
schematic, precharge devices included. The clocked reading is the core as first chosen, with a
single precharge device on each of SB and RB and eight fingers of MN14 and MN15, kept as
``studies/flop/eight_finger.spice``. The table gives the result of ``tclsh
studies/flop/readings.tcl`` (2026-12-20, schematics).

==========  ============  =======  ======  =============  ===========
reading     corner        capture  upsets  CLK to Q (ns)  SB/RB drift
==========  ============  =======  ======  =============  ===========
clocked     tt_025C_0v40  yes      0       1130.2         0.011 %
clocked     ss_000C_0v36  yes      0       20726          0.012 %
clocked     ff_100C_0v44  yes      0       58.7           0.383 %
clocked     sf_000C_0v36  yes      0       17432          0.074 %
clocked     fs_000C_0v36  yes      2       30723          99.999 %
unclocked   tt_025C_0v40  yes      0       787.5          0.016 %
unclocked   ss_000C_0v36  yes      0       15528          0.005 %
unclocked   ff_100C_0v44  yes      0       43.3           0.642 %
unclocked   sf_000C_0v36  no       (2)     -              -
unclocked   fs_000C_0v36  yes      2       25953          100 %
==========  ============  =======  ======  =============  ===========

The unclocked reading does not capture at sf. There the precharge device (pfet_01v8 0.84/0.15,
0.19 nA) is about 90 times weaker than one nfet_01v8_lvt 0.42/0.35 of the retention path (16.5 nA,
device study section 2), so SB or RB never leaves ground. The clocked reading was chosen.

A clocked device is weak when CLK dips, so MN14 and MN15 were sized against the hold test. With
precharge devices of 0.84/0.15 um, a single MN14 and MN15 of 0.42/0.35 let the precharge lift SB
during the dip at tt, ss and ff, one device 3.36 um wide still failed at ff, and eight fingers of
0.42/0.35 (which keep the narrow-width drive of each finger) passed at tt, ff and sf but failed at
ss. With the precharge devices narrowed to 0.42/0.15 um, eight and six fingers passed at tt, ss, ff
and sf, and four failed at ss. The core took eight. These sizing runs were made on the earlier
schematic, whose other PMOS were 0.84/0.15 um, with ``benches/imd/imd_hold.tcl`` on edited copies
that are not kept. They were not repeated with the 0.65 um PMOS, but the eight-finger core passes
the hold test at tt, ss, ff and sf (table above).

Each precharge device was then made two pfet_01v8 0.42/0.15 in series, both gated by CLK (MP12 with
MP5, MP13 with MP6). The stack is weaker than one device at the middle gate voltage of a dip, so
fewer retention fingers hold against it. The fingers were chosen again with ``tclsh
benches/imd/imd_hold.tcl -corner`` on copies of the stacked schematic that differ only in the count
(2026-12-20, copies not kept). The table gives the result.

=======  ============  =============  ======  ===========
fingers  corner        CLK to Q (ns)  upsets  SB/RB drift
=======  ============  =============  ======  ===========
1        tt_025C_0v40  788.8          2       100.0 %
1        ss_000C_0v36  15283          2       100.0 %
1        ff_100C_0v44  42.07          2       100.0 %
2        tt_025C_0v40  817.8          0       0.009 %
2        ss_000C_0v36  15836          0       0.008 %
2        ff_100C_0v44  43.95          0       0.317 %
=======  ============  =============  ======  ===========

One finger flips at every corner and two hold, so the cell has two. Two changes with less gate
width were tried the same way at tt, ss and ff, both with the stacked precharge and one finger:
MN14 and MN15 at 0.42/0.50, and MN3, MN4, MN14 and MN15 all at 0.42/0.50. Both flipped at all three
corners. A third precharge device in each stack with one finger has the same total gate width as
two fingers, so it was not tried. Three shorter single fingers, which have less gate width than two
fingers of 0.42/0.35, were searched with the dip search of section 4.1 on edited copies that are not
kept (2026-12-20), made from the cell with its clocked foot split in two (section 7.4): MN14 and
MN15 at 0.42/0.18 held 0.160 to 0.170 V below VDD at tt, ss and ff, at 0.52/0.22 0.170 to 0.180 V,
and at 0.52/0.18 0.165 to 0.170 V. All three fall short of the row's 0.20 V, so the cell keeps two
fingers of 0.42/0.35.

At fs neither reading passes the hold test, nor does the stacked core (section 4). There a
pfet_01v8 is about 20 times stronger than an nfet_01v8_lvt, and a 0.20 V dip leaves CLK at 0.16 V,
so the precharge devices lift SB or RB and the flop takes the changed D. The hold row of the specification binds at tt, ss and ff, and the fs
result stands in ``signoff/pending`` as ``miss:proof:hold/fs_000C_0v36``.

4. Hold test
============

The hold bench ``benches/imd/imd_hold.tcl`` runs two flops in one transient. Flop a captures 1
and flop b captures 0 at the second rising edge, after each has stored the opposite value. Five
CLK-to-Q delays after the edge D changes and is kept. Ten delays after the edge CLK dips by 0.20 V
for 100 CLK-to-Q delays at half amplitude, with linear edges of 10 delays each, and returns to VDD
ten delays before the falling edge. A case is upset when Q crosses VDD/2 to the wrong value before
the next rising edge, or when SB or RB lies more than 10 % of VDD from its evaluated level just
before the falling edge. The bench first measures CLK to Q on a capture run of D = 0, 1, 0 and
reports a flop that does not capture as works = 0 with both cases upset. Its maximum step is 1/100
of a CLK-to-Q delay in the hold run and 1/5000 of a clock phase in the capture run.

The bench runs as the ``[[bench]]`` imd_hold of ``signoff/ntv_flop.toml`` under ``signoff sim
--schematic`` at tt, ss and ff until the layout exists, and on its own with ``-corner`` for the
studies. The planted fault ``tests/faults/cut_retention.patch`` removes the whole retention path
(MN3, MN4, MN14 and MN15), so that no device joins SB or RB to the latch. The table gives both
copies from ``tclsh studies/flop/proof.tcl -jobs 4`` (2026-12-20). The drift is the worst distance
of SB or RB from its level at the falling edge.

============  ===========  ===========  ============  ======  =========  ===========
corner        CLK to Q     CLK to Q     intact drift  upsets  cut copy   cut drift
              rise (ns)    fall (ns)                          upsets
============  ===========  ===========  ============  ======  =========  ===========
tt_025C_0v40  817.8        784.9        0.009 %       0       2          100.0 %
ss_000C_0v36  15836        15068        0.008 %       0       2          100.0 %
ff_100C_0v44  44.0         40.2         0.317 %       0       2          100.0 %
sf_000C_0v36  15075        10353        0.061 %       0       2          20.0 %
fs_000C_0v36  27573        24124        100.000 %     2       2          100.0 %
============  ===========  ===========  ============  ======  =========  ===========

The intact flop keeps the discharged node within 1.4 mV of ground (0.317 % of 0.44 V at ff) through
the dip, about 30 times inside the 10 % limit. The cut copy captures both values at all five
corners. At tt, ss, ff and fs the dip precharges its floating node fully, so the flop takes the
changed D. At sf the floating node rises to 72 mV (20 % of VDD) without Q crossing VDD/2, which
still upsets both cases by the 10 % rule. At fs the intact flop also flips in both cases, the
listed miss ``miss:proof:hold/fs_000C_0v36`` (section 3).

The table gives the result of ``signoff sim signoff/ntv_flop.toml imd_hold --schematic -j 3``
(2026-12-20), which meets the noise_hold row at the three corners. Its CLK to Q is the larger of
the rise and fall delays.

============  =============  ======  ===========
corner        CLK to Q (ns)  upsets  drift
============  =============  ======  ===========
tt_025C_0v40  817.8          0       0.009 %
ss_000C_0v36  15836          0       0.008 %
ff_100C_0v44  43.95          0       0.317 %
============  =============  ======  ===========

4.1 Deepest dip held
--------------------

The row fixes the dip at 0.20 V below VDD. ``studies/flop/dip.tcl`` finds the deepest dip that the
flop holds by bisection on the depth, from 0.10 V to 0.30 V below VDD in steps of 5 mV. Each step
is one hold run of the bench above, with both evaluation-phase cases, a dip of 100 CLK-to-Q delays
and the delay of one capture run per core and corner, and it holds when neither case is upset. The
deep end lies past VDD/2 at every corner, because at ss the row's own dip already leaves CLK at
0.16 V, below VDD/2. A flop that upsets at the shallow end, or holds at the deep end, has no answer
in range and is printed as such, never as a depth. A search takes the two ends and at most six
halvings.

The table gives the result of ``tclsh studies/flop/dip.tcl -jobs 4`` (2026-12-20, schematics) for
the earlier core (``studies/flop/eight_finger.spice``) and the cell. The first upset is one step
deeper than the deepest dip held.

=============  ============  =============  =============  ===========  =============
core           corner        CLK to Q (ns)  deepest held   CLK there    first upset
                                            (V below VDD)  (V)          (V below VDD)
=============  ============  =============  =============  ===========  =============
eight fingers  tt_025C_0v40  1130.2         0.215          0.185        0.220
eight fingers  ss_000C_0v36  20726          0.210          0.150        0.215
eight fingers  ff_100C_0v44  58.7           0.220          0.220        0.225
stacked, two   tt_025C_0v40  817.8          0.200          0.200        0.205
stacked, two   ss_000C_0v36  15836          0.200          0.160        0.205
stacked, two   ff_100C_0v44  43.95          0.200          0.240        0.205
=============  ============  =============  =============  ===========  =============

The cell meets the row with less than 5 mV of dip to spare at all three corners, where the
eight-finger core had 10 to 20 mV. Every run either held with SB and RB within 0.4 % of VDD of their
levels or flipped both cases fully (drift above 99.99 %), so the answer rests on the flip and not on
the 10 % limit. The first upset of the cell at tt was rerun at a quarter of the step
(``tests/dip.test``) and flipped again. Three fingers, searched the same way on an edited copy that
is not kept, held 0.210 V at tt, 0.205 V at ss and 0.215 V at ff. The finger count is still to be
confirmed on the extracted netlist, which waits for the layout.

5. Schematic proof
==================

``tclsh studies/flop/proof.tcl`` runs the following at tt, ss and ff, and at sf and fs at 0 °C,
0.36 V, each corner as its own process, and fails unless every item passes or stands as a
``miss:proof:`` row of ``signoff/pending``.

=============  ===========================================================================
item           passes when
=============  ===========================================================================
capture        D = 0, 1, 0 gives Q and Q_N within 10 % of their rails after each edge
long_hold      with phases of ten base phases, Q and Q_N never cross VDD/2 while D toggles
               every base phase, through CLK high and CLK low
static         the supply current with static inputs, CLK high and low, both states, stays
               under a quarter of the current of an on pfet_01v8 0.84/0.15 against an on
               nfet_01v8_lvt 0.42/0.35, which any DC path through two devices exceeds
powerup        after each of the four power-up cases, the first rising edge leaves Q = D
hold           the hold test of section 4 gives no upset
cut_caught     the cut copy captures and the hold test upsets it (tt, ss and ff only)
=============  ===========================================================================

The base phase is 10 us at tt, 1 us at ff and 200 us at ss, sf and fs. The results are kept in
``build/flop/proof.txt``.

6. Power-up
===========

The power-up bench ramps the supply from 0 to VDD in a tenth of a base phase with CLK and D each
tied low or to the supply, holds for two base phases, reads the state, and then gives one rising edge (after a low
phase where CLK started high). With CLK high during the ramp, the evaluation stack is already on,
so the flop comes up holding D, with SB or RB low and the other high. SB = RB = 0 does not occur,
because neither node has a path to ground until the other has risen. With CLK low, SB and RB come
up precharged, and Q takes either value until the first rising edge captures D. In every case the
first rising edge clears the state. The table gives the figures of ``tclsh studies/flop/proof.tcl
-jobs 4`` (2026-12-20), where IDD is the average supply current over the second base phase.

============  =========  ======  ======  ======  ======  ======  =========
corner        CLK, D     SB      RB      S       R       Q       IDD
                         (mV)    (mV)    (mV)    (mV)    (mV)    (pA)
============  =========  ======  ======  ======  ======  ======  =========
tt_025C_0v40  high, 0    400.0   0.0     0.0     400.0   0.0     376.5
tt_025C_0v40  high, 1    0.0     400.0   400.0   0.0     400.0   376.7
tt_025C_0v40  low, 0     399.9   400.0   0.0     0.0     400.0   31.2
tt_025C_0v40  low, 1     400.0   399.9   0.0     0.0     0.0     37.0
ss_000C_0v36  high, 0    360.0   0.0     0.0     360.0   0.0     18.7
ss_000C_0v36  high, 1    0.0     360.0   360.0   0.0     360.0   18.6
ss_000C_0v36  low, 0     360.0   359.9   0.0     0.0     360.0   0.7
ss_000C_0v36  low, 1     359.9   360.0   0.0     0.0     0.0     0.7
ff_100C_0v44  high, 0    440.0   0.7     0.7     440.0   0.4     9730
ff_100C_0v44  high, 1    0.7     440.0   440.0   0.7     440.0   12675
ff_100C_0v44  low, 0     438.6   440.0   0.5     1.3     440.0   15008
ff_100C_0v44  low, 1     440.0   438.6   1.3     0.5     0.4     17956
sf_000C_0v36  high, 0    359.9   0.0     0.0     359.9   0.0     1.0
sf_000C_0v36  high, 1    0.0     359.9   359.9   0.0     359.9   0.8
sf_000C_0v36  low, 0     359.6   358.2   0.0     0.0     359.9   1.5
sf_000C_0v36  low, 1     358.2   359.6   0.0     0.0     0.0     1.3
fs_000C_0v36  high, 0    360.0   2.5     2.2     360.0   1.2     49.9
fs_000C_0v36  high, 1    2.5     360.0   360.0   2.2     360.0   64.0
fs_000C_0v36  low, 0     359.9   360.0   1.2     3.6     360.0   70.5
fs_000C_0v36  low, 1     360.0   359.9   3.6     1.2     1.2     84.6
============  =========  ======  ======  ======  ======  ======  =========

With CLK high the precharge devices are off, and the node that comes up high (SB or RB) rises
slowly. It reaches 90 % of VDD 13.2 us after the ramp starts at tt and 368 us at ss, inside the
averaging window, so the IDD of the CLK-high cases at these two corners includes the end of that
rise. At the time the state is read the current is of the size of the leakage (20 pA and 17 pA at
tt, 1.1 pA and 0.7 pA at ss, for D = 0 and 1). These figures were measured on the power-up deck of
the proof with added probes (2026-12-20).

The supply current is that of the schematic, whose devices carry no junction areas, so it
overstates leakage (device study section 1). The static current with CLK running (item static of
section 5) is of the same size as the leakage: 58 pA at tt, 1.7 pA at ss, 18 nA at ff, 2.3 pA at sf
and 85 pA at fs.

7. Layout status
================

The flop is not drawn yet. This section records the four layout studies of 2026-12-20, so the next
attempt starts from them. The first two were made on the eight-finger core and the last two on the
stacked core of section 3. None of them left code in the repository.

The template holds what the flop needs beyond the combinational cells: a column with an nfet and no
pfet (the retention fingers, MN3 to MN8, MN13), a column with a pfet and no nfet, and pfet runs
0.42 um wide for the precharge devices. Both XOR layouts build unchanged with it (their Magic views
compare equal before and after).

7.1 First study: hand routing
-----------------------------

The floorplan studied places, from left to right: the output inverters, the pfets whose source is
VPWR (MP3, MP4, MP7, MP8) as pfet-only columns, the latch (MN1, MN2, MN5, MN6, MN9, MN10 with MP1
and MP2), MN4, the MN15 fingers, the MN14 fingers, MN3, and the evaluation path (MN7, MN12, MN11,
MN8, the DB inverter, MN13 with MP6 and MP5). The two finger blocks share one CLK poly strip. With
the 0.21 um widening of each contacted gap that lets a vertical li1 wire pass between two gate
pads, this floorplan is 68 sites wide (85 um2, 3.6 times sky130_fd_sc_hd__dfxbp_1).

In a column that holds a gate pad, li1 can run horizontally only on the lanes at y = 0.85 um (if
the pad's cut is raised 0.03 um), 1.53 um and 2.21 um; with the three met1 tracks that the plan
allows the flop, that is six horizontal paths, and every vertical li1 wire of another net closes a
lane at its x. The six latch nets (QB, QQ, S, R, SB, RB) all reach past the latch, so six nets cross
every column at the latch's edge. Hand routing and a maze search with rip-up did not close: each
order that routed five of the latch nets left the sixth with no path.

7.2 Second study: a routing grid and a negotiated search
--------------------------------------------------------

The second study drew the flop at a fixed gate pitch of 0.68 um, so that every gap and gate centre
lies on a 0.34 um grid that matches the li1 lanes (y = 0.51, 0.85, 1.19, 1.53, 1.87 and 2.21 um).
The geometry that this needs is listed below.

==============================  ============================================================
item                            value
==============================  ============================================================
gate pitch                      0.68 um; contacted gaps 0.33 um between nfet gate edges
pad cut                         y = 1.105 to 1.275 um, so li1 at 0.85 um passes under a pad
pfet row, psdm                  from 1.51 um and 1.385 um (licon.9 and psdm enclosure)
met1 tracks                     0.51, 1.19 and 1.87 um (never neighbours, so P4 never binds)
retention fingers               no pad; one poly strip at y = 0.145 to 0.295 um under the nfet row
pfet-only clock gate            its poly carried down to the strip through a column with no nfet
empty columns                   no poly; a diffusion runs on under one only between equal nets
==============================  ============================================================

One complete flop drawn in this geometry (with its routing still shorted) gave only nwell.4, LU.2
and LU.3 under Magic's full rule deck, the same three that every cell shows before a tap, so the
pitch, the strip and the raised pad are clean.

The routing was searched with negotiated congestion over that grid, outside the repository. The
search modelled the 0.08 um li1 end of each contact and pad (either both sides or both ends), poly
bridges between gates of one net, met1 straps with 0.29 x 0.23 um pads and no mcons on neighbouring
grid points, and pin access. The counts of shorted grid points that it left are given below. Each
row is the best of two to eight seeds of 150 to 300 iterations.

==========================================================  ===========  ===========
case                                                        columns      shorts left
==========================================================  ===========  ===========
latch alone (MN1, MN2, MN5, MN6, MN9, MN10, MP1 to MP4,     43           0
MP7, MP8), an empty column after each gap
the same latch, three nets leaving on each side             51           1
the same latch, all six nets leaving on one side            51           15
the same latch with two empty columns after each gap,       83           0
three nets leaving on each side
the same, four nets leaving on one side and two on the      83           1
other
the same, all six nets leaving on one side                  83           6
outputs and latch, the pins held clear                      51           0
finger block, MN13, evaluation path and DB inverter         53           0
whole flop, latch beside the finger blocks                  77 to 115    5
(about thirty floorplans, pins not held clear)
whole flop, latch beside the finger blocks, pins held       111 to 153   8
clear (eight floorplans)
whole flop, latch halves on either side of the finger       91 to 119    20
blocks, pins held clear
whole flop with a fourth met1 track at 2.21 um, pins held   121          5
clear
==========================================================  ===========  ===========

A whole-flop floorplan of 77 to 153 grid columns is 58 to 114 sites (73 to 143 um2, 3.1 to 6.0
times sky130_fd_sc_hd__dfxbp_1). A pin is held clear when no other net has an mcon within one grid
point of it, so that a router's pad beside it keeps 0.14 um from every met1 pad. Holding the other
nets' li1 away as well blocked the output inverters' own gate pads.

The latch is where it fails. It routes alone, and with one empty column after each gap it does not
route once its nets must also leave it. With two empty columns after each gap (83 grid columns for
the latch alone) it routes with three nets leaving on each side: QB, S and SB towards MN4 and the
MN15 fingers, QQ, R and RB towards MN3 and the MN14 fingers. A fourth met1 track did not close the
whole flop either, so the three-track limit of the plan is not the only obstacle.

A floorplan built on that latch puts the MN15 block on one side of it and the MN14 block on the
other, so the clock strip is split in two and CLK, and SB or RB for the evaluation path, must also
cross the latch. With the Q inverter at one end, the DB inverter and the D pin at the other, and the
Q_N inverter between MN13 and the evaluation path, such a floorplan is 153 to 161 grid columns (114
to 120 sites, 6.0 to 6.3 times sky130_fd_sc_hd__dfxbp_1) and its best search left 4 shorts, all
inside the latch, which a rip-up of one to five nets at a time did not remove. The size alone
argues for split nfet and pfet gates with offset pads, as the kit's flops use, before the next
attempt draws any of this.

7.3 Third study: tracks against the nets that cross a cut
---------------------------------------------------------

The stacked core needs 20 nfet gates (MN14 and MN15 at two fingers each) and 13 pfets. With each
pfet placed over an nfet of the same gate net, so that no column holds two gate nets, two orders of
the columns were drawn with ``tcl/template.tcl`` without their wiring. Their devices, contacts and
diffusion breaks need 38 and 39 sites (17.5 and 17.9 um, 47.6 and 48.8 um2), and Magic's full rules
found nothing in them beyond nwell.4, LU.2 and LU.3, which every cell shows before a tap. The area
aim is therefore within reach of the devices. The wiring is what does not fit.

The template leaves the wiring few horizontal paths. li1 is 0.17 um wide with 0.17 um spaces, so
between the li1 of the nfet contacts (top at 0.595 um) and that of the pfet contacts on the 1.87 um
lane (bottom at 1.785 um) there is room for exactly three lanes, at 0.85, 1.19 and 1.53 um, and the
gate pads take the 1.19 um lane at every column that has one. The 0.85 um lane is free only when the
pads are raised 0.03 um (cut from 1.105 to 1.275 um). Above the pfet contacts one lane remains at
2.21 um, which every VPWR contact crosses on its way to the rail. A column where no net turns thus
offers three li1 lanes and the three met1 tracks, six paths in all, and every riser through the row
gap closes the li1 lanes that it crosses at its x.

The latch devices (MN1, MN2, MN5, MN6 and MP1 to MP4) connect to QQ, QB, S, R, SB and RB, and each
of these six nets also reaches the retention, evaluation or inverter devices. A cut between the
latch and those devices is therefore crossed by all six, and by CLK as well where the two finger
pairs or MN13 lie on both sides of it. The count was taken for five orders of the columns, by
listing for every cut between two columns the signal nets with terminals on both sides. The table
gives the largest count of each order. The count was made with a short script outside the
repository.

==================================================================  ===========
order of the columns                                                 most nets
                                                                     at one cut
==================================================================  ===========
retention and evaluation in one diffusion, latch halves at both      9
ends
latch, then S inverter and MN4 with MN15, then evaluation; MN14      7
and MN3 on the far side of the latch
both finger pairs side by side, latch beside the S inverter          7
evaluation, QB retention, QQ retention, inverters, then the latch    6
with its pfets apart from its nfets
retention and evaluation in one diffusion, then the whole latch      7
==================================================================  ===========

At six or more nets against six paths, with risers closing li1 lanes wherever a net changes layer,
no order leaves the margin that routing needs, so no wiring was drawn. The choice of a remedy is
left to a review of the plan. It can give the flop more inner met1 tracks (each adds one path at every
column, at the cost of access positions for the router), a taller gap between the device rows (the
bottom keep-out of the library plan, "slidx_ntv: near-threshold cells for sky130_fd_sc_hd rows",
section 5, sets the nfet row at 0.37 um, against the kit's 0.235 um),
or a cell two rows high.

7.4 Fourth study: a split foot, and the paths into the latch
------------------------------------------------------------

The fourth study tried two changes of the circuit for the layout's sake and planned the wiring of
the evaluation path and the retention columns on paper. Nothing of it was drawn in Magic beyond a
scratch copy of the evaluation path, which is not kept.

The single foot MN13 joins both evaluation branches at FOOT, so the evaluation path needs a wire
from FOOT to the foot device. A copy of the cell with one foot for each branch (MN11 and MN12 each
over its own clocked nfet_01v8_lvt 0.42/0.35 to VGND) passed every item of the proof of section 5
at the five corners, with CLK to Q at tt 859.4 ns against 817.8 ns, and ``make dip`` found the same
deepest dip, 0.200 V, at tt, ss and ff. The characteriser then failed on it
(``tclsh tests/char_flop_cases.tcl -jobs 6``, 2026-12-20): at tt, ss and ff some setup searches
for a stored 1 ended at a point where CLK to Q had grown by only 7.1 to 7.8 % and the next step lost
the data, so the setup rule of 10 % growth has no answer on that copy, and at ss the search for the
low pulse width failed at the top of its range. The cell keeps the single foot. On the same copy
a second RB inverter for MN3 alone passed the proof with a static current of 98.7 pA at fs against
the item's 99.2 pA, and a second SB inverter for MN4 added to it failed the static item at fs with
about 110 pA, so extra inverters do not ease the wiring either.

The plan on paper found four limits that the earlier studies did not state.

- A poly contact keeps 0.19 um from ndiff and 0.11 um from psdm (from 1.385 um, section 7.2), so its
  cut lies between 0.98 and 1.275 um. Poly beyond the row gap can join gates of one net but cannot
  reach li1, so it is no second routing layer. The kit's poly reaches 2.615 um, so a clock bar above
  the pfet row ends there and keeps 0.21 um from the pfet gate ends: it fits over the 0.42 um
  precharge pfets (gate ends at 2.06 um) and over nfet-only columns, not over 0.65 um pfets (gate
  ends at 2.29 um).
- With the single foot and the DB inverter beside the SB end, the evaluation path alone takes all
  three tracks. DB joins the DB inverter to MN7, RB joins MN11 to RB1 and SB joins MN12 to the SB
  contact, and the three spans overlap. The
  li1 lanes above the precharge pfets are cut by their VPWR contact, and the row gap holds the FOOT
  wire and the clock and gate pads.
- The retention columns can be ordered so that all six latch nets leave them on one side: MN14 and
  MN3 with their own RB contact, then MN4 and MN15 with their own SB contact, no pfets above them,
  the TR link on the 0.51 um track and the TS link on the 0.85 um lane. QB then leaves on the 0.51
  um track, RB on 0.85 um, SB on 1.19 um, S on the li1 lane at 1.19 um, and R and QQ on li1 lanes
  at 1.53 and 1.87 um above the pad row.
- The latch begins with a pfet row, whose contacts' li1 reaches from 1.55 to 1.72 um. R and QQ must
  therefore go down into the row gap, where S already holds one of its two li1 lanes, or up over the
  pfet contacts, where the latch's first VPWR contact cuts them. In every order of the latch tried on
  paper one of the six nets was left without a path.

One option within the plan was not tried. With the contacts on both sides of a gate set 0.425 um
(nfet) or 0.34 um (pfet) from its centre, a li1 wire 0.17 um wide passes over the gate between them,
so a net can cross a device row there: from the row gap to the 0.51 um track, or to the lanes above
the pfets. Each widened contact side costs 0.11 um (nfet) or 0.125 um (pfet). This adds ways into
the lanes, not lanes: li1 stays one layer, so each crossing of the latch nets still needs a met1
strap.


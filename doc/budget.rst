==============
Build budgets
==============

1. Minutes of each target
=========================

``make check`` runs every step below in turn and prints the minutes of each. The table gives the
minutes of one run of ``bash .ci/run`` in a fresh clone of main (commit caa6406) with an empty
HOME, held to 2 cores of the 8-core machine with ``taskset -c 0,1`` so that ``nproc`` also gave 2
(2026-12-20), against the budget of each target. Targets without a budget of their own are marked
so. For 2.6 minutes of the run the dip search of ``make dip`` ran on two of the other cores.

===========  ==================================================  ============  ===============
target       does                                                2 cores       budget, 2 cores
===========  ==================================================  ============  ===============
layout       Magic Tcl for each cell, GDS and LEF                0.0           1 min
extract      ``signoff extract`` for each cell                   0.1           1 min
char         probes and tables of xor2_1, xnor2_1 and xor3_1     8.1           15 min
             at tt, ss and ff, Liberty of each corner
verilog      Verilog models with specify blocks                  0.0           (none)
block        OpenROAD-flow-scripts on the SECDED block, its      3.8           5 min
             dump and summary
test         tcltest files under ``tests/``, 408 cases           1.7           3 min
docs         every document under ``doc/`` through docutils      0.1           (none)
device       device study at five corners                        0.2           (none)
vectors      function check, schematics at five corners and      0.1           (none)
             extracted netlists at sf and fs
lvtn_hvtp    lvtn.9 and lvtn.2 on the abutment arrays            0.1           (none)
pin_access   OpenROAD pin access, 3 cells in N and FS            0.1           (none)
flop         flop schematic proof at five corners and the hold   2.2           (none)
             bench under ``signoff sim`` at tt, ss and ff
signoff      ``signoff run signoff/ntv.toml``, whole             0.6           25 min
===========  ==================================================  ============  ===============

The whole of ``make check`` took 17.1 minutes on 2 cores, and every target with a budget is inside
it. ``make block`` alone had taken 4.5 minutes (267 s) in an earlier fresh clone (commit a1233e6)
under ``taskset -c 0,1``, while other jobs ran on the remaining six cores, and the detailed route
took 208 s of that. The characterisation took 14.9 minutes in the earlier record of commit 7cc8e89,
when other jobs also ran on the remaining six cores, and 8.1 minutes here. Its three tables decks
of xor3_1 took 201 to 248 s each in that record, and its nine probe and nine tables decks share two
cores. ``char/characterise.tcl`` now starts the decks of the cell with the most arcs first. With
that order ``make char`` alone, from an empty ``build/char`` and held to 2 cores on an otherwise
idle machine, took 11.3 minutes (2026-12-20). If another cell takes it past 15 minutes, the plan is to split each tables deck of a
three-input cell by input, which keeps the step rules of each run as they are. The hold bench
alone takes about 19 s on one core at tt: one capture run and one run of 130 CLK-to-Q delays at
1/100 of a delay a step.

``make dip``, which is not part of ``make check``, searched both cores at tt, ss and ff in 153 s
(2.6 minutes) under ``taskset -c 2,3`` (2026-12-20), six capture runs and 44 hold runs in all.

2. Where the time goes
======================

Every own deck loads the SKY130 models as ``.include`` lines of the corner's section, written out
by ``ngspice::section`` in ``tcl/ngspice.tcl``, which takes under a second, where a ``.lib`` call
of the combined library took about 8 s a deck. Every run also gets a start-up file that sets one
OpenMP thread. Without it ngspice starts two threads, and two runs sharing two cores then spin
against each other. Two copies of the flop's capture deck at tt, run side by side under
``taskset -c 6,7`` on 2026-12-20, took 5.5 minutes with the default threads and 7 s with one
thread each.

==============
Build budgets
==============

1. Minutes of each target
=========================

``make check`` runs every step below in turn and prints the minutes of each. The figures were taken
from two runs of ``bash .ci/run`` on 2026-12-19, each in a fresh clone of main with an empty HOME.
One run had all 8 cores of the machine, and the other was held to 2 cores with
``taskset -c 0,1``, so that ``nproc`` also gave 2. The table gives the minutes of both runs
against the budget of each target.

==========  ===================================================  ======  ======  ==========
target      does                                                 8 cores 2 cores budget
==========  ===================================================  ======  ======  ==========
layout      Magic Tcl for each cell, GDS and LEF                  0.0     0.0     1 min
extract     ``signoff extract`` for each cell                     0.1     0.1     1 min
verilog     functional Verilog models                             0.0     0.0     (none)
test        tcltest files under ``tests/``                        1.2     1.2     3 min
device      device study at five corners                          0.3     1.0     (none)
vectors     function check at five corners, both netlists         0.8     3.6     (none)
lvtn_hvtp   lvtn.9 and lvtn.2 on the abutment arrays              0.2     0.1     (none)
signoff     ``signoff run signoff/ntv.toml``, whole               0.3     0.3     25 min
==========  ===================================================  ======  ======  ==========

The whole of ``.ci/run`` took about 3 minutes on 8 cores and about 6.5 minutes on 2 cores,
including ``apt-get``. Every target is inside its budget. The device study, the function check
and the lvtn.9 check have no budget of their own, and they add 1.3 minutes on 8 cores and 4.7
minutes on 2 cores.

2. Where the time goes
======================

Loading the SKY130 models takes ngspice about 10 to 13 s of every deck, while one transient of a
small cell takes milliseconds (``doc/device_study.rst``, section 6). The function check writes
one deck for each cell, corner and netlist, which is 20 decks for two cells, so on 2 cores it
costs about ten model loads in a row. Its time grows with the number of cells and not with the
number of vectors.

3. Not measured yet
===================

The characterisation target (budget 15 minutes) and the routed block (budget 5 minutes) do not
exist yet. Their minutes stand as ``study:budget:char`` and ``study:budget:block`` in
``signoff/pending``.

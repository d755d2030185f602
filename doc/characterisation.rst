=======================
Characterisation rules
=======================

1. Method
=========

Every cell is characterised on the netlist that ``signoff extract`` writes, with the kit's combined
device models and the options of ``tcl/ngspice.tcl`` (gmin and abstol of 1e-15). One batched
ngspice deck holds every table point of a cell at one corner, each point as its own run. Delays
use 50 % thresholds and slews 20 to 80 %, with a straight input ramp. The characteriser is not
written yet, and the library has no Liberty file.

2. Flip-flop constraints
========================

The following rules hold for the flop's constraints. They come from the second review of the
plan (``doc/design_review.rst``, rows S1 and S2).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Constraint
     - Rule
   * - setup, hold
     - The data edge is moved against CLK until CLK to Q grows by 10 % over its value with the
       data settled early, and Q must still capture the new value. The written constraint is that
       point, so a path that meets it sees at most 1.1 times the tabulated CLK to Q. A test
       simulates the delay at the written constraint.
   * - min_pulse_width
     - The shortest CLK high phase and the shortest CLK low phase that still capture both data
       values (D rising and D falling before the edge) are measured at every corner. The low phase
       must recharge the precharged node, so it is the binding one at ss. Both go into Liberty as
       min_pulse_width and into the Verilog specify block as ``$width``, and a test runs a pulse
       just short of each width, which must lose the data.

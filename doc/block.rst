============
Routed block
============

1. Design
=========

slidx_ntv_secded is a registered (39,32) Hamming SECDED encoder and syndrome check, built from
xor2_1, xnor2_1 and xor3_1 with kit registers. The encoder gives the seven check bits of a 32-bit
word. The syndrome check computes the same bits over a received 39-bit word and XORs them with the
check bits received. Every input and every output is registered on the rising edge of clk, so the
outputs follow the inputs by two rising edges. The block shows that the drawn cells place,
route and pass DRC and LVS beside kit cells. It gives no timing result (section 8).

Data bit i sits at the (i+1)th Hamming position that is not a power of two (3, 5, 6, 7, 9 and so
on). Check bit k for k = 0 to 5 is the parity of the data bits whose position has bit k set, and
check bit 6 is the parity of the data bits and checks 0 to 5. The ports are listed below.

=============  =========  =====  ================================================================
port           direction  width  function
=============  =========  =====  ================================================================
clk            input      1      clock of every register
tx_data        input      32     word to encode
rx_word        input      39     received word, data in bits 31 to 0, check bits 0 to 6 in bits
                                 32 to 38
tx_check       output     7      check bits of tx_data, check bit k in bit k
rx_syndrome    output     7      check bits of the received data XOR the received check bits,
                                 bit 6 over the whole word
=============  =========  =====  ================================================================

A zero syndrome marks a clean word. Bit 6 set marks an odd number of flipped bits, and a nonzero
syndrome with bit 6 clear an even number.

2. Cells
========

``block/secded.tcl`` writes the structural netlist ``block/secded.v``. Each check bit is a parity
tree whose leaves go into xor3_1 by threes and a last pair into xnor2_1. Upper levels pair nodes
through xor2_1 and xnor2_1 in turn, and the root takes the type that makes its output the true
parity. The table gives the cells of the netlist by part.

=============================  =======  ===============  =====
cell                           encoder  syndrome check   total
=============================  =======  ===============  =====
sky130_fd_sc_hd__dfxtp_1       39       46               85
slidx_ntv__xor3_1              36       37               73
slidx_ntv__xor2_1              17       26               43
slidx_ntv__xnor2_1             12       28               40
total                          104      137              241
=============================  =======  ===============  =====

The encoder's registers hold tx_data and tx_check, and those of the syndrome check hold rx_word
and rx_syndrome.

3. Flow
=======

``make block`` runs OpenROAD-flow-scripts (``FLOW_HOME``, by default /opt/orfs/flow) in
``build/block/`` on the given netlist with the settings of ``block/config.mk``. It then dumps the
final database and writes ``build/block/summary.txt``. The target fails if a cell of the netlist
changed master, left the block or moved off a library net, or if an added cell sits on a library
net. The settings that matter are listed below.

==================================  ===========================================  ================================
setting                             value                                        reason
==================================  ===========================================  ================================
PLATFORM                            sky130hd                                     kit rows, tap and fill cells
SYNTH_NETLIST_FILES                 ``block/secded.v``                           netlist given, synthesis skipped
ADDITIONAL_LEFS, ADDITIONAL_GDS     the library's built LEF and GDS              library cells beside the kit's
ADDITIONAL_LIBS                     ``slidx_ntv__tt_025C_0v40.lib``              library timing arcs
clock                               10 us, input and output delay 2 us           the library's delays at 0.40 V
CORE_UTILIZATION                    40 %
PLACE_DENSITY                       0.60
PRE_FLOORPLAN_TCL, POST_PDN_TCL     ``block/dont_touch.tcl``                     resizer kept off library cells
                                                                                 and their nets
PRE_PDN_TCL                         ``block/release.tcl``                        library cells freed for the
                                                                                 power grid's connection
DONT_BUFFER_PORTS                   1                                            no port buffers
OR_SEED                             1                                            fixed seed of the detailed
                                                                                 router
NUM_CORES                           ``nproc``
==================================  ===========================================  ================================

The library cells' output transitions at 0.40 V exceed the kit Liberty's 1.5 ns slew limit, so the
resizer must be kept off every net of a library cell and must add no cell on one. Before the
floorplan, ``block/dont_touch.tcl`` marks the library cells and the signal nets that touch them
as dont_touch (156 cells and 227 nets). The power grid's global connection passes over dont_touch
instances, so ``block/release.tcl`` frees the library cells alone before it, and
``block/dont_touch.tcl`` marks them again after it. The netlist's clock net reaches kit registers
alone and is built by clock-tree synthesis.

4. Results
==========

The figures below are those of one run of ``make block`` on 8 cores on 2026-12-20, which took 2.0
minutes of wall clock for the flow and the dump.

=============  =========================================================
figure         value
=============  =========================================================
die            112.15 × 112.15 um
core           109.48 × 106.08 um, 11613.6 um²
utilisation    45.8 % (every cell but fill, over the core)
instances      1383 (241 of the netlist, 1142 added by the flow)
=============  =========================================================

Every cell of the netlist kept its master. The flow added the cells below, and none other.

=================  ===============================  =====
role               cell                             count
=================  ===============================  =====
clock tree         sky130_fd_sc_hd__clkbuf_16       9
CTS dummy loads    sky130_fd_sc_hd__clkinv_2        3
\                  sky130_fd_sc_hd__inv_6           2
\                  sky130_fd_sc_hd__inv_8           1
\                  sky130_fd_sc_hd__clkbuf_8        1
antenna diodes     sky130_fd_sc_hd__diode_2         3
taps               sky130_fd_sc_hd__tapvpwrvgnd_1   143
fill               sky130_fd_sc_hd__fill_1          180
\                  sky130_fd_sc_hd__fill_2          168
\                  sky130_fd_sc_hd__fill_4          136
\                  sky130_fd_sc_hd__fill_8          496
=================  ===============================  =====

The resizer added no buffer and resized no cell. The summary check found no added cell on a
library net, and every library pin kept the net of the netlist. The three antenna diodes sit on
kit nets (the input ports rx_word[15], rx_word[16] and rx_word[19], which drive kit registers
alone). The global router's antenna repair inserted four jumpers and one diode, and the repair
after detailed routing inserted two diodes. The flow's last antenna check found no violation.

5. Detailed routing
===================

The detailed router starts again from iteration 0 after the antenna repair, which makes a second
pass. The table gives the violations after each iteration of the run of section 4.

====  =========  ===============  ==========
pass  iteration  kind             violations
====  =========  ===============  ==========
1     0          optimization     50
1     1          optimization     9
1     2          optimization     3
1     3          guides tiles     1
1     4          guides tiles     1
1     5          stubborn tiles   1
1     10         guides tiles     1
1     11         stubborn tiles   1
1     15         guides tiles     1
1     16         stubborn tiles   1
1     17         optimization     1
1     18         guides tiles     1
1     19         stubborn tiles   1
1     20         guides tiles     1
1     21         stubborn tiles   0
2     0          optimization     6
2     1          optimization     2
2     2          optimization     0
====  =========  ===============  ==========

6. Sign-off
===========

``signoff run signoff/ntv.toml`` reads the block's final database and GDS in its routed check. On
the block of section 4 (2026-12-20) the check passed 6 of 6 items, listed below.

==========================  ==================
item                        result
==========================  ==================
uses/slidx_ntv__xor2_1      as now drawn
uses/slidx_ntv__xnor2_1     as now drawn
uses/slidx_ntv__xor3_1      as now drawn
drc/Magic                   no violation
drc/KLayout                 no violation
lvs                         5226 devices match
==========================  ==================

The routed check does not judge the block's timing, antennas or density.

7. Testbench
============

``block/secded_tb.v`` runs the netlist under Icarus Verilog (``tclsh block/run_tb.tcl``) for 1000
cycles of 20 us from seed 1305. Each cycle applies a random tx_data and, as rx_word, a codeword,
a codeword with one or two flipped bits, or a random word. The outputs are compared with a
behavioural model two rising edges later, and an output at X or Z fails. The run also fails if a
zero, odd or even syndrome or either value of any output bit never comes up. The kit's models are
read as functional models with unit delay, and the library's models carry their specify delays.

The run on the netlist gave 1000 cycles with 0 mismatches (242 zero, 397 odd and 361 even
syndromes). ``tests/block.test`` also runs a copy patched by
``tests/faults/block_exchanged_gate.patch``, in which instance rx_s4_g6 of the syndrome tree of
bit 4 is an xnor2_1 in place of an xor2_1. The copy compiles and fails 1000 of 1000 cycles. The
testbench runs on the netlist given to the flow, not on the routed one.

8. What the block proves
========================

The block proves that xor2_1, xnor2_1 and xor3_1 place, route and pass DRC and LVS beside kit
registers, clock buffers, taps, fill and diodes. It does not prove timing. Its kit registers and
clock buffers do not switch at ss 0.36 V, and the flow's timing report mixes the kit's 1.8 V
Liberty with the library's 0.40 V Liberty. No timing figure of the block is therefore given as a
result (Design review results, section 5, Q4). The library cells' timing is that of their Liberty
(Characterisation rules, section 7).

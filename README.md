# slidx_ntv

slidx_ntv is a library of near-threshold standard cells for SKY130. The cells work at 0.40 V ±10 %
and sit in the 2.72 um rows of sky130_fd_sc_hd beside the kit's own cells (site unithd, 0.48 um met1
rails, pins on li1, the kit's tap cell). Every NMOS is nfet_01v8_lvt at L = 0.35 um and every PMOS is
pfet_01v8 at L = 0.15 um. Layouts are painted by Magic Tcl scripts, and the Liberty, Verilog and LEF
views are written by Tcl.

## 1. Cells

The table lists the cells that are drawn and pass the drawn checks.

| cell                | function          | size (um)   | transistors |
|---------------------|-------------------|-------------|-------------|
| slidx_ntv__xor2_1   | X = A ^ B         | 5.06 × 2.72 | 12          |
| slidx_ntv__xnor2_1  | Y = !(A ^ B)      | 5.06 × 2.72 | 12          |
| slidx_ntv__xor3_1   | X = A ^ B ^ C     | 10.12 × 2.72 | 24         |

xor3_1 is two halves of the xor2_1 circuit, the first making A ^ B and the second XOR-ing it with
C. It is 22 sites wide (27.53 um², 1.16 times the kit's xor3_1 at 23.77 um²). xor2_1 and xnor2_1
are 11 sites wide (13.76 um², 1.57 times the kit's xor2_1 and xnor2_1 at 8.76 um²).
All three run their inner met1 on two of the platform's tracks, and reach at least two access
points on every signal pin in the OpenROAD pin-access run. Each cell carries an hvtp band from 2.34 um to its top
edge, so that it can sit diagonally between kit cells across a shared VPWR rail
(`doc/design_review.rst`, H1), and the pfet_01v8 devices are 0.65 um wide to end 0.18 um below it.
All three have Liberty at tt_025C_0v40, ss_000C_0v36 and ff_100C_0v44 under `lib/`,
characterised on the netlists that `signoff extract` writes, and Verilog models whose specify delays come from the
typical corner's tables (`doc/characterisation.rst`).

The IMD flip-flop slidx_ntv__dfxbp_1 has a schematic, proven at tt, ss and ff, and at sf and fs at
0 °C, 0.36 V (`doc/imd_flop.rst`). At fs, 100 °C, 0.36 V xor2_1, xnor2_1 and xor3_1 give wrong
outputs for some input vectors, and at fs, 100 °C flops wired Q to D lose data. Each of the flop's
precharge devices is two pfets in series, and its retention devices MN14 and MN15 are two fingers
each, the fewest that meet the hold row on the schematic. It is not drawn yet. Section 7 of that
page gives the four layout studies. The third finds six or more signal nets crossing one cut of
every column order tried, against six routing paths in the template's rows with three inner met1
tracks; the fourth finds that the evaluation path alone takes all three tracks, and that a split
clocked foot, which would ease it, breaks the setup rule of the characteriser.
dfxbp_2, xor2_2, xnor2_2, xor3_2, eq2_1 and eq2_2 are not designed yet. Each missing cell stands
as a row in `signoff/pending`.

The three drawn cells are shown to route in a block beside kit cells. A registered (39,32) SECDED
encoder and syndrome check of 156 library gates and 85 sky130_fd_sc_hd__dfxtp_1 registers is placed
and routed by OpenROAD-flow-scripts and passes `signoff`'s routed check (the routed block page,
`doc/block.rst`). The block proves placement, routing, DRC and LVS, not timing, and its registers
stay kit registers until the flop is drawn and characterised.

## 2. Commands

| command      | does                                                                 |
|--------------|----------------------------------------------------------------------|
| `make`       | builds every view from source under `build/` (layout, GDS, LEF, extracted netlists, Liberty, Verilog) |
| `make check` | runs the characterisation, the routed block, the tests, the document build, the device study, the vector check, the lvtn.9 check, the pin-access run, the flop's schematic proof and `signoff run signoff/ntv.toml`, and prints the minutes of each step |
| `make pin_access` | places every cell in N and FS beside the seven kit neighbours and runs OpenROAD's pin access on every signal pin |
| `make char`  | characterises the drawn cells at tt, ss and ff into `build/lib/`    |
| `make block` | places and routes the SECDED block with OpenROAD-flow-scripts in `build/block/` and writes its figures to `build/block/summary.txt` |
| `make flop`  | runs the flop's schematic proof at five corners and its hold bench under `signoff sim --schematic` |
| `make dip`   | finds the deepest CLK dip that the flop holds, on the schematics of the stacked core and of the earlier eight-finger core |
| `make views` | copies the built LEF, Verilog and Liberty into `lef/`, `verilog/` and `lib/` |

A cell is added as one folder under `cells/` and one line of `signoff/ntv.toml`; the Makefile
builds every folder that holds a layout script. `make check` is the test command, and `.ci/run`
calls it. It needs `PDK_ROOT` pointing at a folder that holds sky130A (the default is /opt/pdk),
and `make block` needs `FLOW_HOME` pointing at the flow folder of OpenROAD-flow-scripts (the
default is /opt/orfs/flow).

## 3. Sign-off

Sign-off is the command `signoff`, installed on the machine (read `signoff help`). The project
needs it, configures it in `signoff/ntv.toml`, and includes the locked specification
`signoff/ntv.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. Until the flop has a
layout, `signoff/ntv_flop.toml` adds it to that configuration with its hold bench, so that
`signoff sim` can hold its schematic to the specification's row noise_hold. The routed check reads
the final database and GDS that `make block` writes under `build/block/`, so `make signoff` builds
the block first. Every item that is not met stands in `signoff/pending`, which CI prints on every
run.

## 4. Tools

The tools come with the machine image: Magic, ngspice, KLayout, Netgen, OpenROAD,
OpenROAD-flow-scripts, Icarus Verilog, `signoff` and the sky130A kit. `.ci/run` installs Debian's
tcl, tcllib, make, rsync, git and python3-docutils. No package that the requirements name has been
replaced by another.

## 5. Layout

| path                        | contents                                   |
|-----------------------------|--------------------------------------------|
| `cells/CELL/cell.tcl`       | function, pins and a one-line description   |
| `cells/CELL/CELL.spice`     | schematic, written apart from the layout    |
| `cells/CELL/CELL.tcl`       | Magic Tcl layout script                     |
| `tcl/cells.tcl`, `tcl/corners.tcl` | cell folders and corners, read by every own tool and the Makefile |
| `tcl/template.tcl`          | cell template (rails, wells, device columns, wiring) |
| `tcl/ngspice.tcl`           | corners and batched ngspice runs            |
| `studies/device/`           | device study                               |
| `studies/flop/`             | schematic proof of the flop and its two readings |
| `benches/imd/`              | flop benches (capture, long phases, power-up, hold) |
| `tests/faults/`             | planted faults, applied as patches to copies |
| `checks/vectors/`           | function check at tt, ss and ff, and at sf and fs at 0 °C, 0.36 V |
| `checks/lvtn_hvtp/`         | lvtn.9 check on abutment arrays             |
| `checks/pin_access/`        | OpenROAD pin-access run                     |
| `block/`                    | SECDED block: netlist generator, flow settings, dont_touch scripts, summary and testbench |
| `char/`                     | characteriser, Liberty writer               |
| `lef/`, `verilog/`, `lib/`  | committed views, generated                  |
| `doc/`                      | datasheet notes, review results and budgets |
| `tests/`                    | tcltest files and their inputs in `tests/cases/` |

# knurlcell

knurlcell is a library of dual-rail precharge (DRP) standard cells for SKY130 and the Python 3.11 package that draws them. Each cell is drawn once in a 2.72 um source template (library drp272), which abuts sky130_fd_sc_hd, and is then written into 3.33 um target rows (library drp333) by a retargeter that keeps its two rails balanced.

A DRP gate is a domino gate in dual-rail form (High-Performance Low-Power Microprocessor Circuits, sections 2.2 and 4.1). While CLK is low, pfets precharge each dynamic node and each stack node, and both outputs are low. When CLK rises, the nfet stacks discharge exactly one dynamic node, so exactly one output rises in every cycle. Cross-coupled pfets hold the node that does not evaluate, keepers hold both nodes against leakage, and static inverters drive the outputs. Every cycle therefore draws the same energy whatever the data are, provided both rails are built alike, which is what the cells and their benches are built around.

## Quick start

You need the kit in `$PDK_ROOT/sky130A` and Magic, netgen, KLayout, ngspice and Icarus Verilog on PATH. Then run:

```
make          # installs the package, draws drp272 and retargets it into drp333, and builds the kit test library hd333
make test     # unit tests, the hvtp check, signoff run on every configuration, then signoff/pending
```

`make` writes everything under `build/drp272/` and `build/drp333/` (`gds/`, `mag/`, `lef/`, `png/`), and the drp333 SITE into `build/drp333/lef/site.lef`. It also copies twelve sky130_fd_sc_hd cells from the kit into `build/hd272/` and retargets them into `build/hd333/`, which is described below. After you change a cell, run `make lef` to copy the built LEF into `lef/drp272/` and `lef/drp333/`, which are the committed views that the sign-off compares with every rebuild. `make placement` regenerates `cells/DRP_AND2_1.toml` from `scripts/and2_placement.py`.

To draw one cell, give the folder of descriptions and the cell's name, and to retarget it, give the source library's folder:

```
python3 -m knurlcell.cli --rules rules/sky130.toml generate --cells cells --out build/drp272 DRP_AND2_1
python3 -m knurlcell.cli --rules rules/sky130.toml retarget --source build/drp272 --out build/drp333 DRP_AND2_1
```

To retarget a library of your own, give its folder, which holds `gds/CELL.gds`, `lef/CELL.lef` and `spice/CELL.spice` for each cell. The retargeter reports every cell on a line of its own, writes every cell that passes its checks, leaves nothing of a cell that fails, ends with a summary table and exits with status 1 if any cell failed. The retargeter and what a source library must hold are described in `doc/retarget.md`.

## Kit test library

The retargeter is tried in every build on cells that nobody here drew. `make hd333` copies sky130_fd_sc_hd inv_1, inv_4, nand2_1, nor2_1, nand3_1, or2_1, a21oi_1, o21ai_0, a22oi_1, mux2_1, xnor2_1 and dfrtp_1 unchanged from `$PDK_ROOT` into `build/hd272/` (`scripts/kit_library.py`) and retargets them, with TAP, into `build/hd333/`. `make test` then runs `signoff run signoff/hd333.toml --only drc,abutment,lvs,lef`. This library is no knurlcell library, and none of its layout, LEF or netlist is committed. `make survey` runs every cell of sky130_fd_sc_hd through the retargeter and writes `reports/kit_survey.md`, which gives the step where each cell stops.

## Sign-off

The project's sign-off is the `signoff` command, which you need but which this project does not contain (it is installed on the machine in `/opt/signoff`). `signoff run signoff/drp272.toml` and `signoff run signoff/drp333.toml` judge DRC in KLayout and in Magic, abutment, LVS, extraction, the LEF, originality, the logic, the specification rows on the extracted netlist and the planted faults of each library. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints on every run. The files `signoff/*.limits.toml` are locked copies of the specification, so you must never edit them.

Two hvtp rules are in no deck that signoff runs: hvtp.3 (hvtp past an hvt pfet gate) and hvtp.4 (hvtp to a standard-Vt pfet gate), both 0.18 um. `make test` checks them on every built cell of both libraries with `python3 -m knurlcell.hvtp`, and `signoff/pending` carries the row `knurlcell:tool:hvtp` for them.

Both libraries are `SIGNOFF OPEN` (`.ci/run` on a clean clone of commit 6272047, whose figures equal those of 4330061 because the retargeted DRP_AND2_1 and TAP kept every shape and their LEF). In each, drc, abutment, lvs, pex, lef, original, logic and rebuilt pass for DRP_AND2_1 and TAP, and the locked rows and2_cap_balance, and2_delay_balance and and2_keeper and the project row and2_dyn_balance pass at tt and ss. In drp272 the faults and2_swap_a_rails and and2_keeper_length_cap are caught, and in drp333 the rule-table fault rule_li_space. `signoff/pending` lists the rest: Liberty and arcs, the routed blocks, the other cells, the keeper fault that the keeper row cannot see, the Y_F wire fault of the retargeter, the energy-spread stretch row, which DRP_AND2_1 misses in both libraries, and the kit cells of the test library hd333 that do not come out or fail a check. In hd333, `signoff run signoff/hd333.toml --only drc,abutment,lvs,lef` ends `SIGNOFF PARTIAL`, because the other checks are left out, with inv_1, inv_4, xnor2_1 and TAP passing all four checks (the same run).

## Cells

| Cell | Function | Ports | drp272 size | drp333 size |
|---|---|---|---|---|
| DRP_AND2_1 | While CLK is high, Y_T rises once A_T and B_T are high and Y_F once the other vectors arrive, and the risen output stays high until CLK falls. | A_T A_F B_T B_F CLK Y_T Y_F, VPWR VGND VPB VNB | 14.26 x 2.72 um (31 sites), 38.787 um2 | 14.88 x 3.33 um (31 sites), 49.55 um2 |
| TAP | well and substrate ties | VPWR VGND VPB VNB | 0.46 x 2.72 um (1 site), 1.2512 um2 | 0.48 x 3.33 um (1 site), 1.5984 um2 |

The areas are signoff's `CELL.area_um2` from the run named above. For comparison, sky130_fd_sc_hd__and2_1 is 2.30 x 2.72 um (6.256 um2), so one DRP_AND2_1 costs 6.2 static AND2 cells in drp272.

An input pair is in the spacer while both of its rails are low. Every path from a dynamic node to ground passes one device of each pair, so both outputs stay low until both pairs have left the spacer, and no output rises on one pair alone. The logic check runs the cell with the legal set `!(A_T & A_F) & !(B_T & B_F)`, which includes the spacer.

Each input pair must stay out of the spacer until the output has risen. The balance bench returns the pairs to the spacer 1 ns into evaluate, which the cell meets at tt and ss. With device mismatch at ss, some cells take longer than that to evaluate, and then neither output rises or one stops part way.

DRP_AND2_1 has three stacks, each of two nfets over a footer node of its own with a clocked 0.84 um footer: B_T over A_T on DYN_T (stack node NT, footer node FOOT_T), B_T over A_F on DYN_F (NF, FOOT_F), and B_F over either rail of A on DYN_F (NS, FOOT_S). All stack nodes are precharged with the dynamic nodes, so every evaluate starts from vdd on every internal node. Off nfets on NT and NF make them carry what NS carries. A fourth stack on DYN_T, with XMNDM_T gated by B_F onto ND, which is precharged and never discharged, gives DYN_T and the B_F pin what DYN_F and B_F see on the other rail. In the layout the F half is the mirror image of the T half. Every pfet is pfet_01v8_hvt, as in sky130_fd_sc_hd, so hvtp covers the whole p row. The precharge pfets were pfet_01v8 at first, and the hvtp islands that this left met those of the next row corner to corner in the abutment check. The output inverter's pfet is 0.84 um wide, chosen in the sizing study.

The extracted cell gives these figures in both libraries (the run named above, 5 fF on each output, benches described in `benches/DRP_AND2_1_balance.md`).

| Figure | drp272 tt | drp272 ss | drp333 tt | drp333 ss | Limit |
|---|---|---|---|---|---|
| Y_T/Y_F net capacitance mismatch | 0.09% | 0.09% | 0.15% | 0.15% | 2.99% (locked) |
| DYN_T/DYN_F capacitance mismatch | 0.71% | 0.69% | 0.39% | 0.39% | 2.99% |
| CLK to Y_T, CLK to Y_F, worst | 347.6, 350.5 ps | 723.4, 728.6 ps | 366.5, 371.0 ps | 764.1, 772.1 ps | |
| evaluate delay mismatch | 0.82% | 0.71% | 1.20% | 1.05% | 1.99% (locked) |
| droop of a held dynamic node, worst partial input set, 1 us | 1.94% | 1.76% | 1.98% | 1.75% | 10% (locked) |
| VPWR energy per cycle, mean | 84.5 fJ | 73.2 fJ | 90.0 fJ | 77.7 fJ | |
| energy spread over the 16 ordered vector pairs, (max - min) / mean | 2.09% | 1.92% | 2.07% | 1.88% | 1% (stretch) |

These figures hold with equal loads on Y_T and Y_F. The two rails of each input pair carry unequal wiring, so their input capacitances differ, and a DRP_AND2_1 that drives another one's input pair sees unequal loads. In such a path its evaluate delays differ by more than 2%.

The retargeted cell is 5 to 6% slower and draws about 6% more energy per cycle than the drawn one. The taller row stretches the wires between the n and p rows, and signoff's extracted wiring grows from 25.9 fF to 29.1 fF (`DRP_AND2_1.wiring_fF`). Its Y_T and Y_F wires are equal in length in both libraries (4.535 um in drp272 and 6.245 um in drp333, from `knurlcell.retarget.wire_length` on each GDS of the same run), so their difference is 0 in both.

In drp272 the energy spread is about fifteen times its numerical noise (0.13% at tt, 0.11% at ss) and fifteen times the spread of the schematic (0.15% and 0.13%), so it comes from the wiring. The input wiring loads the stack nodes unequally (NS carries 1.17 fF of wiring against 0.99 fF on NT).

The inputs and the clock use met2 inside the cell (27 shapes and 13 via1 cuts on the nets CLK, A_T, B_T and B_F), because met1 alone left no route for them. As in sky130_fd_sc_hd, each LEF pin holds only its labelled li1 pin shape, and the rest of the cell's li1, met1 and met2 is written as OBS, so your router must reach each input on its li1 pad and keep off the cell's met2. The LEF gives each input its ANTENNAGATEAREA and each output its ANTENNADIFFAREA, and carries `SYMMETRY X Y R90` as the kit's cells do.

Every cell has three sources in `cells/`: the schematic `CELL.spice`, written apart from any layout; the Verilog model `CELL.v`, with no delays; and the placement description `CELL.toml`. The description lists the diffusion chains of the n and p rows by the schematic's device names, the height of each gate contact, and the li1, met1 and met2 wires on a grid of half sites. The generator takes sizes from the schematic and every spacing from `rules/sky130.toml`. The description of DRP_AND2_1 is generated by `scripts/and2_placement.py`, which holds its floorplan and routes its inputs and clock with a small path finder. The dynamic nodes, the stack nodes and the footer nodes are labelled in the top cell, so that benches can probe them and the retargeter can pair them.

## Templates

Both templates are in `rules/sky130.toml`, with every design rule the generator reads. Each rule entry names its kind, the layers it binds and the line of the kit's KLayout deck or Magic tech file that gives its value, and a unit test compares every value with that line (`python3 -m knurlcell.kitdeck` prints each match). `doc/rules.md` describes the table.

| Value | drp272 | drp333 | Reason for the drp333 value |
|---|---|---|---|
| height | 2.72 um | 3.33 um | the target row |
| site | unithd, 0.46 um | drp333, 0.48 um | the target site, its own SITE |
| rails | met1 0.48 um and li1 0.17 um, centred on the row edges | the same | keeps the kit's rail widths, so power stripes and follow-pins need no change |
| pin layer | li1 | li1 | the retargeter keeps the source layers, and li1 pins leave met1 to the router |
| horizontal tracks | li1 and met1, 0.34 um pitch, offset 0.17 | met1, 0.37 um pitch, offset 0.185 (9 tracks) | fills the 3.33 um row with nine tracks |
| vertical tracks | li1, 0.46 um pitch, offset 0.23 | 0.48 um pitch, offset 0.24 | one track per site |
| nwell bottom | 1.305 um | 1.60 um | the hd split of 1.305 in 2.72 scaled to 3.33 and put on the grid |
| nwell top, overhang | 2.91 um, 0.19 um | 3.52 um, 0.19 um | 0.19 um past the row edge and the cell sides, as in hd, so wells merge with neighbours |
| psdm | 1.355 to 2.91 um | 1.655 to 3.52 um | 0.055 um above nwell, so a poly contact fits above the widest nfet |
| nsdm | -0.19 to 1.015 um | -0.19 to 1.31 um | 0.29 um below nwell as in hd |
| hvtp | 1.25 to 2.72 um | 1.545 to 3.33 um | 0.055 um below nwell as in hd, meeting the flipped row's hvtp at the edge |
| n diffusion bottom, p diffusion top | 0.235, 2.485 um | 0.235, 3.095 um | the hd rail clearance |
| tap distance | 15 um | 15 um | signoff's tap distance for sky130 |

TAP is one site wide and is the tap of both libraries. It holds a p tap on VGND over the bottom rail and an n tap on VPWR inside the nwell, each with the implant it needs, which the generator cuts out of the row's implant bands (the `[[tap]]` table of `cells/TAP.toml`). Its LEF class is `CORE WELLTAP`, as the kit's tap cell has. The drp333 SITE is `lef/drp333/site.lef`, written by `python3 -m knurlcell.cli site drp333`.

## Tests

`make test` runs the unit tests with their names printed as they pass, then the hvtp check on every built cell, then `signoff run` on each configuration, and prints `signoff/pending` last. The unit tests cover:

| Test file | What it checks |
|---|---|
| `tests/test_rules.py` | the rule table reader: grid, layers, templates, device bins and the sides of enclosure rules |
| `tests/test_kit_deck.py` | every rule value against the kit deck line that its entry cites, read from `$PDK_ROOT` at test time |
| `tests/test_geometry.py` | the geometry core |
| `tests/test_generator.py` | the generator, including the device names, unknown tables and keys, duplicate pins and the hvtp islands of mixed-threshold cells |
| `tests/test_placement_script.py` | that `scripts/and2_placement.py` reproduces `cells/DRP_AND2_1.toml` |
| `tests/test_mag_roundtrip.py` | the .mag view of DRP_AND2_1 in both libraries: Magic reads it and writes GDS, KLayout compares every drawn layer with the core's GDS, netgen matches Magic's extraction against the schematic, and (for drp272) a second Magic run without the mask hints grows nsdm, psdm, hvtp and npc from the device types, which must lie inside the core's implants and keep the kit's clearances |
| `tests/test_layout.py` | the GDS reader: rectangles, split polygons, labels and pins, flattening, the outline on 235/4 or 236/0, carried text and markers, pin squares with no label of their own, every problem of a cell in one report, and the errors for an off-grid vertex, a non-Manhattan edge, a layer off the kit's map and broken files; the LEF port reader with its port rectangles |
| `tests/test_kitmap.py` | the kit layer map in `rules/sky130_layer_map.toml` against the kit's `sky130A.lyp`, and broken maps |
| `tests/test_kit_library.py` | `scripts/kit_library.py`: copied cells equal the kit's, and unknown cells or a broken kit write nothing |
| `tests/test_trace.py` | nets and devices traced from the layout, against the schematic of every built cell, the device-list comparison, and the check of a moved cell, which finds opened and joined nets and changed devices by the source shapes that they hold |
| `tests/test_graph.py` | the longest-path solver, positive cycles with the rules on them, and the propagated bounds |
| `tests/test_retarget.py` | the retargeter on synthetic cells (written by `tests/cases/make_retarget_cases.py`): shapes at the minimum spacing and one grid step below, a chain worked out by hand, contradicting rules, twins stretched on one side in both orders, a stretch that keeps every spacing, contact sizes and enclosures from the table, hand-drawn cells with the kit's outline, text, markers and unlabelled pin squares; the planted gate length, open and short faults; runs over a folder with good and bad cells; every bad input through the command line, which must leave no file; and the real cells |
| `tests/test_lef.py` | the LEF: pin shapes, OBS, antenna areas against a hand calculation, symmetry |
| `tests/test_and2_model.py` | `cells/DRP_AND2_1.v` in Icarus Verilog under the balance bench's stimulus, where each risen output must stay high until CLK falls, and one ngspice run of the extracted drp333 cell at tt, which must agree with the model at every sample |
| `tests/test_hvtp.py` | the hvtp.3 and hvtp.4 check, 0.005 um each side of each limit |
| `tests/test_balance_bench.py`, `tests/test_sizing_study.py` | the two benches' parsing and judging, and one real run of each |

Each patch in `tests/faults/` is a deliberate bug that a test or a signoff `[[fault]]` entry applies to a copy of the sources. The entry or test fails if the bug is not caught. `retarget_gate_length`, `retarget_open` and `retarget_short` make a copy of the retargeter write one gate 5 nm longer, cut one li1 strap short of a contact or widen one li1 shape onto its neighbour, and `tests/test_retarget.py` checks that the net and device check stops each one. `and2_model_combinational` makes `cells/DRP_AND2_1.v` combinational, and `tests/test_and2_model.py` checks that its outputs then fall before CLK does in every cycle with a vector. `rule_li_space` lowers li.3 in the rule table by one grid step, and its build retargets only DRP_AND2_1 into drp333, where drc catches it. `and2_keeper_length` is not caught and stands in `signoff/pending`.

`scripts/retarget_benchmark.py` retargets synthetic cells of about 100, 1,000 and 10,000 rectangles and writes `reports/retarget_benchmark.md`, with the machine and the date of its run.

| Bench | What it measures | Document |
|---|---|---|
| `benches/DRP_AND2_1_balance.py` | signoff's and2_balance and and2_keeper benches on the extracted netlist: capacitance, delay and energy balance, droop | `benches/DRP_AND2_1_balance.md` |
| `benches/DRP_AND2_1_sizing.py` | the schematic study of every topology tried, with the sweeps of the output inverter, the precharge and the keeper | `benches/DRP_AND2_1_sizing.md` |

## CI time

| Run | Machine | Wall time |
|---|---|---|
| `bash .ci/run` on a clean clone of 4330061, empty HOME | 8 cores | 138 s |
| `bash .ci/run` on a clean clone of 5b4d204 under `taskset -c 0,1`, empty HOME | 2 cores | 208 s (328 s of CPU, 5.5 core-minutes of the 100 allowed) |
| `bash .ci/run` on a clean clone of 6272047, empty HOME | 8 cores | 144 s, while `make survey` ran beside it |
| `bash .ci/run` on a clean clone of 2c36b78 under `taskset -c 0,1`, empty HOME | 2 cores | 184 s (291 s of CPU, 4.9 core-minutes of the 100 allowed) |

Most of the time goes to the 935 unit tests (63 s on 2 cores at 2c36b78) and to the three `signoff run`s, whose checks run side by side. Retargeting both cells takes about 2 s, and the twelve kit cells of hd333 under 2 s more. At f744751, with 341 unit tests, `pytest --durations` under `taskset -c 0,1` put the sizing study's real run at 24 s and the balance bench's schematic run at 16 s.

The review of the plan's design findings, and where each one is shown to hold, is in `doc/design_review.rst`.

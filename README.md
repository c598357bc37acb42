# knurlcell

knurlcell is a library of dual-rail precharge (DRP) standard cells for SKY130 and the Python 3.11 package that draws them. Each cell is drawn once in a 2.72 um source template (library drp272), which abuts sky130_fd_sc_hd, and is later written into 3.33 um target rows (library drp333) by a retargeter that keeps its two rails balanced.

A DRP gate is a domino gate in dual-rail form (High-Performance Low-Power Microprocessor Circuits, sections 2.2 and 4.1). While CLK is low, a pfet_01v8 precharges each dynamic node and both outputs are low. When CLK rises, one of two nfet networks on a shared clocked footer discharges exactly one dynamic node, so exactly one output rises in every cycle. Cross-coupled pfet_01v8_hvt devices hold the node that does not evaluate, pfet_01v8_hvt keepers hold both nodes against leakage, and static inverters drive the outputs. Every cycle therefore switches the same capacitance whatever the data are, provided both rails are built alike.

## Quick start

On a fresh machine with the kit in `$PDK_ROOT/sky130A` (Magic, netgen, KLayout and ngspice on PATH):

```
make          # installs the package and builds drp272: GDS, .mag, LEF and a PNG of each cell
make test     # unit tests, signoff run on every configuration, then signoff/pending
```

`make` writes everything under `build/drp272/` (`gds/`, `mag/`, `lef/`, `png/`). `make lef` copies the built LEF into `lef/drp272/`, which is the committed view that the sign-off compares with every rebuild.

## Sign-off

The project's sign-off is the `signoff` command, which this project needs but does not contain (it is installed on the machine in `/opt/signoff`). `signoff run signoff/drp272.toml` judges DRC in KLayout and in Magic, abutment with the kit's cells, LVS, extraction, the LEF, originality, the models and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which CI prints on every run. The files `signoff/*.limits.toml` are locked copies of the specification and are never edited here.

The current state of drp272 is `SIGNOFF OPEN`: drc, abutment, lvs, pex, lef, original, rebuilt and the A_T/A_F fault pass for DRP_AND2_1, and `signoff/pending` lists what is still to come (Liberty, arcs, the spec rows, the routed block, the other cells and the drp333 library).

## Cells

| Cell | Function | Ports | drp272 size |
|---|---|---|---|
| DRP_AND2_1 | Y_T = CLK & A_T & B_T, Y_F = CLK & (A_F \| A_T & B_F) | A_T A_F B_T B_F CLK Y_T Y_F, VPWR VGND VPB VNB | 6.44 x 2.72 um (14 unithd sites), 17.517 um2 |

The area is signoff's `DRP_AND2_1.area_um2` from `signoff run signoff/drp272.toml` at commit fc64d7a. For comparison, sky130_fd_sc_hd__and2_1 is 1.84 x 2.72 um (5.005 um2), so one dual-rail AND2 costs 3.5 static AND2 cells. At schematic level, with 5 fF on each output, the worst CLK-to-output rise is 241.5 ps for Y_T and 247.4 ps for Y_F at tt, and 454.6 ps and 467.2 ps at ss (`python3 benches/DRP_AND2_1_sizing.py`). That is a 2.40% and 2.74% mismatch, above the 2% that the locked and2_delay_balance row allows, because DYN_F carries two drains and DYN_T one; `signoff/pending` carries it until the balance bench runs on the extracted netlist.

In the spacer an input pair is low on both rails. A in the spacer holds both outputs low, and so does B in the spacer while A = 1; A = 0 alone raises Y_F, which is the early evaluation that Y_F's function states.

Every cell has three hand-written sources in `cells/`: the schematic `CELL.spice`, written apart from any layout; the function `CELL.v`, with no delays; and the placement description `CELL.toml`. The description lists the diffusion chains of the n and p rows by the schematic's device names, the height of each gate contact, and the li1 and met1 wires on a grid of half sites. The generator takes sizes from the schematic and every spacing from `rules/sky130.toml`.

DRP_AND2_1's true network is B_T over A_T on the footer. Its false network is A_F to the footer in parallel with B_F into the same stack node STK, so both rails discharge through a stack that they share. The dynamic nodes DYN_T and DYN_F, the stack node STK and the footer node FOOT are labelled in the top cell, so that benches can probe them and the retargeter can pair them.

## Templates

Both templates are in `rules/sky130.toml`. `doc/rules.md` says how each rule value was checked against the kit's decks.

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

In drp272 the kit's sky130_fd_sc_hd__tapvpwrvgnd_1 serves as the tap until the project's TAP cell is drawn.

## Tests

`make test` runs the unit tests of the rule table, the geometry core and the generator, the .mag round trip (Magic reads the core's .mag and writes GDS, KLayout compares every drawn layer with the core's GDS, and netgen matches Magic's extraction of the .mag against the schematic), and then `signoff run` on each configuration. The sizing testbench of DRP_AND2_1 is `benches/DRP_AND2_1_sizing.py`; `benches/DRP_AND2_1_sizing.md` gives its figures and the command that made them.

## CI time

| Run | Machine | Wall time |
|---|---|---|
| `bash .ci/run` on a clean clone of b66fb09, empty HOME | 8 cores | 35.5 s |
| the same under `taskset -c 0,1` | 2 cores | 35.6 s (49 s of CPU, under 1 core-minute of the 100 allowed) |

Most of the time goes to the unit tests (18 s, of which the sizing bench's second simulation and the bench itself take about 12 s) and `signoff run` (about 10 s).

The review of the plan's design findings, and where each one is shown to hold, is in `doc/design_review.rst`.

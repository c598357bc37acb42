# Retargeter

The retargeter writes a cell drawn in 2.72 um rows into the 3.33 um rows of drp333. It reads the cell's GDS and LEF, never its placement description, so it takes cells drawn by hand as well as those of knurlcell's generator, and it keeps every device's W and L, every net and every label. You run it with

```
python3 -m knurlcell.cli retarget --source build/drp272 --out build/drp333 [CELL ...]
```

which `make drp333` does for every cell in `build/drp272/gds`. For each cell it prints one line with the size, the number of rectangles, the nodes and edges of the two constraint graphs, the time taken and the wire length of each pair of twin nets, and a second line with the spacing rules that the solve packed to their value. A cell that fails gets a line on standard error with the time taken, followed by every problem found, one line each. The run then goes on with the next cell. It ends with a summary table of every cell (result, size, rectangles, graph, time and the first problem of a failed cell) and a line such as `retarget: 4 of 12 cells written, 8 failed`, and it exits with status 1 if any cell failed.

## Source libraries

A source library is a folder that holds three files for each cell, as the kit lays out its own cells.

| File | Contents |
|---|---|
| `gds/CELL.gds` | the cell as its top cell, with any cells it places |
| `lef/CELL.lef` | a MACRO of the cell's name, whose PIN blocks give each port's direction and use |
| `spice/CELL.spice` | the subcircuit, which the sign-off compares with the layout (the retargeter itself does not read it) |

The GDS may use every layer of the kit's layer map, which `rules/sky130_layer_map.toml` copies from the kit's `sky130A.lyp` (`python3 -m knurlcell.kitmap --out rules/sky130_layer_map.toml` writes it again, and `tests/test_kitmap.py` compares it with the kit). The outline may be drawn on 235/4, as Magic writes it, or on 236/0, as the kit's hd cells carry it, and its lower-left corner must be at the origin. Labels on a label purpose (67/5, 68/5, 64/5, 64/59) name nets, and a label on a pin square marks a port. Text on any other layer, such as the cell name that the kit puts on 83/44, names nothing and is carried along. A pin square with no label of its own belongs to the port whose pin label sits on the li1 or met1 that it touches, or else to the port whose LEF rectangle covers it.

What stops a cell is a layer outside both the rule table and the kit's map, a vertex off the 5 nm grid, an edge that is not Manhattan, a pin square that no label and no LEF port claims, and a missing, doubled or misplaced outline. Every such problem of the cell is listed with its layer and place, not only the first.

`make hd333` tries the retargeter on cells that nobody here drew. `scripts/kit_library.py` copies twelve sky130_fd_sc_hd cells (inv_1, inv_4, nand2_1, nor2_1, nand3_1, or2_1, a21oi_1, o21ai_0, a22oi_1, mux2_1, xnor2_1 and dfrtp_1) unchanged from `$PDK_ROOT` into `build/hd272/`, and the retargeter writes them, with TAP, into `build/hd333/`. `make test` signs them off with `signoff run signoff/hd333.toml --only drc,abutment,lvs,lef`. This test library is never part of a knurlcell library, and none of its layout, LEF or netlist is committed. Each cell that does not come out or fails a check stands on `signoff/pending` with its reason.

## How a cell is read

`knurlcell/layout.py` reads the GDS with gdstk, flattens it and splits every polygon into rectangles, keeping drawn rectangles as they are. `knurlcell/trace.py` then joins shapes through licon, mcon and via, splits the diffusion at every gate, names each labelled net from its label, and lists the devices with their kind, threshold, W, L and terminals. An unlabelled net needs no name, because the check after the move knows every net by the shapes it holds. Port directions and the ports' rectangles come from the source LEF.

Shapes on the kit's marker layers (poly.short on 66/15, for example) and on the text layer take no part in the rules. Each edge of such a shape keeps its offset from the same edge of the nearest shape that it touches, so the marker moves and stretches with what it marks. A marker that touches nothing keeps its offset from the nearer cell side, and free text keeps its place on the shape under it, or its share of the outline. The outline is written back on the layer that it came on.

## Constraint graphs

Each axis has its own graph. Its nodes are the edges of the rectangles and the two sides of the cell, and every constraint is a difference of two coordinates (x_j - x_i >= d), built from the rule table alone.

| Constraint | Distance |
|---|---|
| size | the drawn size, or the layer's width rule if that is larger; licon, mcon and via take the size rule's value exactly |
| spacing | the rule between the two layers or derived shapes (gate, ndiff, pdiff, poly_licon and the rest of `[shape.*]`), for every pair whose projections across the axis come within the rule |
| enclosure and extension | a rule of every side on both axes, and a rule of two opposite sides (`sides = "opposite"` in the table) on the axis where the source encloses more, or on both where it encloses alike. Where several shapes of one layer cover a contact, the rule binds the one that encloses it best, and the others only keep it covered |
| joined shapes | flush edges stay flush, overlaps of one layer keep at least the layer's width, and a contact may sit back from a flush edge of the shape around it |
| order | separate shapes of layers that would join or form a device if they met (a contact and a conductor, poly and diffusion, an implant and diffusion) never come to overlap |
| cell sides | shapes at or past a side keep their offset from it; the others keep half their layer's spacing to it, or what they had if that was less |
| template | in y, the rails, the nwell, implant and hvtp bands, the bottom of the n diffusion and the top of the p diffusion sit at the target template's values |

Pairs are found on a grid of bins, along the axis by their source place and across it by their place after the last solve. Shapes more than 2 um beyond the largest spacing rule (1.27 um, nwell.2a) apart along the axis get no edge. After the solve the run stops with an error if any such pair has come within the largest spacing, so no rule can be missed.

The graphs are solved by longest path (Bellman-Ford in its queue form, `knurlcell/graph.py`). A positive cycle means that the rule table contradicts itself for this cell, and the error lists every edge of the cycle with its rule. The solver then keeps the lowest and the highest legal position of every node between the two sides, and each placement choice is propagated through the graph before the next one is made.

## Placement

In x the target site is 20 nm wider than the source site. Every edge keeps its offset from its nearest half-site column while the columns move from 0.23 to 0.24 um. This is never closer than the source in any pair, so the cell starts out legal and mirrored. An edge left of the cell's middle may then move right of that place, and an edge right of the middle may move left, so whatever has to give way does so toward the middle from both sides. Shapes on a rail keep their column exactly, so that the rail contacts of the rows above and below meet them. Each pin gets a vertical track (0.24 + k x 0.48 um) through it with 0.085 um to spare on each side, taking the track nearest its column and, on a tie, the one nearer the middle, and it grows toward that track. The width is the mapped width, one site more at a time if the graph cannot hold it.

In y the rails sit at 0 and 3.33 um. Short pins are placed first on a horizontal track (0.185 + k x 0.37 um), with room for a contact on each side. Shapes of the n row are then placed as low as the rules allow and shapes of the p row as high. Shapes that reach from a row into the space between keep their row end, and shapes wholly between the rows are centred in the room left to them. A centre that falls between two grid points is rounded away from the neighbour whose spacing rule sets the bound below (DR10), and because every choice lies between bounds that were propagated from all earlier choices, rounding can never take a grid step off a rule. Wells, implants, npc and hvtp are drawn as tight as their rules let them.

## Balance

Nets drawn as mirror images of one another about the cell's vertical middle are twins (in DRP_AND2_1: Y_T and Y_F, NT and NF, ND and NS, FOOT_T and FOOT_F, and in part DYN_T and DYN_F, FOOT_D and FOOT_S). Inputs are left out, so the two rails of an input pair are not held alike.

In y each pair of twin shapes is placed as one, so matching edges keep the offset they were drawn with. In x the F shape's edges lie in reverse order to the T shape's, so a fixed offset between matching edges would tie the two halves together and close positive cycles. Both shapes therefore get the larger of their two sizes as a least size, and joined twin shapes the larger of their two overlaps, and the x graph is solved again until nothing grows. The wire length of each net (half the perimeter of its merged shapes on poly, li1, met1 and met2) is measured after the solve, and a pair whose every shape is mirrored must end equal, or the run stops. Pairs drawn unalike are held equal shape by shape and their lengths are only printed.

## Checks before anything is written

The retargeter moves every drawn shape and adds none, so shape number k of the result is shape number k of the source. The result is traced again, and each of its nets is compared with the source's as the set of source shapes that it holds. A net of diffusion alone, between two gates, is known by the drawn diffusion that it lies in and the gates beside it. A source net that falls into two or more nets is reported as opened, and two source nets in one are reported as joined, each with its place. Devices are then paired by the poly and diffusion shapes that form them and compared in kind, threshold, W, L and their terminals mapped to the source's nets, so a gate that comes out one grid step longer stops the run with its device and place.

GDS, .mag, LEF and PNG are written only after every check has passed, each through a temporary file, and a failure while writing removes the views already written. The views of a cell that failed are also removed from the output folder when an earlier run left them there, so a failed cell leaves nothing behind. The kit's markers and text are written to the GDS only, because the .mag has no paint for them.

## Results

| Cell | drp272 | drp333 | Y_T, Y_F wire length in drp272 | in drp333 |
|---|---|---|---|---|
| DRP_AND2_1 | 14.26 x 2.72 um, 31 sites | 14.88 x 3.33 um, 31 sites | 4.535, 4.535 um | 6.245, 6.245 um |
| TAP | 0.46 x 2.72 um, 1 site | 0.48 x 3.33 um, 1 site | | |

These come from `make` in `.ci/run` on a clean clone of commit 4330061 (the lengths printed by the retargeter, and for drp272 `knurlcell.retarget.wire_length` on the drawn GDS). DRP_AND2_1 retargets in about 2 s with 2,204 graph nodes and 23,418 edges. The spacing rules packed to their value in its drp333 copy are li.3 (59 pairs), m1.2 (39), licon.11 (32), m2.2 (3), licon.9 (2) and poly.2 (2). The pairs that are mirrored only in part end at 23.63 and 24.605 um (DYN_T, DYN_F) and at 7.35 and 2.5 um (FOOT_D, FOOT_S), because their cross-coupled and off-device wiring is drawn unalike.

The planted fault `rule_li_space` (`tests/faults/rule_li_space.patch`) lowers li.3 in the rule table by one grid step to 0.165 um. The retargeter then packs li1 to 0.165 um, and signoff's drc finds 38 li.3 errors in DRP_AND2_1 of drp333 (the same run).

The twelve kit cells of the test library come out as follows (`make hd333` and `signoff run signoff/hd333.toml --only drc,abutment,lvs,lef` in `.ci/run` on a clean clone of commit 6272047).

| Cell | hd | drp333 | Result |
|---|---|---|---|
| inv_1 | 1.38 x 2.72 um | 1.92 x 3.33 um | drc, abutment, lvs and lef pass |
| inv_4 | 2.30 x 2.72 um | 2.40 x 3.33 um | drc, abutment, lvs and lef pass |
| xnor2_1 | 3.22 x 2.72 um | 3.84 x 3.33 um | drc, abutment, lvs and lef pass |
| o21ai_0 | 1.84 x 2.72 um | 2.40 x 3.33 um | lvs and lef pass; li1 encloses two licons by less than 0.08 um on two adjacent edges (li.5) |
| nand2_1, nor2_1, nand3_1, a21oi_1, a22oi_1, mux2_1 | | | the x graph finds no vertical track for a pin square, or closes a positive cycle (nand2_1) |
| or2_1 | | | the y graph closes a positive cycle (poly.8 against the psdm band) |
| dfrtp_1 | | | the x graph closes a positive cycle (npc.2 between two rectangles of one npc polygon) |

The cells that stop in the graphs stop because the graphs still apply width, enclosure and extension to single rectangles of a polygon and the full spacing rule to pairs that are apart on both axes, and because a pin square drawn as the kit draws it (0.17 um wide) leaves no room to reach a track once its edges keep their columns. `python3 scripts/kit_survey.py` (`make survey`) runs all 437 cells of sky130_fd_sc_hd in the same way. `reports/kit_survey.md` gives the step where each cell stops. Twenty cells stop while they are read: ten (the fill and tap cells and probec_p_8) carry no outline on 235/4 or 236/0, nine carry labels or vertices off the 5 nm grid, and sdfrbp_1 has an li1 pin square at (11.63, 2.635) um that no label and no LEF port claims.

`scripts/retarget_benchmark.py` times the retargeter on synthetic cells of about 100, 1,000 and 10,000 rectangles and writes `reports/retarget_benchmark.md`. The graph grows linearly with the shapes, because pairs are found through the bins, while the time grows faster than that at 10,000 rectangles, most of it in the longest-path solves.

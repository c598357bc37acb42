# Retargeter

The retargeter writes a drawn drp272 cell into the 3.33 um rows of drp333. It reads the cell's GDS and LEF, never its placement description, so it works on any cell drawn on the rule table's layers, and it keeps every device's W and L, every net and every label. You run it with

```
python3 -m knurlcell.cli retarget --source build/drp272 --out build/drp333 [CELL ...]
```

which `make drp333` does for every cell in `build/drp272/gds`. For each cell it prints one line with the size, the number of rectangles, the nodes and edges of the two constraint graphs, the time taken and the wire length of each pair of twin nets, and a second line with the spacing rules that the solve packed to their value.

## How a cell is read

`knurlcell/layout.py` reads the GDS with gdstk, flattens it and splits every polygon into rectangles, keeping drawn rectangles as they are. An off-grid vertex, a non-Manhattan edge, a layer that is not in the rule table, a label on a drawing layer and a pin shape without a label each stop the run with the cell, the layer and the place. `knurlcell/trace.py` then joins shapes through licon, mcon and via, splits the diffusion at every gate, names each net from its label, and lists the devices with their kind, threshold, W, L and terminals. Port directions come from the source LEF.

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

Nets drawn as mirror images of one another about the cell's vertical middle are twins (in DRP_AND2_1: Y_T and Y_F, NT and NF, ND and NS, FOOT_T and FOOT_F, and in part DYN_T and DYN_F, FOOT_D and FOOT_S). Inputs are left out, because their wiring is the driver's to balance.

In y each pair of twin shapes is placed as one, so matching edges keep the offset they were drawn with. In x the F shape's edges lie in reverse order to the T shape's, so a fixed offset between matching edges would tie the two halves together and close positive cycles. Both shapes therefore get the larger of their two sizes as a least size, and joined twin shapes the larger of their two overlaps, and the x graph is solved again until nothing grows. The wire length of each net (half the perimeter of its merged shapes on poly, li1, met1 and met2) is measured after the solve, and a pair whose every shape is mirrored must end equal, or the run stops. Pairs drawn unalike are held equal shape by shape and their lengths are only printed.

## Checks before anything is written

The traced device list of the result must equal the source's in kind, threshold, W, L, gate and terminals, or the run stops with one line per difference. GDS, .mag, LEF and PNG are written only after every check has passed, each through a temporary file, and a failure while writing removes the views already written, so a failed run leaves nothing behind.

## Results

| Cell | drp272 | drp333 | Y_T, Y_F wire length in drp272 | in drp333 |
|---|---|---|---|---|
| DRP_AND2_1 | 14.26 x 2.72 um, 31 sites | 14.88 x 3.33 um, 31 sites | 4.535, 4.535 um | 6.245, 6.245 um |
| TAP | 0.46 x 2.72 um, 1 site | 0.48 x 3.33 um, 1 site | | |

These come from `make` in `.ci/run` on a clean clone of commit 4330061 (the lengths printed by the retargeter, and for drp272 `knurlcell.retarget.wire_length` on the drawn GDS). DRP_AND2_1 retargets in about 2 s with 2,204 graph nodes and 23,418 edges. The spacing rules packed to their value in its drp333 copy are li.3 (59 pairs), m1.2 (39), licon.11 (32), m2.2 (3), licon.9 (2) and poly.2 (2). The pairs that are mirrored only in part end at 23.63 and 24.605 um (DYN_T, DYN_F) and at 7.35 and 2.5 um (FOOT_D, FOOT_S), because their cross-coupled and off-device wiring is drawn unalike.

The planted fault `rule_li_space` (`tests/faults/rule_li_space.patch`) lowers li.3 in the rule table by one grid step to 0.165 um. The retargeter then packs li1 to 0.165 um, and signoff's drc finds 38 li.3 errors in DRP_AND2_1 of drp333 (the same run).

`scripts/retarget_benchmark.py` times the retargeter on synthetic cells of about 100, 1,000 and 10,000 rectangles and writes `reports/retarget_benchmark.md`. The graph grows linearly with the shapes, because pairs are found through the bins, while the time grows faster than that at 10,000 rectangles, most of it in the longest-path solves.

# SKY130 rules

Every number that the layout generator uses comes from `rules/sky130.toml`. Each design rule in it carries the kit's rule name, its kind, the layers it binds and the deck line that backs its value. The unit test `tests/test_kit_deck.py` reads the kit's decks under `$PDK_ROOT/sky130A` and compares every value with the line that its entry cites, so a value that differs from the kit by one grid step fails `make test`. If you need a new number, add it to the table with its kind, layers and deck line rather than writing it into generator code.

## Table layout

| Section | Contents |
| --- | --- |
| `grid` | Manufacturing grid, 0.005 um. Every length in the file is a multiple of it. |
| `[layer.NAME]` | `gds` layer and datatype, `magic` type names that the .mag writer uses (empty where Magic has no drawn type), and `about`, which says how Magic produces a generated layer. |
| `[shape.NAME]` | A derived shape that a rule binds, such as `gate` (poly over diff) or `poly_licon`, given as the drawn layers that overlap to form it. |
| `[rule.NAME]` | `kit` rule name, `kind` (width, spacing, enclosure, extension, size, area, length or reach), `layers` (one or two drawn layers or shapes), `deck` and `check` (the deck file and the rule name as that deck writes it), `text` (a piece of the deck line, where the deck has several lines of that name), `value`, `sides` (for enclosure and extension rules: `every` when the rule holds on every side, `opposite` when it holds on two opposite sides only), `about`, `magic` (signoff's Magic run checks the rule), `klayout` (the rule is in `sky130A_mr.drc`), and a `note` where something needs saying. |
| `[[device]]` | Device name, kind, threshold, Magic type and the W and L range for which the kit has a model. |
| `[template.NAME]` | Row template: height, site, rails, routing tracks and the vertical edges of nwell, implants and diffusion. |

Lengths are in micrometres. Rules of kind `area` are in square micrometres, so they are not grid multiples. An enclosure or extension rule lists the outer shape first (`li_enclose_licon` binds `["li1", "licon"]`), and a spacing rule lists both shapes.

## Sources

| File under `$PDK_ROOT/sky130A` | Used for |
| --- | --- |
| `libs.tech/magic/sky130A.tech`, `drc` section (lines 4048 to 4828) | Rule names and values, taken from the rule messages such as `(licon.11)` |
| `libs.tech/magic/sky130A.tech`, `cifoutput` style `gdsii` (lines 694 to 1440) | GDS numbers (`calma` lines) and how NPC, NSDM, PSDM, HVTP, STDCELL and BOUND are generated |
| `libs.tech/magic/sky130A.tech`, `types` and `extract` sections | Type names and aliases, device names and their W split |
| `libs.tech/klayout/drc/sky130A_mr.drc` | KLayout rule names and values (the `klayout` flag) |
| `libs.tech/klayout/drc/sky130A.lydrc` | Front-end rules that `sky130A_mr.drc` lacks (named in the notes) |
| `libs.tech/klayout/tech/sky130A.lyp` | Layer names for each GDS number |
| `libs.tech/combined/continuous/models_fet.spice`, `libs.ref/sky130_fd_pr/spice/*__tt.pm3.spice` | Model bins for W and L |
| `libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`, `mag/`, `techlef/sky130_fd_sc_hd__nom.tlef` | Row template of the hd library |

The Magic `drc` section declares `scalefactor 10`, so its distances are in nanometres (`270` means 0.27 um) and its areas in square nanometres (`56100` means 0.0561 um2). The `cifoutput` operations (`grow`, `bridge`, `squares-grid`) are in nanometres too, and `close` takes square nanometres.

## How each rule is checked

Each entry cites one line of `sky130A_mr.drc` (the deck that signoff runs), of `sky130A.lydrc` (the kit's fuller KLayout deck), or of the `drc` section of `sky130A.tech`. The reader in `knurlcell/kitdeck.py` finds the line by the rule name that the deck writes (the output name of a KLayout rule, the name in parentheses at the end of a Magic rule message) and, where the name occurs more than once, by the cited `text`. It takes the value from the KLayout message (and stops if the message disagrees with the number in the rule's code) or from the distance field of the Magic rule. To see every match with its line number, run:

```
python3 -m knurlcell.kitdeck
```

Citing `sky130A_mr.drc` is preferred where its line gives the value. Most front-end rules are only in `sky130A.lydrc` or Magic, as listed under "Where the decks differ". Two rules are left out of the table because no deck line gives their value: licon.9 on its own (poly licon to psdm, 0.11, marked "not coded" in `sky130A.lydrc` and checked by Magic only as poly licon to p+ diffusion, 0.235, which is `polylicon_pdiff_space`), and ct.4 (li1 covers mcon, a rule without a distance). The generator draws li1 under every mcon by construction.

Every GDS number was checked against the `calma` line of the Magic `gdsii` style and the layer name in `sky130A.lyp`, and, where the hd cells use the layer, against the hd GDS.

| Layer | GDS | Magic `calma` line | `sky130A.lyp` name |
| --- | --- | --- | --- |
| nwell | 64/20 | 765 | nwell.drawing |
| diff | 65/20 | 798 | diff.drawing |
| tap | 65/44 | 814 | tap.drawing |
| poly | 66/20 | 1044 | poly.drawing |
| licon | 66/44 | 1092 | licon1.drawing |
| npc | 95/20 | 1132 | npc.drawing |
| nsdm | 93/44 | 864 | nsdm.drawing |
| psdm | 94/20 | 853 | psdm.drawing |
| hvtp | 78/44 | 919 | hvtp.drawing |
| li1 | 67/20 | 1172 | li1.drawing |
| mcon | 67/44 | 1195 | mcon.drawing |
| met1 | 68/20 | 1201 | met1.drawing |
| via | 68/44 | 1224 | via.drawing |
| met2 | 69/20 | 1231 | met2.drawing |
| areaid_sc | 81/4 | 951 | areaid.standardc |
| prboundary | 235/4 | 713 | prBoundary.boundary |
| nwell_label, nwell_pin | 64/5, 64/16 | 769, 773 | nwell.label, nwell.pin |
| pwell_label, pwell_pin | 64/59, 122/16 | 781, 785 | pwell.label, pwell.pin |
| li1_label, li1_pin | 67/5, 67/16 | 1176, 1180 | li1.label, li1.pin |
| met1_label, met1_pin | 68/5, 68/16 | 1205, 1209 | met1.label, met1.pin |

The `magic` names are the first name of each line in the `types` section, which is the name Magic writes into a .mag file and the one the kit's hd .mag files use (`ndiffc`, `polycont`, `viali`, `locali`, `psubdiff`). Magic reads every alias, so `scnfet` and `scnmos` are the same type.

## Where the decks differ

No value that both Magic and a KLayout deck check differs between them, so no rule had to fall back to the stricter of two numbers. The decks differ in coverage, naming and encoding, as listed below.

| Topic | Magic (`sky130A.tech`) | KLayout |
| --- | --- | --- |
| Front-end coverage | Checks difftap.2 to .11, poly.4 to .8, licon.5a to .14, LU.2 and LU.3 | `sky130A_mr.drc` has none of these. `sky130A.lydrc` has most of them but not licon.5c, licon.9 or LU. |
| Generated layers | Builds NPC, NSDM, PSDM and HVTP in `cifoutput`, so it has no width, spacing, enclosure or area rule for them | Both decks check npc.1, npc.2, hvtp.1, hvtp.2 and the implant width and spacing. Only `sky130A.lydrc` checks npc.4, the implant enclosures, nsd.7, hvtp.3 to .5 and the implant areas. |
| Rule prefixes | `diff/tap.N`, `met1.N`, `met2.N`, `mcon.N`, `nsd`/`psd` | `difftap.N`, `m1.N`, `m2.N`, `ct.N`, `nsdm`/`psdm` |
| difftap.2 | Transistor width 0.42, and 0.36 for scnfet, scpfet and scpfethvt | In `sky130A_mr.drc` difftap.2 is a core-cell diff width of 0.14. `sky130A.lydrc` checks 0.42 and 0.36 by the areaid.sc layer. |
| licon.11 | 0.055, and 0.05 for the sc device types, both tagged licon.11 | `sky130A.lydrc` tags the 0.05 case licon.11a and selects it by areaid.sc |
| licon.1 | Contact width 0.17 | `sky130A_mr.drc` checks the width as licon.3 and uses licon.1 for the rectangle check |
| licon.13 | NPC is cut back 0.09 from diff contacts | `sky130A_mr.drc` calls it licon.4 |
| nsd.1, nsd.2 | Not checked | `sky130A_mr.drc` swaps the numbers (nsdm.1 spacing, nsdm.2 width). `sky130A.lydrc` uses nsdm.1 for width and n/psdm.1 for spacing. |
| licon.9 | Checked as poly licon to p+ diff, 0.235, because Magic cannot see psdm | Not coded |
| hvtp.4 | 0.36 between an hvt pfet and a standard-Vt pfet, with scpfethvt to scpfet not checked | `sky130A.lydrc` checks 0.18 from hvtp to a pfet gate |
| li.5, m1.5 | "in one direction", that is, two opposite sides | `sky130A_mr.drc` says "2 adjacent edges" but flags a cut only where two adjacent edges both fall short, which is the same opposite-sides rule. `sky130A.lydrc` says "2 opposite edges". |
| via | The via1 type is the 0.26 met1 landing, so via.1a, via.2 and via.5a appear as 0.26, 0.06 and 0.03 | Checked on the 0.15 cut |
| Tap area | 0.07011 um2 for each tap, tagged nsd.10b and psd.10b | Not checked. `sky130A.lydrc` uses n/psdm.10b for the psdm area. |
| Connectivity | The `full` style checks nwell.4 (every nwell holds a contacted n tap), licon.16 (every tap is contacted) and poly.11 (no bent gates) | `sky130A.lydrc` checks licon.16 and poly.11, and leaves nwell.4 commented out |

Two layer facts differ from what you might expect. The kit's `sky130A.map` names 122/5 for pwell labels, but Magic, `sky130A.lyp` and the hd GDS use 64/59, which the table follows. Magic writes the cell outline on prBoundary 235/4, while the hd GDS carries it on 236/0.

The opposite-sides reading of li.5 and m1.5 was confirmed on the hd GDS. Of the licons in the library, 7744 meet 0.08 of li1 only on an opposite pair of sides, which an adjacent-sides rule would reject.

## Devices

| Device | Magic type (written as) | W (um) | L (um) |
| --- | --- | --- | --- |
| sky130_fd_pr__nfet_01v8 | scnfet (scnmos) | 0.42 to 1010 | 0.15 to 20.2 |
| sky130_fd_pr__pfet_01v8 | scpfet (scpmos) | 0.42 to 1010 | 0.15 to 20.2 |
| sky130_fd_pr__pfet_01v8_hvt | scpfethvt (scpmoshvt) | 0.42 to 1010 | 0.15 to 20.2 |
| sky130_fd_pr__special_nfet_01v8 | scnfet (scnmos) | 0.36 up to, not including, 0.42 | 0.15 up to, not including, 0.18 |
| sky130_fd_pr__special_pfet_01v8_hvt | scpfethvt (scpmoshvt) | 0.36 up to, not including, 0.42 | 0.15 up to, not including, 0.18 |

The extract section of `sky130A.tech` (lines 5796 to 5820) names an scnfet `sky130_fd_pr__nfet_01v8` when `w>=0.42` and `sky130_fd_pr__special_nfet_01v8` when `w<0.42`, and splits scpfethvt the same way. This confirms design review finding DR6 for W. Magic does not look at L, so the L limit comes from the models. The special models (`libs.ref/sky130_fd_pr/spice/*__tt.pm3.spice`, included by `combined/corners/tt.spice` lines 2 to 5) have bins from 0.36 to 0.42 in W and 0.15 to 0.18 in L. Model bins are half-open (min <= x < max), so a 0.36 device with L = 0.18 has no model. The plain models in `models_fet.spice` (lines 10037, 21815 and 31455) have 48 bins each, from W 0.42 to 1010 and L 0.15 to 20.2.

Note that scpfet has no special model. Magic extracts an scpfet narrower than 0.42 as `sky130_fd_pr__pfet_01v8`, which has no bin there, so a pfet narrower than 0.42 must be hvt.

## Row templates

### drp272

The drp272 template follows the hd library, and every number of it matched the kit. The site, 0.46 by 2.72, is `SITE unithd` in `techlef/sky130_fd_sc_hd__nom.tlef` (line 37). The tracks come from the same file: li1 has `PITCH 0.46 0.34` and `OFFSET 0.23 0.17`, met1 has pitch 0.34 and offset 0.17, and met2 has pitch 0.46 and offset 0.23. The edges were measured with `klayout.db` on `sky130_fd_sc_hd__inv_2`, `__nand2_1` and `__and2_1`, and then counted over all 427 hd cells that are 2.72 high.

| Key | Value | Kit evidence |
| --- | --- | --- |
| rail_met1_width | 0.48 | met1 rails from -0.24 to 0.24 and 2.48 to 2.96 |
| rail_li1_width | 0.17 | li1 rails from -0.085 to 0.085 and 2.635 to 2.805 |
| pin_layer | li1 | Signal pins on 67/16 and labels on 67/5, at or within 0.005 of the track crossings |
| nwell_bottom, nwell_top | 1.305, 2.91 | 419 of 427 cells |
| nwell_overhang | 0.19 | nwell from -0.19 to width + 0.19 in the same 419 cells |
| psdm_bottom, psdm_top | 1.355, 2.91 | 398 cells (a few use 1.36 to 1.485) |
| nsdm_bottom, nsdm_top | -0.19, 1.015 | 405 cells |
| hvtp_bottom, hvtp_top | 1.25, 2.72 | 419 cells |
| ndiff_bottom, pdiff_top | 0.235, 2.485 | 403 cells |
| tap_distance | 15.0 | Magic LU.2 and LU.3 (lines 4204 and 4208), measured from the tap contact |

With these edges the nfet row spans 0.235 to 0.89 and the pfet row 1.485 to 2.485. A poly contact between the rows needs the nfet diff to stop at 0.885, as in inv_2, where the diff ends at 0.885 and the poly licon spans 1.075 to 1.245.

### drp333

The drp333 edges scale the hd split to 3.33. The nwell edge moves from 1.305 to 1.60 (1.305 x 3.33 / 2.72 = 1.598, on the grid), and the implant and hvtp edges keep their hd distance from it. PSDM starts 0.005 higher than in hd, so that a 0.17 poly licon fits between the widest nfet and psdm. The diffusion edges keep their hd distance of 0.235 from the rails.

| Key | Value | Reason |
| --- | --- | --- |
| nwell_bottom | 1.60 | hd split scaled to 3.33 |
| nwell_top | 3.52 | 0.19 past the row edge, merges with the flipped row |
| nwell_overhang | 0.19 | As in hd, merges with the neighbouring cell |
| psdm_bottom | 1.655 | 0.055 above nwell, leaves licon.9 to a poly licon at 1.545 |
| psdm_top | 3.52 | Merges with the flipped row |
| nsdm_bottom | -0.19 | Merges with the flipped row |
| nsdm_top | 1.31 | 0.29 below nwell, as in hd |
| hvtp_bottom | 1.545 | 0.055 below nwell, as in hd |
| hvtp_top | 3.33 | Abuts the flipped row's hvtp |
| ndiff_bottom | 0.235 | Rail clearance as in hd |
| pdiff_top | 3.095 | Rail clearance as in hd |

The space that follows from these edges is given below, next to hd.

| Quantity | drp272 | drp333 |
| --- | --- | --- |
| Widest nfet diff | 0.235 to 0.89 (0.655) | 0.235 to 1.185 (0.95) |
| Widest pfet diff | 1.485 to 2.485 (1.0) | 1.78 to 3.095 (1.315) |
| Poly licon band between the rows | 1.08 to 1.245 | 1.375 to 1.545 |
| hvtp past the pfet row, bottom and top | 0.235, 0.235 | 0.235, 0.235 |
| Diff to diff across a rail | 0.47 | 0.47 |

The p row gains 0.315 and the n row 0.295. The abutment was checked on three rows, each flipped against its neighbour. Nwell, nsdm, psdm and hvtp each merge across the shared rail, each merged band meets its width rule, and the nwells of two rows that face each other across the VGND rail are 3.2 apart. As in hd, hvtp covers the whole p row, so every pfet in a drp row is an hvt device.

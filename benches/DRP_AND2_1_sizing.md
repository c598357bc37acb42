# DRP_AND2_1 sizing study

DRP_AND2_1 is drawn from the schematic in cells/DRP_AND2_1.spice. Every path from a dynamic node to ground passes one device of each input pair. The true stack is B_T over A_T through NT, and the false network is B_T over A_F through NF in parallel with B_F over either rail of A through NS. NT, NF and NS are precharged with DYN_T and DYN_F while CLK is low, and each stack has its own 0.84 um footer (FOOT_T, FOOT_F and FOOT_S). The three stacks carry the same devices, because NT and NF each get an off device (XMNDX_T, XMNDX_F) to match the two A devices on NS. A fourth stack copies the B_F stack onto DYN_T. XMNDM_T is gated by B_F onto ND, which is precharged and never discharged, and ND reaches its own footer (FOOT_D) through two off devices, XMNDS_T and XMNDS_F, whose gates and sources are on FOOT_D. DYN_T and the B_F pin therefore see what DYN_F sees. The cell has 30 devices. Every pfet is pfet_01v8_hvt.

| Output | Function |
|---|---|
| Y_T | CLK & A_T & B_T |
| Y_F | CLK & (A_T \| A_F) & (B_T \| B_F) & (A_F \| B_F) |

With either input pair in the spacer (both rails low), both outputs stay low. cells/DRP_AND2_1.v gives these functions as the pull-downs of DYN_T and DYN_F, and the study compares them with its table before it runs. The drawn size of the cell is given in the README.

The figures below are schematic figures with an estimated diffusion. The extracted cell is judged by the balance and keeper benches (benches/DRP_AND2_1_balance.md), and those decide sign-off.

## Running the study

You run the study from the repository root with PDK_ROOT set and ngspice on the PATH:

```
python3 benches/DRP_AND2_1_sizing.py
```

Every candidate and corner gets its own run folder under build/sizing, with the netlist under test (cell.spice), the deck (study.sp), a .spiceinit and the ngspice log. Each run is one single-threaded ngspice process, and the runs go in parallel. One line is printed per run as it finishes, then a verdict, and the exit code is non-zero if any check fails.

| Option | Effect |
|---|---|
| `--topology NAME` | run one candidate (repeatable), all eight by default |
| `--corner tt` | run one corner (repeatable), tt and ss by default |
| `--wpinv W ...` | output inverter pfet width in um, XMPINV_T and XMPINV_F |
| `--wpre W ...` | precharge width in um, XMPPRE_T and XMPPRE_F |
| `--lkeep L ...` | keeper length in um, XMPKP_T and XMPKP_F |
| `--sweep` | vary each of the three sizes alone over its sweep values, on `cell` unless you name a candidate |
| `--jobs N` | parallel runs, one per core by default |

The size options take one or more values and run every combination. A size that you do not give keeps the value in the candidate's own netlist. The sweep values are 0.42, 0.84 and 1.26 um for the output inverter pfet (one, two and three fingers of 0.42 um), 0.42 and 0.55 um for the precharge, and 0.15, 0.18, 0.5, 1, 2 and 8 um for the keeper L. A width is the total W of one schematic device.

A run line reads as follows:

```
PASS cell         tt wpinv 0.84 wpre 0.42 lkeep 0.15: 30 devices, Y_T 213.3 ps, Y_F 213.3 ps, mismatch 0.01%, E 56.80-56.88 fJ, NED 0.15%, NSD 0.03%, droop 0.00%, NT 1.80 to 1.80 V, NF 1.80 to 1.80 V, NS 1.80 to 1.80 V, ND 1.80 to 1.80 V, FOOT_T -0.22 to 1.10 V, FOOT_F -0.22 to 1.10 V, FOOT_S 1.10 to 1.10 V, FOOT_D -0.21 to -0.19 V
```

A failed run starts with FAIL, lists what failed after a bar and names its log.

## Candidates

The cell is read from cells/DRP_AND2_1.spice, so the study always measures the schematic in the work tree. Every other candidate is a complete netlist in benches/DRP_AND2_1_candidates, whose title line says what it is.

| Candidate | File | Circuit | Precharge pfets of DYN_T and DYN_F |
|---|---|---|---|
| shared | shared.spice | the previous drawn cell: B_T over A_T and B_F over A_T through STK, A_F alone to FOOT, 0.42 um inverter pfets, Y_F = CLK & (A_F \| A_T & B_F) | pfet_01v8 |
| tree | tree.spice | A_T and A_F on one footer (NT, NF), B_T and B_F over each, NT and NF precharged | pfet_01v8 |
| split | split.spice | B_T over A_T (NT), B_T over A_F (NF) and B_F over either A rail (NS) on one footer, NS not precharged, XMNDM_T from DYN_T to NS with its gate on VGND | pfet_01v8 |
| one_footer | one_footer.spice | split with NS precharged (0.84 um pfet_01v8) | pfet_01v8 |
| split_footer | split_footer.spice | one_footer with footers of 0.42, 0.84 and 0.42 um on FOOT_T, FOOT_S and FOOT_F | pfet_01v8 |
| balanced | balanced.spice | three 0.84 um footers, off devices on NT, NF and DYN_T with their gates on VGND | pfet_01v8 |
| no_hold | no_hold.spice | the cell without XMPXC_T and XMPXC_F | pfet_01v8_hvt |
| cell | cells/DRP_AND2_1.spice | the chosen circuit | pfet_01v8_hvt |

tree and split take the periphery of one_footer (one 0.84 um footer FOOT, 0.84 um inverter pfets). A candidate file has a title line and one `.subckt DRP_AND2_1` with the ports in the order A_T A_F B_T B_F CLK VGND VNB VPB VPWR Y_T Y_F. Its devices are nfet_01v8, pfet_01v8 or pfet_01v8_hvt instances with w and l and without diffusion parameters, and it has the six swept devices. A missing or garbled file is reported on a FAIL line that names the file, its runs are skipped and the study exits with 1.

## Stimulus and checks

| Item | Value |
|---|---|
| corners | tt at 1.80 V and 25 C, ss at 1.60 V and 100 C |
| clock | 4 ns period, precharge while CLK is low, 50 ps edges |
| inputs | ideal sources with 50 ps edges, valid from 0.5 ns to 3.0 ns of each cycle, spacer otherwise |
| vectors | 17 cycles (0 to 16) over the four complete vectors, so that cycles 1 to 16 follow every ordered pair of vectors once |
| partial sets | A = 1, A = 0, B = 1 and B = 0, each with the other pair in the spacer, raised 0.25 ns after CLK rises and held for 1 us with CLK high |
| before each partial set | one cycle of A = 1, B = 0, so the stack nodes start from what a cycle leaves |
| load | 5 fF on each output |
| diffusion | every source and drain gets its own contacted diffusion, 0.26 um long across the device width |
| time step | at most 100 ps |

A run fails if any of these checks fails.

| Check | Limit |
|---|---|
| both outputs at the end of every precharge | under 10% of vdd |
| the output that the function expects, in every cycle | over 90% of vdd |
| the other output, in every cycle and in every partial set | under 10% of vdd |
| CLK-to-output rise | inside the evaluate phase |
| energy of every counted cycle | above zero |
| supply that ngspice reports | the corner's vdd |
| the pull-down functions in cells/DRP_AND2_1.v | the same as the study's table for all 32 input states |
| the log | ngspice exits with 0, prints no error and no failed measurement, and prints the end marker and every value |

The figures are taken over cycles 1 to 16.

| Figure | Definition |
|---|---|
| Y_T, Y_F | worst CLK-to-output rise, both at 50% of vdd |
| mismatch | difference of the two worst rises over their mean |
| E | least and greatest VPWR energy per cycle |
| NED | (greatest - least) energy over the mean |
| NSD | standard deviation of the energy over the mean |
| droop | largest fall of a dynamic node whose output must stay low, over the four partial sets, in % of vdd |
| stack and footer nodes | least and greatest voltage at the CLK rise, for every internal node other than DYN_T and DYN_F |

## Results

The table comes from `python3 benches/DRP_AND2_1_sizing.py`, run on the work tree that became commit f744751, except the no_hold rows, which come from `python3 benches/DRP_AND2_1_sizing.py --topology no_hold` after no_hold.spice was made again from the cell. Every run passes. Each candidate runs at its own sizes, so shared has 0.42 um inverter pfets and every other candidate has 0.84 um.

| Candidate | Corner | Devices | Y_T (ps) | Y_F (ps) | Mismatch (%) | Energy (fJ) | NED (%) | NSD (%) | Droop (%) | Stack and footer nodes at CLK rise (V) |
|---|---|---|---|---|---|---|---|---|---|---|
| shared | tt | 15 | 265.1 | 273.4 | 3.08 | 43.01-49.17 | 13.24 | 3.99 | 9.24 | STK 1.07 to 1.14, FOOT 1.03 to 1.10 |
| shared | ss | 15 | 508.1 | 528.7 | 3.99 | 35.04-42.25 | 18.50 | 6.12 | 11.10 | STK 0.86 to 0.94, FOOT 0.82 to 0.89 |
| tree | tt | 19 | 205.2 | 260.6 | 23.76 | 48.77-58.86 | 18.51 | 6.07 | 0.02 | NT 1.80, NF 1.80, FOOT 1.10 |
| tree | ss | 19 | 376.0 | 486.8 | 25.67 | 40.83-49.59 | 19.10 | 6.21 | 0.02 | NT 1.60, NF 1.60, FOOT 0.89 |
| split | tt | 21 | 215.3 | 215.3 | 0.02 | 52.17-53.12 | 1.80 | 0.67 | 11.68 | NT 1.80, NF 1.80, NS 1.03 to 1.09, FOOT 1.06 to 1.08 |
| split | ss | 21 | 395.9 | 396.0 | 0.02 | 43.79-44.60 | 1.83 | 0.70 | 13.09 | NT 1.60, NF 1.60, NS 0.81 to 0.88, FOOT 0.85 to 0.87 |
| one_footer | tt | 22 | 220.0 | 226.4 | 2.85 | 55.84-56.37 | 0.95 | 0.33 | 0.01 | NT 1.80, NF 1.80, NS 1.80, FOOT 1.11 |
| one_footer | ss | 22 | 406.2 | 418.3 | 2.93 | 47.29-47.64 | 0.75 | 0.27 | 0.01 | NT 1.60, NF 1.60, NS 1.60, FOOT 0.90 |
| split_footer | tt | 24 | 264.1 | 264.1 | 0.01 | 56.22-59.19 | 5.16 | 2.33 | 0.01 | NT 1.80, NF 1.80, NS 1.80, FOOT_T -0.22 to 1.12, FOOT_F -0.22 to 1.12, FOOT_S 1.10 |
| split_footer | ss | 24 | 544.0 | 544.0 | 0.01 | 47.59-52.20 | 9.24 | 4.40 | 0.01 | NT 1.60, NF 1.60, NS 1.60, FOOT_T -0.22 to 0.92, FOOT_F -0.22 to 0.92, FOOT_S 0.89 |
| balanced | tt | 26 | 213.1 | 213.1 | 0.03 | 56.52-57.20 | 1.19 | 0.42 | 0.01 | NT 1.80, NF 1.80, NS 1.80, FOOT_T -0.22 to 1.10, FOOT_S 1.10, FOOT_F -0.22 to 1.10 |
| balanced | ss | 26 | 394.3 | 394.3 | 0.00 | 47.79-48.32 | 1.09 | 0.38 | 0.01 | NT 1.60, NF 1.60, NS 1.60, FOOT_T -0.21 to 0.89, FOOT_S 0.89, FOOT_F -0.21 to 0.89 |
| no_hold | tt | 28 | 196.0 | 196.0 | 0.01 | 53.76-53.83 | 0.13 | 0.03 | 0.00 | NT 1.80, NF 1.80, NS 1.80, ND 1.80, FOOT_T -0.22 to 1.10, FOOT_F -0.22 to 1.10, FOOT_S 1.10, FOOT_D -0.21 to -0.19 |
| no_hold | ss | 28 | 358.8 | 358.7 | 0.02 | 45.33-45.39 | 0.15 | 0.03 | 0.00 | NT 1.60, NF 1.60, NS 1.60, ND 1.60, FOOT_T -0.21 to 0.89, FOOT_F -0.21 to 0.89, FOOT_S 0.89, FOOT_D -0.20 to -0.18 |
| cell | tt | 30 | 213.3 | 213.3 | 0.01 | 56.80-56.88 | 0.15 | 0.03 | 0.00 | NT 1.80, NF 1.80, NS 1.80, ND 1.80, FOOT_T -0.22 to 1.10, FOOT_F -0.22 to 1.10, FOOT_S 1.10, FOOT_D -0.21 to -0.19 |
| cell | ss | 30 | 394.6 | 394.7 | 0.02 | 47.97-48.03 | 0.13 | 0.03 | 0.00 | NT 1.60, NF 1.60, NS 1.60, ND 1.60, FOOT_T -0.21 to 0.89, FOOT_F -0.21 to 0.89, FOOT_S 0.89, FOOT_D -0.20 to -0.18 |

A node shown with one voltage had the same value, to 10 mV, at every CLK rise. A precharged stack node starts every evaluate phase at vdd. A footer node is charged through its stack to about 1.1 V at tt when its A device turns on during precharge. When no A device on it is on, it keeps the -0.22 V that the CLK fall couples into it through the footer's gate, which is why FOOT_T and FOOT_F span both values. No stack discharges ND, so FOOT_D stays below 0 V, between -0.21 and -0.19 V at tt.

## What each candidate shows

**shared.** A_F discharges DYN_F on its own, and STK starts each evaluate phase at whatever the last cycle left (1.07 to 1.14 V at tt). The energy follows the data (NED 13% at tt and 19% at ss), and a partial set droops a dynamic node by 11.1% at ss, above the 10% of the and2_keeper row in signoff/drp272.limits.toml.

**tree.** DYN_F carries three drains and DYN_T one, so Y_F is 24% to 26% slower than Y_T and the energy spread is the largest of all.

**split.** The delays match, but NS is never precharged and starts between 0.81 and 1.09 V. When B_F arrives while A is in the spacer, DYN_F shares its charge with NS and droops by 11.7% at tt and 13.1% at ss, above the and2_keeper limit.

**one_footer.** Precharging NS removes the droop. NS carries more diffusion than NF (two A devices, XMNDM_T and a 0.84 um precharge pfet), so a Y_F rise through NS (B = 0) takes 226.4 ps at tt against 220.0 ps through NF and for Y_T. The mismatch of 2.85% at tt and 2.93% at ss is above the 1.99% of the and2_delay_balance row.

**split_footer.** The 0.42 um footers make the paths through NT and NF slower than the path through NS and its 0.84 um footer. At tt a B = 1 cycle, which discharges through NT or NF, rises in 264.1 ps, and a B = 0 cycle, through NS, in 219.5 ps. The mismatch figure compares only the worst rise of each output, and both worst rises pass a narrow footer, so it reads 0.01% although the two paths differ by 45 ps. The energy follows the path and therefore B, not A: a B = 1 cycle takes 58.9 to 59.2 fJ at tt and a B = 0 cycle 56.2 to 56.5 fJ, which gives a NED of 5.2% at tt and 9.2% at ss.

**balanced.** Equal footers and stacks bring the mismatch to 0.03% at tt and 0.00% at ss. The spread left (NED 1.19% and 1.09%) follows B alone: at tt a B = 1 cycle takes 0.34 fJ less than a B = 0 cycle, and a cycle after B = 1 takes 0.33 fJ more than a cycle after B = 0. B_T drives two gates (XMNBT_T and XMNBT_F) and B_F one (XMNBF_F), since XMNDM_T has its gate on VGND. The cell gates XMNDM_T with B_F onto ND, which brings NED down to 0.15% at tt and 0.13% at ss.

**no_hold.** This candidate is the cell without its cross-coupled pair. Its mismatch is 0.01% at tt and 0.02% at ss, the same as the cell's, and its NED is 0.13% and 0.15% against 0.15% and 0.13%. The cell is 17 ps slower at tt, 36 ps slower at ss and draws about 3 fJ more per cycle at tt. None of the study's figures is better with the pair. Whether the pair is worth its cost has to be shown on the extracted cell or on a bench that disturbs the dynamic node that stays high.

**cell.** The energy per cycle varies by 0.15% at tt and 0.13% at ss, the two outputs rise within 0.1 ps of each other and no partial set droops a dynamic node. It costs 30 devices against 22 for one_footer. The run folder of the cell at tt from the keeper-length run below (build/sizing/cell_tt_wpinv0.84_wpre0.42_lkeep0.15/ngspice.log) shows where the spread comes from. Cycle 1, the first counted cycle, draws 56.884 fJ, and the other 15 cycles draw 56.799 to 56.823 fJ, which is 0.04% of the mean. FOOT_D is at 0.016 V at the CLK rise of the warm-up cycle and between -0.21 and -0.19 V from cycle 1 on. Whether FOOT_D's settling is what raises cycle 1 was not examined.

## Sweep

The table comes from `python3 benches/DRP_AND2_1_sizing.py --sweep`, run on the work tree that became commit f744751. It varies one size at a time on the cell, and every run passes. The second row is the schematic as it stands.

| Inverter pfet W (um) | Precharge W (um) | Keeper L (um) | tt Y_T (ps) | tt Y_F (ps) | tt mismatch (%) | tt energy (fJ) | tt NED (%) | ss Y_T (ps) | ss Y_F (ps) | ss mismatch (%) | ss NED (%) | Droop tt / ss (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.42 | 0.42 | 0.15 | 282.1 | 282.1 | 0.00 | 58.15-58.22 | 0.13 | 546.2 | 546.4 | 0.04 | 0.16 | 0.00 / 0.00 |
| 0.84 | 0.42 | 0.15 | 213.3 | 213.3 | 0.01 | 56.80-56.88 | 0.15 | 394.6 | 394.7 | 0.02 | 0.13 | 0.00 / 0.00 |
| 1.26 | 0.42 | 0.15 | 196.7 | 196.7 | 0.00 | 58.14-58.21 | 0.13 | 369.9 | 369.8 | 0.00 | 0.14 | 0.00 / 0.00 |
| 0.84 | 0.55 | 0.15 | 215.1 | 215.1 | 0.01 | 57.18-57.25 | 0.13 | 398.4 | 398.5 | 0.02 | 0.15 | 0.00 / 0.00 |
| 0.84 | 0.42 | 0.18 | 209.9 | 209.9 | 0.00 | 56.24-56.32 | 0.14 | 371.0 | 371.1 | 0.03 | 0.14 | 0.00 / 0.00 |
| 0.84 | 0.42 | 0.5 | 182.3 | 182.3 | 0.00 | 52.06-52.13 | 0.14 | 440.7 | 440.8 | 0.02 | 0.13 | 0.00 / 0.00 |
| 0.84 | 0.42 | 1 | 191.6 | 191.6 | 0.01 | 54.82-54.90 | 0.15 | 317.2 | 317.2 | 0.01 | 0.14 | 0.00 / 0.00 |
| 0.84 | 0.42 | 2 | 224.0 | 224.0 | 0.00 | 63.06-63.14 | 0.13 | 368.1 | 368.2 | 0.02 | 0.13 | 0.00 / 0.00 |
| 0.84 | 0.42 | 8 | 428.9 | 429.0 | 0.02 | 112.94-113.02 | 0.07 | 677.4 | 677.7 | 0.04 | 0.20 | 0.01 / 0.25 |

The second finger of the inverter pfet (0.84 um) gains 69 ps at tt and 152 ps at ss over one finger, and a third finger gains only 17 ps and 25 ps more. A precharge width of 0.55 um adds 2 to 4 ps. No size moves the mismatch or NED above 0.2%. Between L 0.15 and 1 um the keeper moves the delay up and down rather than in one direction (Y_F at ss 394.7, 371.1, 440.8 and 317.2 ps for 0.15, 0.18, 0.5 and 1 um), and the cause was not examined. At 8 um the keeper's gate loads each output, which roughly doubles the energy and the delay.

## Keeper length and droop

The cell's droop stays near zero at any keeper L, at most 0.25% (8 um at ss), because the stack nodes are precharged and leave nothing low for a dynamic node to share its charge with. A keeper drawn with too long an L therefore cannot fail a droop bench on this cell. It shows instead as delay and energy, 428.9 ps against 213.3 ps and twice the energy per cycle at 8 um and tt.

split shows what the keeper L does when a stack node is left low. The droop in a partial set is a charge-sharing step between a dynamic node and NS, and the keeper is on while its output is low. A longer L makes the keeper weaker, and it also adds the keeper's gate-to-channel capacitance to the dynamic node, which makes the step smaller. The table comes from `python3 benches/DRP_AND2_1_sizing.py --topology cell --topology split --lkeep 0.15 0.18 0.5 1 2 8`, run again on commit f744751 for this document. Every run passes, and its cell figures are the same as the sweep's.

| Keeper L (um) | split droop tt (%) | split droop ss (%) | cell droop tt (%) | cell droop ss (%) |
|---|---|---|---|---|
| 0.15 | 11.68 | 13.09 | 0.00 | 0.00 |
| 0.18 | 11.76 | 13.33 | 0.00 | 0.00 |
| 0.5 | 13.63 | 15.28 | 0.00 | 0.00 |
| 1 | 12.76 | 13.07 | 0.00 | 0.00 |
| 2 | 9.69 | 9.82 | 0.00 | 0.00 |
| 8 | 4.89 | 5.24 | 0.01 | 0.25 |

From 0.15 to 0.5 um the weaker keeper lets the split droop grow by about 2 points. Beyond 0.5 um the added capacitance wins, and at 8 um the droop is less than half of its 0.15 um value.

## Limits

The inputs and the clock are ideal sources, so the delays do not include the slope that a driving cell would add, and the energy does not include the charge that the input rails draw. The diffusion estimate gives every source and drain its own diffusion, although the layout shares many of them, so the mismatch, NED and droop of the extracted cell can differ from these figures.

tests/test_sizing_study.py checks the study's parsing, judging and candidate files on made-up logs and netlists, runs the study on the cell at tt, and compares its Y_T figure with a separate deck. That deck measured 214.3 ps against the study's 213.3 ps.

## How the figures were made

The study and the sweep were run on the work tree that became commit f744751. The keeper-length run was made on a checkout of f744751 with cells/DRP_AND2_1.spice at blob 3675839 (`git hash-object cells/DRP_AND2_1.spice`). The second deck's 214.3 ps comes from a run of the test on the work tree on top of commit 6ea5fa8 and was not repeated for this version.

| Command | Figures | Time on 8 cores |
|---|---|---|
| `python3 benches/DRP_AND2_1_sizing.py` | Results, and the per-cycle figures of split_footer, balanced and one_footer from their run folders | not recorded |
| `python3 benches/DRP_AND2_1_sizing.py --sweep` | Sweep | not recorded |
| `python3 benches/DRP_AND2_1_sizing.py --topology no_hold` | the no_hold rows, on the work tree after f744751 with no_hold.spice made again from the cell | not recorded |
| `python3 benches/DRP_AND2_1_sizing.py --topology cell --topology split --lkeep 0.15 0.18 0.5 1 2 8` | the keeper table, and the per-cycle figures of the cell | 84 s |
| `python3 -m pytest -q tests/test_sizing_study.py` | the second deck's 214.3 ps | 20 s, at 6ea5fa8 |

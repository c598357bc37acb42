# DRP_AND2_1 sizing

The schematic in cells/DRP_AND2_1.spice has a fixed topology, so only three sizes are free: the common width Wn of the evaluation nfets and output inverter nfets, the precharge width Wpre, and the keepers' L. The footer is always 2 x Wn, drawn as two fingers. Every other pfet is 0.42 um by 0.15 um.

| Device | W (um) | L (um) |
|---|---|---|
| XMPPRE_T, XMPPRE_F | 0.42 | 0.15 |
| XMPXC_T, XMPXC_F | 0.42 | 0.15 |
| XMPKP_T, XMPKP_F | 0.42 | 0.15 |
| XMPINV_T, XMPINV_F | 0.42 | 0.15 |
| XMNINV_T, XMNINV_F, XMNB_T, XMNA_T, XMNB_F, XMNA_F | 0.42 | 0.15 |
| XMNFOOT | 0.84 | 0.15 |

## Function

Y_T = CLK & A_T & B_T and Y_F = CLK & (A_F | (A_T & B_F)), as in cells/DRP_AND2_1.v. The two forms of Y_F differ only when an input is in the spacer. A_F discharges DYN_F on its own, so with A = 0 and B in the spacer Y_F rises. B_F reaches the footer only through XMNA_T, so with A in the spacer and B = 0 both outputs stay low.

## Running the bench

Run the bench from the repository root with PDK_ROOT set and ngspice on the PATH:

```
python3 benches/DRP_AND2_1_sizing.py
```

The runner checks that the schematic's sizes are within their bounds and on the 5 nm grid. It then writes one run folder per corner (build/sizing/tt and build/sizing/ss) with a copy of benches/DRP_AND2_1_sizing.sp, the schematic, the corner's model section from $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice and a .spiceinit. It runs one single-threaded ngspice process per folder, prints one line per vector and corner, and exits non-zero if any check fails. An ngspice error, a non-zero exit code, a missing end marker, or a missing or unparsable measurement also count as failures. Both corners take about 15 s together on an 8-core machine.

| Option | Effect |
|---|---|
| `--corner tt` | run one corner only (repeatable) |
| `--sweep` | run the sweep grid below instead of the schematic's own sizes |
| `--diffusion` | add the diffusion estimate described under Limits |
| `--equalise` | add the equalising device described under Rail balance |

## Stimulus and checks

| Item | Value |
|---|---|
| corners | tt at 1.80 V and 25 C, ss at 1.60 V and 100 C |
| clock | 2 ns period, 50% duty, 50 ps edges |
| inputs | ideal sources with 50 ps edges, changed 0.25 ns after CLK falls |
| vectors | the nine legal pairs of A and B (1, 0 or spacer), each for one precharge and one evaluate phase |
| load | 5 fF on each output |
| hold test | STK discharged, all inputs in the spacer, then B_T (and in a second hold period B_F) rises 0.25 ns into evaluate while CLK stays high for 1 us |

The expected outputs are computed from the sampled input levels with the function above, and the runner also checks that the nine vectors are distinct and legal.

| Check | Window | Limit |
|---|---|---|
| both outputs low | last 0.5 ns of precharge | under 10% of vdd |
| both dynamic nodes high | last 0.5 ns of precharge | over 90% of vdd |
| expected output high | evaluate | over 90% of vdd |
| other output low, its dynamic node high | evaluate | under 10% and over 90% of vdd |
| rise delay | CLK rising to the output rising, both at 50% | inside the evaluate phase |
| reset delay | CLK falling to the output falling, both at 50% | inside the precharge phase |
| hold droop | 1 us of hold, either dynamic node | at most 10% of vdd |

## Results at the chosen sizes

These figures come from `python3 benches/DRP_AND2_1_sizing.py`. Every vector and both hold tests pass at both corners.

| Vector | Rising output | tt rise (ps) | tt reset (ps) | ss rise (ps) | ss reset (ps) |
|---|---|---|---|---|---|
| A=1 B=1 | Y_T | 241.5 | 124.3 | 454.6 | 179.7 |
| A=0 B=0 | Y_F | 191.8 | 130.2 | 326.9 | 189.2 |
| A=1 B=0 | Y_F | 247.4 | 128.0 | 467.2 | 185.5 |
| A=S B=1 | none | | | | |
| A=0 B=1 | Y_F | 182.8 | 116.5 | 309.5 | 171.0 |
| A=1 B=S | none | | | | |
| A=S B=0 | none | | | | |
| A=0 B=S | Y_F | 182.8 | 116.5 | 309.5 | 171.0 |
| A=S B=S | none | | | | |

| Figure | tt | ss |
|---|---|---|
| worst Y_T rise (ps) | 241.5 | 454.6 |
| worst Y_F rise (ps) | 247.4 | 467.2 |
| delay mismatch (%) | 2.40 | 2.74 |
| worst reset (ps) | 130.2 | 189.2 |
| highest low output (% of vdd) | 0.1 | 0.2 |
| lowest high output (% of vdd) | 100.0 | 99.6 |
| lowest held dynamic node (% of vdd) | 97.6 | 98.0 |
| hold droop (% of vdd) | 4.2 | 5.4 |

The mismatch is 100 x the difference of the two worst rise delays over their mean.

## Sweep

The grid covers Wn at 0.42, 0.52 and 0.65 um, Wpre at 0.42 and 0.55 um, and keeper L at 0.15 and 0.18 um. The table below comes from `python3 benches/DRP_AND2_1_sizing.py --sweep`, and every point passes. The droop column is the worse of the two corners.

| Wn | Wpre | keeper L | tt Y_T (ps) | tt Y_F (ps) | tt mismatch (%) | ss Y_T (ps) | ss Y_F (ps) | ss mismatch (%) | ss reset (ps) | droop (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.42 | 0.42 | 0.15 | 241.5 | 247.4 | 2.40 | 454.6 | 467.2 | 2.74 | 189.2 | 5.4 |
| 0.42 | 0.42 | 0.18 | 237.3 | 243.1 | 2.40 | 424.0 | 435.7 | 2.72 | 189.6 | 5.5 |
| 0.42 | 0.55 | 0.15 | 242.8 | 248.7 | 2.40 | 457.4 | 470.1 | 2.74 | 160.3 | 5.3 |
| 0.42 | 0.55 | 0.18 | 238.6 | 244.4 | 2.40 | 426.7 | 438.5 | 2.73 | 160.7 | 5.4 |
| 0.52 | 0.42 | 0.15 | 217.1 | 222.4 | 2.41 | 371.4 | 381.1 | 2.58 | 193.8 | 6.5 |
| 0.52 | 0.42 | 0.18 | 215.1 | 220.3 | 2.38 | 358.6 | 367.9 | 2.56 | 194.2 | 6.7 |
| 0.52 | 0.55 | 0.15 | 218.1 | 223.4 | 2.42 | 373.3 | 383.1 | 2.59 | 160.8 | 6.4 |
| 0.52 | 0.55 | 0.18 | 216.1 | 221.3 | 2.41 | 360.5 | 369.9 | 2.59 | 161.2 | 6.6 |
| 0.65 | 0.42 | 0.15 | 197.3 | 201.8 | 2.27 | 330.7 | 338.6 | 2.37 | 205.3 | 7.7 |
| 0.65 | 0.42 | 0.18 | 196.6 | 201.2 | 2.31 | 324.3 | 332.1 | 2.38 | 205.5 | 7.9 |
| 0.65 | 0.55 | 0.15 | 198.0 | 202.6 | 2.31 | 332.0 | 340.3 | 2.47 | 167.3 | 7.6 |
| 0.65 | 0.55 | 0.18 | 197.3 | 202.0 | 2.33 | 325.6 | 333.8 | 2.46 | 167.6 | 7.8 |

The same grid with the diffusion estimate comes from `python3 benches/DRP_AND2_1_sizing.py --sweep --diffusion`. Every point fails the hold test at ss, most also fail it at tt, and no other check fails.

| Wn | Wpre | keeper L | tt mismatch (%) | ss Y_T (ps) | ss Y_F (ps) | ss mismatch (%) | droop (%) |
|---|---|---|---|---|---|---|---|
| 0.42 | 0.42 | 0.15 | 3.51 | 517.6 | 540.3 | 4.29 | 12.3 |
| 0.42 | 0.42 | 0.18 | 3.50 | 482.7 | 503.7 | 4.26 | 12.6 |
| 0.42 | 0.55 | 0.15 | 3.54 | 522.6 | 545.5 | 4.30 | 12.0 |
| 0.42 | 0.55 | 0.18 | 3.52 | 487.4 | 508.7 | 4.26 | 12.3 |
| 0.52 | 0.42 | 0.15 | 3.42 | 419.2 | 436.3 | 3.99 | 14.8 |
| 0.52 | 0.42 | 0.18 | 3.42 | 404.6 | 420.9 | 3.96 | 15.1 |
| 0.52 | 0.55 | 0.15 | 3.49 | 422.4 | 439.9 | 4.05 | 14.5 |
| 0.52 | 0.55 | 0.18 | 3.47 | 407.7 | 424.3 | 3.99 | 14.8 |
| 0.65 | 0.42 | 0.15 | 3.18 | 371.3 | 385.2 | 3.68 | 17.6 |
| 0.65 | 0.42 | 0.18 | 3.18 | 363.9 | 377.4 | 3.65 | 17.9 |
| 0.65 | 0.55 | 0.15 | 3.30 | 373.5 | 387.9 | 3.76 | 17.2 |
| 0.65 | 0.55 | 0.18 | 3.24 | 366.1 | 380.0 | 3.72 | 17.6 |

## Why these sizes

Wn is 0.42 um because the hold droop is the check with the least margin. The droop comes from charge sharing between STK and a dynamic node at the moment B_T or B_F rises, and STK's capacitance grows with Wn. At ss it rises from 5.3% to 7.6% as Wn goes from 0.42 to 0.65 um, and from 12.0% to 17.2% with the diffusion estimate. The delay mismatch stays between 2.27% and 2.74% across the whole grid, so it does not decide Wn. The cost is speed, because the ss rise delay is about 470 ps at Wn 0.42 against 340 ps at Wn 0.65.

Wpre is 0.42 um. A width of 0.55 um would shorten the ss reset from 189 ps to 160 ps, but in the drp272 layout the precharge chain sits above the row of gate contacts, and every poly contact must stay 0.235 um from p diffusion (licon.9 with psdm.5a), which leaves no room for a wider chain. The 189 ps reset is well inside the 1 ns precharge phase of the bench.

The keepers' L is 0.15 um, which is the strongest keeper the bounds allow. An L of 0.18 um would save about 30 ps of ss rise delay at Wn 0.42, at the price of a weaker keeper and a slightly higher droop. The droop peak is set by charge sharing, so keeper L moves it by no more than 0.4 points.

## Rail balance

No size within the bounds brings the delay mismatch under 2%. It stays between 2.27% and 2.74% across the grid at schematic level, and between 3.18% and 4.30% with the diffusion estimate. Y_F is always the slower rail, because DYN_F carries the drains of both XMNB_F and XMNA_F while DYN_T carries only that of XMNB_T.

The `--equalise` option adds an always-off nfet (gate on VGND) from DYN_T to FOOT at W = Wn, which mirrors XMNA_F. This device is not part of the cell's topology and is there only to show the cause.

| Command | tt mismatch (%) | ss mismatch (%) | tt droop (%) | ss droop (%) |
|---|---|---|---|---|
| `python3 benches/DRP_AND2_1_sizing.py` | 2.40 | 2.74 | 4.2 | 5.3 |
| `python3 benches/DRP_AND2_1_sizing.py --equalise` | 0.46 | 0.35 | 4.0 | 5.0 |
| `python3 benches/DRP_AND2_1_sizing.py --diffusion` | 3.54 | 4.30 | 10.1 | 12.0 |
| `python3 benches/DRP_AND2_1_sizing.py --equalise --diffusion` | 0.32 | 0.21 | 9.5 | 10.9 |

To meet the 2% limit after extraction, the DYN_T and DYN_F nets must carry the same diffusion and device capacitance, either through such a device or through the layout.

## Limits

The kit's device subcircuits set ad, as, pd and ps to zero by default, so the schematic as written has no junction capacitance. The `--diffusion` option gives every source and drain its own contacted diffusion, 0.26 um long across the full device width. This overestimates devices that share diffusion in the layout, so its droop and mismatch figures bound the extracted values from above rather than predict them. Both figures must be confirmed on the extracted netlist.

The inputs and the clock are ideal sources, so the delays do not include any input slope that a driving cell would add.

# DRP_AND2_1 balance and keeper benches

DRP_AND2_1 hides its data only if both rails are built alike. In every cycle exactly one dynamic node is discharged and one output rises, and the A pair discharges NS with either NT or NF, together with FOOT_S and either FOOT_T or FOOT_F. If the twin nets carry the same capacitance, every vector draws the same energy from VPWR and raises its output after the same delay. Two sign-off benches measure how close the extracted cell comes to this. They also check that the keepers hold both dynamic nodes while only one input pair has left the spacer.

Both benches are one script, `benches/DRP_AND2_1_balance.py`, which signoff runs once per corner through two `[[bench]]` entries in `signoff/drp272.toml`.

| Bench | Command | Rows |
|---|---|---|
| and2_balance | `python3 benches/DRP_AND2_1_balance.py balance` | and2_cap_balance, and2_delay_balance (locked), and2_dyn_balance, and2_energy_spread (stretch) |
| and2_keeper | `python3 benches/DRP_AND2_1_balance.py keeper` | and2_keeper (locked) |

## Running the benches

`signoff run signoff/drp272.toml` runs both benches at tt (1.80 V, 25 C) and ss (1.60 V, 100 C) on the netlist that `signoff extract` writes, and judges the rows. While you work on the cell, run one bench at one corner:

```
signoff sim signoff/drp272.toml and2_balance --corner tt
signoff sim signoff/drp272.toml and2_keeper --corner ss --schematic
```

With `--schematic` the bench simulates cells/DRP_AND2_1.spice, which has no wiring and no diffusion capacitance.

The script takes the corner from signoff's environment (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER), so you can also run it by hand with those variables set. It writes a .spiceinit with `set num_threads=1`, the deck (and2_balance.sp or and2_keeper.sp) and ngspice.log into $SIGNOFF_DIR, and runs a single ngspice process there. signoff keeps the printed lines in command.log beside them. The balance bench also writes cell.spice, a copy of the netlist in which DYN_T, DYN_F, NT, NF, NS, FOOT_T, FOOT_F and FOOT_S are appended to the `.subckt` line, so that the deck can place a probe source on them. A missing net stops the bench.

A run prints its figures as `name = number` lines. It prints none and exits with 1 if ngspice exits non-zero, prints an error or a failed measurement, stops before the end marker, or leaves a value missing or unparsable. The balance bench also fails if any cycle breaks the function:

| Check, every cycle | Limit |
|---|---|
| the output that the vector raises, highest level in evaluate | above 90% of vdd |
| the other output, highest level in evaluate | at most 10% of vdd |
| both outputs in the spacer cycles | at most 10% of vdd |
| CLK to output delay | between 0 and 2 ns |

## Figures

| Figure | Definition | Row and limit |
|---|---|---|
| and2_balance.cap_mismatch_pct | 100 x abs(C(Y_F) - C(Y_T)) / mean, with C defined below | and2_cap_balance, at most 2.99 |
| and2_balance.dyn_mismatch_pct | the same for DYN_F against DYN_T | and2_dyn_balance, at most 2.99 |
| and2_balance.delay_mismatch_pct | CLK rising to output rising, both at 50% of vdd, with 5 fF on each output. The largest delay of each output over the cycles in which it rises is taken, and the figure is 100 x abs difference over the mean of the two. | and2_delay_balance, at most 1.99 |
| and2_balance.energy_ned_pct | VPWR energy per cycle, E = -vdd x integral of i(VPWR) over one 4 ns clock period, for the 16 ordered pairs of complete vectors, as 100 x (max - min) / mean | and2_energy_spread, stretch, at most 1 |
| and2_balance.energy_nsd_pct | 100 x population standard deviation / mean of the same 16 energies | printed |
| and2_balance.energy_noise_pct | 100 x (max - min) / mean over six identical cycles of (0,0) after (0,0) | printed |
| and2_keeper.droop_pct | 100 x (vdd - lowest voltage of DYN_T or DYN_F) / vdd over the 1 us hold, worst of the four partial sets. It is 100 if either output rises above 10% of vdd in any set, and a plain line names the set. | and2_keeper, at most 10 |

The net capacitance C is the small-signal capacitance that an AC current source of 1 A at 1 MHz sees on the net, C = Im(1/V) / (2 pi f). It is taken at the precharge operating point, with CLK low, both input pairs in the spacer and the two 5 fF loads removed. It contains the extracted wiring, the diffusion and gate capacitance of every device on the net, and the coupling to every other net, which the operating point holds at AC ground. Each net is probed in its own AC analysis.

The energy window starts at the CLK fall. It therefore holds the precharge that restores the nodes of the previous vector, during which the new vector arrives, and the evaluate of the new vector. Each window is labelled with its ordered pair.

The bench also prints the parts that these figures are made of:

| Figure | Meaning |
|---|---|
| NET_ff | C of each probed net (y_t, y_f, dyn_t, dyn_f, nt, nf, ns, foot_t, foot_f, foot_s) |
| NET_wiring_ff | sum of the extracted capacitors on the net, wiring only |
| delay_t_ps, delay_f_ps | largest CLK to Y_T and CLK to Y_F delay |
| energy_min_fj, energy_max_fj, energy_mean_fj | extremes and mean of the 16 energies |
| energy_precharge_fj, energy_evaluate_fj | mean energy of the CLK-low and CLK-high halves of the window |
| energy_clock_fj | energy of a cycle with both pairs in the spacer after a spacer cycle |
| FOOTER_v | mean voltage of each footer node at the CLK rise, over the cycles in which its A device is on |
| energy_cv2_fj | the hand estimate described under Energy hand check |
| droop_a1_pct, droop_a0_pct, droop_b1_pct, droop_b0_pct | droop of each partial set |

The balance bench also prints one line per cycle with its ordered pair, its energy and the precharge and evaluate halves of it, and its delay, and one line per vector with its hand estimate.

## Stimulus

The balance bench runs one transient:

| Item | Value |
|---|---|
| clock | 4 ns period, 50% duty, 50 ps edges, low for the first half of each cycle |
| inputs | ideal sources with 50 ps edges. A pair leaves the spacer 0.5 ns into precharge and returns to it 1 ns into evaluate. |
| loads | 5 fF on Y_T and on Y_F |
| vectors | (A,B) numbered 0 = (0,0), 1 = (0,1), 2 = (1,0), 3 = (1,1), applied in the order 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0. The first cycle is warm-up, and the 16 cycles after it are the 16 ordered pairs. |
| noise | six more cycles of (0,0) |
| spacer | two cycles with both pairs in the spacer |
| transient | `.tran 5p` with a 20 ps largest step, `.options reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17` |

Before the transient, ten AC analyses at 1 MHz measure the net capacitances at the operating point of time zero, where CLK and every input are low.

The keeper bench holds each partial set in turn: A = 1, A = 0, B = 1 and B = 0, each with the other pair in the spacer. Each set is preceded by one complete cycle of the vector with both pairs at the set's value, so that the stack nodes hold what a real cycle leaves them. A 2 ns precharge with both pairs in the spacer follows. CLK then rises and stays high for 1 us, and the set's rail rises 0.25 ns after CLK and falls with it. Only the keepers hold the dynamic nodes during that time, because neither output rises and the cross-coupled pair holds a node only once the other node has fallen. The window for the droop and the output check runs from the CLK rise to the CLK fall. The transient uses a 200 ps largest step with reltol=1e-4.

## Results

The figures below come from the schematic, not from the extracted netlist. At the time of the run, the layout drawn for this schematic (cells/DRP_AND2_1.toml, built by `make drp272`) did not match it, and `signoff extract signoff/drp272.toml` stopped with "the layout does not match the schematic" (22 nets in the layout, 19 in the schematic). The run was made on the work tree on top of commit 6ea5fa8, with the commands

```
signoff sim signoff/drp272.toml and2_balance --corner tt --schematic
signoff sim signoff/drp272.toml and2_balance --corner ss --schematic
signoff sim signoff/drp272.toml and2_keeper --corner tt --schematic
signoff sim signoff/drp272.toml and2_keeper --corner ss --schematic
```

Each run took 4 to 7 s. Because the schematic has no wiring and no diffusion, the two capacitance mismatches say nothing about the layout yet, and every NET_wiring_ff figure is 0.

| Figure | tt | ss | Limit |
|---|---|---|---|
| cap_mismatch_pct | 0 | 0 | 2.99 |
| dyn_mismatch_pct | 0.013 | 0.038 | 2.99 |
| delay_mismatch_pct | 1.03 | 0.99 | 1.99 |
| delay_t_ps | 228.5 | 458.8 | |
| delay_f_ps | 230.9 | 463.4 | |
| energy_ned_pct | 5.37 | 9.82 | 1 (stretch) |
| energy_nsd_pct | 2.24 | 4.45 | |
| energy_noise_pct | 0.012 | 0.081 | |
| energy_min_fj | 47.23 | 39.05 | |
| energy_max_fj | 49.83 | 43.07 | |
| energy_mean_fj | 48.41 | 40.97 | |
| energy_precharge_fj | 20.15 | 16.22 | |
| energy_evaluate_fj | 28.26 | 24.75 | |
| energy_clock_fj | 0.058 | 0.041 | |
| energy_cv2_fj | 38.02 | 30.55 | |
| droop_a1_pct | 2.81 | 2.79 | |
| droop_a0_pct | 2.81 | 2.75 | |
| droop_b1_pct | 0.013 | 0.016 | |
| droop_b0_pct | 0.019 | 0.026 | |
| droop_pct | 2.81 | 2.79 | 10 |

| Net | C at tt (fF) | C at ss (fF) |
|---|---|---|
| Y_T, Y_F | 1.161, 1.161 | 1.203, 1.203 |
| DYN_T, DYN_F | 2.639, 2.638 | 2.695, 2.694 |
| NT, NF, NS | 0.709, 0.709, 1.462 | 0.741, 0.741, 1.543 |
| FOOT_T, FOOT_F, FOOT_S | 0.409, 0.409, 0.819 | 0.429, 0.429, 0.875 |

The energy spread is far above its noise at both corners, and the per-cycle lines show where it comes from. The cycles split into two groups by B. At tt every vector with B = 0 draws 47.2 to 47.5 fJ and raises Y_F after 191 ps, while every vector with B = 1 draws 49.2 to 49.8 fJ and raises its output after 229 to 231 ps (at ss 39.0 to 39.3 fJ against 42.6 to 43.1 fJ, and 345 ps against 459 to 463 ps). The B = 0 path discharges through NS and the 0.84 um FOOT_S footer, and the B = 1 paths through NT or NF and a 0.42 um footer. delay_mismatch_pct compares only the worst delay of each rail, so it passes although Y_F's delay depends on B by 40 ps at tt.

## Energy hand check

The hand check uses the net capacitances that the bench measures, so on the extracted netlist it contains the extracted wiring and diffusion, and on the schematic it contains the device capacitance only. Every net that swings from 0 to vdd draws C x vdd^2 from VPWR in one cycle. The footer nodes are charged during precharge only to vdd minus a threshold, through the A device from a precharged stack node, so each draws C x vdd x V, with V the footer's voltage at the CLK rise. The function `cv2_energy_fj` in the script computes this, and tests/test_balance_bench.py checks it against hand figures.

For (A,B) = (1,1) at tt on the schematic:

| Net | C (fF) | Swing (V) | Energy (fJ) |
|---|---|---|---|
| DYN_T | 2.639 | 1.8 | |
| Y_T and its 5 fF load | 6.161 | 1.8 | |
| NT | 0.709 | 1.8 | |
| NS | 1.462 | 1.8 | |
| full-swing nets together | 10.970 | 1.8 | 35.54 |
| FOOT_T | 0.409 | 1.136 | 0.84 |
| FOOT_S | 0.819 | 1.115 | 1.64 |
| total | | | 38.02 |

The other three vectors give the same 38.02 fJ within 0.01 fJ, and the simulated mean is 48.41 fJ, so C x vdd^2 accounts for 79% of the energy. The bench splits the simulated energy into its precharge and evaluate halves, which shows where the other 10.39 fJ is drawn:

| Half | Simulated (fJ) | C x vdd^2 (fJ) | Excess (fJ) |
|---|---|---|---|
| precharge (DYN_T, NT, NS, FOOT_T and FOOT_S charged) | 20.15 | 18.06 | 2.09 |
| evaluate (Y_T and its load charged) | 28.26 | 19.96 | 8.30 |

The following parts of the excess were measured:

- The clock alone draws 0.06 fJ per cycle (energy_clock_fj), so clock feedthrough through the precharge gates is not part of the excess.
- The evaluate excess follows the evaluate time. Vectors with B = 1 evaluate about 40 ps later than those with B = 0 at tt and draw 29.5 to 29.8 fJ in evaluate against 26.85 fJ, although they swing the same capacitance.
- The precharge energy depends on the arriving B rail. Vectors with B = 1 draw 19.7 to 20.0 fJ in precharge against 20.4 to 20.7 fJ for B = 0. B_T drives two gates (XMNBT_T and XMNBT_F) and B_F one, and a rising input pushes charge through the gate overlap into the precharged nodes and back into VPWR.

The following parts were not measured separately. They are reasoned from the circuit:

- In evaluate, the keeper of the falling node is on until its output has risen, so it fights the pull-down network for most of the delay. The cross-coupled device of the falling node stays off, because its gate is on the node that stays high, and the other node's keeper and cross-coupled device carry no current while that node stays at vdd. The output inverter conducts through both devices while the dynamic node passes mid-rail. These two currents make up most of the 8.30 fJ, and the link to the evaluate time points to the keeper fight as the larger of them.
- In precharge, the output inverter conducts again while the dynamic node rises through the precharge pfet and the output falls. This short-circuit current raises the precharge energy and the input coupling above lowers it.
- In both halves, the AC method counts the coupling between two nets that switch in the same cycle as if one of them stood still, so the hand figure is off by that coupling's share in either direction.

## Limits

The capacitances are taken at the precharge operating point, and the gate capacitance of the devices changes with bias during evaluate.

The inputs and the clock are ideal sources, so the charge that they deliver through gate and overlap capacitance is not part of the VPWR energy, and the delays contain no input slope.

An energy spread is only as good as the noise beside it. Compare energy_ned_pct with energy_noise_pct at the same corner before you read a change in the spread as a change in the cell.

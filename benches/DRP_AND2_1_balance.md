# DRP_AND2_1 balance and keeper benches

DRP_AND2_1 hides its data only if both rails are built alike. The cell has four stacks of two nfets, each over a 0.84 um footer of its own: B_T over A_T on DYN_T (NT, FOOT_T), B_T over A_F on DYN_F (NF, FOOT_F), B_F over either A rail on DYN_F (NS, FOOT_S), and a copy of the B_F stack on DYN_T (ND, FOOT_D) whose two lower devices are always off. Every stack node is precharged with the dynamic nodes. In every cycle exactly one dynamic node is discharged and one output rises, and the A pair discharges NS with either NT or NF, together with FOOT_S and either FOOT_T or FOOT_F. ND is never discharged. If the twin nets carry the same capacitance, every vector draws the same energy from VPWR and raises its output after the same delay. Two sign-off benches measure how close the extracted cell comes to this. They also check that the keepers hold both dynamic nodes while only one input pair has left the spacer.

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

The script takes the corner from signoff's environment (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_CORNER), so you can also run it by hand with those variables set. It writes a .spiceinit with `set num_threads=1`, the deck (and2_balance.sp or and2_keeper.sp) and ngspice.log into $SIGNOFF_DIR, and runs a single ngspice process there. signoff keeps the printed lines in command.log beside them. The balance bench also writes cell.spice, a copy of the netlist in which DYN_T, DYN_F, NT, NF, NS, FOOT_T, FOOT_F and FOOT_S are appended to the `.subckt` line, so that the deck can place a probe source on them. A missing net stops the bench. ND and FOOT_D are in the cell but not in this list, and neither bench probes or prints them.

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
| energy_cv2_fj | mean over the four vectors of the hand estimate described under Energy hand check |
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

Every figure in this section, unless another run is named, comes from the signoff run signoff/drp272.toml in .ci/run on a clean clone of commit f744751. Both benches ran on the extracted netlist at tt and ss, and their printed lines are in build/signoff/drp272/spec/and2_balance/{tt,ss}/command.log and build/signoff/drp272/spec/and2_keeper/{tt,ss}/command.log of that clone. The rows and2_cap_balance, and2_delay_balance, and2_dyn_balance and and2_keeper pass at both corners. The stretch row and2_energy_spread misses its 1% at both corners, and signoff/pending lists it.

| Figure | tt | ss | Limit |
|---|---|---|---|
| cap_mismatch_pct | 0.090 | 0.086 | 2.99 |
| dyn_mismatch_pct | 0.709 | 0.693 | 2.99 |
| delay_mismatch_pct | 0.821 | 0.710 | 1.99 |
| delay_t_ps | 347.6 | 723.4 | |
| delay_f_ps | 350.5 | 728.6 | |
| energy_ned_pct | 2.092 | 1.916 | 1 (stretch) |
| energy_nsd_pct | 0.668 | 0.612 | |
| energy_noise_pct | 0.135 | 0.109 | |
| energy_min_fj | 83.71 | 72.55 | |
| energy_max_fj | 85.47 | 73.96 | |
| energy_mean_fj | 84.53 | 73.20 | |
| energy_precharge_fj | 40.97 | 32.99 | |
| energy_evaluate_fj | 43.55 | 40.21 | |
| energy_clock_fj | 0.214 | 0.178 | |
| energy_cv2_fj | 66.52 | 53.75 | |
| foot_t_v (V) | 1.088 | 0.883 | |
| foot_f_v (V) | 1.088 | 0.883 | |
| foot_s_v (V) | 1.088 | 0.884 | |
| droop_a1_pct | 1.673 | 1.435 | |
| droop_a0_pct | 1.942 | 1.761 | |
| droop_b1_pct | 0.021 | 0.009 | |
| droop_b0_pct | 0.011 | 0.009 | |
| droop_pct | 1.942 | 1.761 | 10 |

The net capacitances follow. The wiring figures are sums of the extracted capacitors and are the same at both corners.

| Net | C at tt (fF) | C at ss (fF) | Wiring (fF) |
|---|---|---|---|
| Y_T | 2.014 | 2.115 | 0.589 |
| Y_F | 2.012 | 2.113 | 0.587 |
| DYN_T | 6.861 | 7.019 | 3.589 |
| DYN_F | 6.813 | 6.970 | 3.540 |
| NT | 2.228 | 2.344 | 0.994 |
| NF | 2.220 | 2.337 | 0.987 |
| NS | 2.404 | 2.520 | 1.172 |
| FOOT_T | 1.715 | 1.853 | 0.504 |
| FOOT_F | 1.714 | 1.853 | 0.503 |
| FOOT_S | 1.704 | 1.843 | 0.493 |

The per-cycle lines of the 16 ordered pairs are below, with energies in fJ and delays in ps. Cycles 17 to 22, the noise cycles, are in the same logs.

| Cycle | Pair | Output | tt energy | tt precharge | tt evaluate | tt delay | ss energy | ss precharge | ss evaluate | ss delay |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 00 to 00 | Y_F | 83.958 | 41.175 | 42.783 | 347.8 | 72.784 | 33.169 | 39.614 | 723.8 |
| 2 | 00 to 01 | Y_F | 83.706 | 40.071 | 43.635 | 344.1 | 72.553 | 32.270 | 40.283 | 716.9 |
| 3 | 01 to 00 | Y_F | 83.777 | 40.997 | 42.779 | 347.8 | 72.626 | 33.011 | 39.616 | 723.8 |
| 4 | 00 to 10 | Y_F | 84.288 | 40.874 | 43.414 | 350.4 | 73.011 | 32.920 | 40.091 | 728.5 |
| 5 | 10 to 00 | Y_F | 85.474 | 42.676 | 42.798 | 347.8 | 73.955 | 34.333 | 39.623 | 723.8 |
| 6 | 00 to 11 | Y_T | 84.464 | 40.086 | 44.378 | 347.5 | 73.115 | 32.286 | 40.828 | 723.4 |
| 7 | 11 to 01 | Y_F | 85.328 | 41.678 | 43.650 | 344.2 | 73.857 | 33.564 | 40.293 | 716.9 |
| 8 | 01 to 01 | Y_F | 83.847 | 40.221 | 43.627 | 344.3 | 72.668 | 32.386 | 40.282 | 716.9 |
| 9 | 01 to 10 | Y_F | 84.323 | 40.904 | 43.419 | 350.4 | 73.040 | 32.947 | 40.092 | 728.5 |
| 10 | 10 to 01 | Y_F | 85.430 | 41.786 | 43.644 | 344.2 | 73.917 | 33.624 | 40.292 | 716.8 |
| 11 | 01 to 11 | Y_T | 84.486 | 40.117 | 44.369 | 347.6 | 73.151 | 32.322 | 40.829 | 723.4 |
| 12 | 11 to 10 | Y_F | 84.429 | 41.021 | 43.408 | 350.5 | 73.116 | 33.025 | 40.091 | 728.6 |
| 13 | 10 to 10 | Y_F | 84.545 | 41.127 | 43.417 | 350.4 | 73.184 | 33.095 | 40.089 | 728.6 |
| 14 | 10 to 11 | Y_T | 84.609 | 40.248 | 44.361 | 347.6 | 73.219 | 32.395 | 40.824 | 723.4 |
| 15 | 11 to 11 | Y_T | 84.446 | 40.085 | 44.361 | 347.6 | 73.107 | 32.284 | 40.823 | 723.4 |
| 16 | 11 to 00 | Y_F | 85.295 | 42.498 | 42.797 | 347.8 | 73.838 | 34.215 | 39.623 | 723.8 |

The energy spread of the extracted cell (energy_ned_pct 2.09% at tt and 1.92% at ss) is 15 times its noise at tt and 18 times at ss, so it belongs to the cell. The sizing study (benches/DRP_AND2_1_sizing.md) gives 0.15% and 0.13% for the schematic with estimated diffusion. The spread has two parts. The evaluate half depends only on the arriving vector, within 0.02 fJ at tt: 42.78 fJ for (0,0), 43.41 fJ for (1,0), 43.64 fJ for (0,1) and 44.37 fJ for (1,1). The precharge half is highest in the four cycles in which A goes from 1 to 0 (41.68 to 42.68 fJ at tt, against 40.07 to 41.18 fJ in the other twelve). These four cycles draw the four highest energies at both corners.

Of the probed nets, NS differs most from its twins. It carries 2.40 fF against 2.23 fF on NT and 2.22 fF on NF, and its wiring is 1.17 fF against 0.99 fF. DYN_T carries 0.05 fF more than DYN_F, which is its extra wiring. Y_T and Y_F, NT and NF, and FOOT_T and FOOT_F agree within 0.01 fF. NS is discharged in every cycle, so its excess adds the same energy to every vector. The hand estimate, which is built from these capacitances, varies by only 0.19 fJ between vectors (see Energy hand check), against 1.77 fJ measured. The bench does not probe the input nets, ND or FOOT_D, so it does not locate the coupling that makes the spread.

The delay of Y_F depends on the path: at tt 344.1 to 344.3 ps through NF for (0,1), 347.8 ps through NS for (0,0) and 350.4 to 350.5 ps through NS for (1,0), against 347.5 to 347.6 ps for Y_T through NT. delay_mismatch_pct compares only the worst delay of each output, so it reads 0.82% while Y_F alone spans 6.4 ps at tt and 11.8 ps at ss.

In the keeper bench the A sets droop by 1.4% to 1.9%, and the B sets by at most 0.02%. Every stack node is precharged, so no node low from an earlier cycle shares charge with a held dynamic node. An A set discharges NT or NF and NS in the hold, and the sizing study shows no such droop on the schematic. The droop is therefore reasoned to come through the extracted coupling between these nodes and the dynamic nodes, which neither bench measures. It stays far below the 10% limit.

## Energy hand check

The hand check uses the net capacitances that the bench measures, so on the extracted netlist it contains the extracted wiring and diffusion, and on the schematic it contains the device capacitance only. Every net that swings from 0 to vdd draws C x vdd^2 from VPWR in one cycle. The footer nodes are charged during precharge only to vdd minus a threshold, through the A device from a precharged stack node, so each draws C x vdd x V, with V the footer's voltage at the CLK rise. The function `cv2_energy_fj` in the script computes this, and tests/test_balance_bench.py checks it against hand figures. The bench prints one C x vdd^2 line per vector:

| Vector (A,B) | tt (fJ) | ss (fJ) |
|---|---|---|
| (0,0) | 66.469 | 53.711 |
| (0,1) | 66.469 | 53.711 |
| (1,0) | 66.493 | 53.730 |
| (1,1) | 66.656 | 53.859 |

For (A,B) = (1,1) at tt on the extracted netlist, the estimate is made up as follows, from the capacitances and footer voltages in Results:

| Net | C (fF) | Swing (V) | Energy (fJ) |
|---|---|---|---|
| DYN_T | 6.861 | 1.8 | 22.23 |
| NT | 2.228 | 1.8 | 7.22 |
| NS | 2.404 | 1.8 | 7.79 |
| Y_T and its 5 fF load | 7.014 | 1.8 | 22.72 |
| FOOT_T | 1.715 | 1.088 | 3.36 |
| FOOT_S | 1.704 | 1.088 | 3.34 |
| total | | | 66.66 |

Cycle 15 (11 to 11) restores and charges the nets of (1,1) in both halves, so it is the cycle to compare with. It draws 84.446 fJ, and the estimate accounts for 79% of it.

| Half | Simulated, cycle 15 (fJ) | C x vdd^2 (fJ) | Simulated minus estimate (fJ) |
|---|---|---|---|
| precharge (DYN_T, NT, NS, FOOT_T and FOOT_S charged) | 40.085 | 43.93 | -3.85 |
| evaluate (Y_T and its load charged) | 44.361 | 22.72 | 21.64 |

The following was measured:

- The clock alone draws 0.21 fJ per cycle at tt (energy_clock_fj), so clock feedthrough is a small part of either half.
- The evaluate half draws about twice the C x vdd^2 of Y_T and its load, and it depends on the arriving vector (42.78 to 44.37 fJ at tt) while the estimate varies by 0.19 fJ.
- The evaluate energy does not follow the delay. (0,1) is the fastest vector at 344.1 ps and (0,0) draws the least at 347.8 ps.
- The precharge half is 3.85 fJ below its estimate.

The following was not measured separately and is reasoned from the circuit:

- In evaluate, the keeper of the falling node is on until its output has risen, so it fights the pull-down stack for most of the 348 ps. The output inverter conducts through both devices while the dynamic node passes mid-rail. These two currents are taken to make up most of the 21.64 fJ. The other node's keeper and cross-coupled pfet carry no current while that node stays at vdd.
- In precharge, the AC method counts the coupling between two nets that rise together (DYN_T and NT, NT and FOOT_T, NS and FOOT_S, and their wiring) once on each net, although no charge crosses it when both rise, so the estimate is too high by that share. The arriving inputs also couple charge into the precharged nodes, which lowers the energy drawn. The output inverter's short-circuit current while the dynamic node rises raises it. Which of these dominates was not measured.

## Keeper fault

tests/faults/and2_keeper_length.patch draws the true keeper XMPKP_T with L = 0.18 um instead of 0.15 um, which makes it weaker and gives Y_T more gate capacitance than Y_F. The figures below come from runs of `signoff sim signoff/drp272.toml and2_keeper --corner tt|ss` and `signoff sim signoff/drp272.toml and2_balance --corner tt|ss` on a copy of f744751 with the patch applied and the cell rebuilt.

| Figure | tt | ss | Limit |
|---|---|---|---|
| droop_pct | 1.94 | 1.77 | 10 |
| cap_mismatch_pct | 4.98 | 4.70 | 2.99 |
| delay_mismatch_pct | 2.75 | 8.23 | 1.99 |
| dyn_mismatch_pct | 1.40 | 1.39 | 2.99 |
| energy_ned_pct | 2.71 | 6.13 | 1 (stretch) |

The weaker keeper leaves the droop where the design has it (Results), because no stack node shares charge with a held dynamic node. The fault shows instead on Y_T, whose capacitance and delay now differ from Y_F's by more than their limits. In signoff's fault check of the signoff run above, the entry and2_keeper_length (fails = spec:and2_keeper) is therefore not caught and stands in signoff/pending, and the entry and2_keeper_length_cap (fails = spec:and2_cap_balance) applies the same patch and is caught.

## Limits

The capacitances are taken at the precharge operating point, and the gate capacitance of the devices changes with bias during evaluate.

The inputs and the clock are ideal sources, so the charge that they deliver through gate and overlap capacitance is not part of the VPWR energy, and the delays contain no input slope.

An energy spread is only as good as the noise beside it. Compare energy_ned_pct with energy_noise_pct at the same corner before you read a change in the spread as a change in the cell.

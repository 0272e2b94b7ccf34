# Data delay and energy after extraction

We compare the extracted gu_dcvsl_xor2 with the kit's sg13g2_xor2_1 at the typical corner. Both cells are simulated in one ngspice run, each on the netlist that `signoff extract` writes, with the same output load and input edges. The figure of merit is the data delay of gu_dcvsl_xor2, taken from the last data edge while PRE is already high, against the worst single-input delay of the kit cell.

## Testbench

`signoff extract signoff/gudrel.toml gu_dcvsl_xor2 sg13g2_xor2_1` writes both netlists to `build/extracted/`. The kit cell is extracted from the kit's own layout by the same command, and its netlist lists the ports as X A B VDD VSS, so the runner connects both cells by port name.

| Item | Setting |
|---|---|
| Models | mos_tt (`cornerMOSlv.lib`) |
| Supply | 1.20 V, one source per cell (VGU, VKIT) |
| Temperature | 25 C |
| Load | 11.5 fF to ground on Y, Y_N and X, and nothing else |
| Input edges | straight ramps of 100 ps from 0 to 100% of VDD, which is 60 ps from 20 to 80% |
| Time step | at most 2 ps |

The inputs are ideal sources, so the charge that the input pins take is not drawn from either cell's supply. Currents that an input edge couples into a cell and that return through its VDD are counted.

gu_dcvsl_xor2 runs eight cycles of 5 ns after one lead-in cycle. The cycles take the codes 00, 01, 10 and 11 with the A pair last, then the same codes with the B pair last. The lead-in repeats the last of them (11, B last), so the first measured cycle follows the same history as in a repeated loop. Every cycle has the same timing.

| Time in cycle (ns) | Event |
|---|---|
| 0 | PRE low, both rails high, both pairs at spacer |
| 0.5 | PRE rises |
| 1.0 | the first pair takes its code |
| 2.0 | the last pair takes its code |
| 3.3 | both pairs return to spacer |
| 3.8 | PRE falls and both rails precharge |
| 5.0 | the next cycle starts |

Each time is the start of a 100 ps ramp. The first pair is therefore settled 1 ns before the last edge, and the falling rail is held by the staticizer until PRE falls.

sg13g2_xor2_1 takes one input step 1 ns into each of its own eight 5 ns cycles. The steps walk from A=B=0 through every single-input arc once and end at A=B=0: A rise with B=0, B rise with A=1, A fall with B=1, B fall with A=0, B rise with A=0, A rise with B=1, B fall with A=1, A fall with B=0. X changes on every step, rising on the first, third, fifth and seventh.

## Measurements

- The data delay of gu_dcvsl_xor2 runs from the 50% point of the rising rail of the last pair to the 50% point of the falling output rail (Y_N when A xor B is 1, else Y).
- The delay of sg13g2_xor2_1 runs from the 50% point of the switching input to the 50% point of X.
- The ratio is the worst data delay of gu_dcvsl_xor2 over the worst delay of sg13g2_xor2_1.
- Energy is VDD times the charge drawn from the cell's own source over a window.
- The gu_dcvsl_xor2 window is one whole cycle, from 0.5 ns before PRE rises to 0.5 ns before PRE rises again. It opens and closes with PRE low, both rails high and both pairs at spacer. It holds the PRE rise, both data edges, the evaluation with one rail falling, the return to spacer and the precharge of that rail and its 11.5 fF back to VDD.
- The sg13g2_xor2_1 window is two of its cycles, from 1 ns before an input edge that raises X to 1 ns before the edge that follows the one lowering X. It holds one rise of X, which charges the 11.5 fF from VKIT, and one fall.
- Both windows include the leakage over their 5 ns or 10 ns.
- Dip is the largest drop of the rail that stays high, from the start of the cycle until PRE falls, as a share of VDD.

The summary table gives the largest energy over the cycles or pairs of each cell.

The run fails, and the note is left unchanged, if ngspice reports an error, a crossing or measurement is missing, a file cannot be read, or any of these limits is missed:

| Check | Limit |
|---|---|
| falling rail at the last data edge | at least 90% of VDD |
| falling rail before the pairs return to spacer | reaches 10% of VDD |
| staying rail from the cycle start until PRE falls | above 50% of VDD |
| both rails at the start and end of every cycle | at least 90% of VDD |
| X at each input edge and at the end of its cycle | within 10% of VDD of its rail |
| every cycle and pair energy | at least the load's C V^2, 11.5 fF x (1.2 V)^2 = 16.56 fJ |

The last check is the hand calculation for energy. Over either window the 11.5 fF is charged from the cell's supply exactly once, so no window can draw less than 16.56 fJ.

The deck measures four figures a second time with ngspice's `meas` in the same run: the data delay and the cycle energy of the first cycle (00, A last), and the delay of A rising with B=0 and the energy of the first pair of the kit cell. The runner fails if a delay differs by more than 2% (at least 1 ps) or an energy by more than 1%.

For the kit cell, the kit's typ 1.20 V 25 C Liberty gives 154 ps for X rising on A with B=0 (cell_rise, interpolated bilinearly at 60 ps and 11.5 fF). This is the arc "A rise with B=0" in the results.

## Results

The block below is written by `make data-delay`, which rebuilds the GDS, extracts both cells, runs the deck in `build/extracted_delay/` and rewrites only the block. The run folder also holds the deck, the netlists that were simulated, the ngspice log and `result.json`.

<!-- data-delay begin -->
These figures were made by `make data-delay` in `build/extracted_delay/`, one ngspice-45 run of 19 s on netlists with SHA-256 prefixes gu_dcvsl_xor2.spice 8b9ce5ccbb57, sg13g2_xor2_1.spice 78e74baddaa2.

| Cell | Worst delay (ps) | Worst case | Largest energy (fJ) | Energy window |
|---|---|---|---|---|
| gu_dcvsl_xor2 | 220.5 | 00, A last | 42.20 | one cycle, 10 with A last |
| sg13g2_xor2_1 | 148.7 | B rise with A=0 | 36.72 | one X pair, A fall with B=1, then B fall with A=0 |

The ratio of the worst delays (gu_dcvsl_xor2 / sg13g2_xor2_1) is 1.48. The load's C V^2 is 16.56 fJ.

| A B | Last pair | Falling rail | Data delay (ps) | Dip (% VDD) | Cycle energy (fJ) |
|---|---|---|---|---|---|
| 0 0 | A | Y | 220.5 | 6.3 | 41.67 |
| 0 1 | A | Y_N | 197.6 | 4.1 | 41.50 |
| 1 0 | A | Y_N | 215.2 | 5.6 | 42.20 |
| 1 1 | A | Y | 199.3 | 4.1 | 40.68 |
| 0 0 | B | Y | 202.9 | 5.6 | 41.27 |
| 0 1 | B | Y_N | 196.1 | 4.2 | 41.20 |
| 1 0 | B | Y_N | 194.3 | 4.7 | 41.88 |
| 1 1 | B | Y | 198.3 | 4.2 | 40.42 |

| Input edge | X | Delay (ps) |
|---|---|---|
| A rise with B=0 | rise | 148.5 |
| B rise with A=1 | fall | 95.5 |
| A fall with B=1 | rise | 125.9 |
| B fall with A=0 | fall | 126.1 |
| B rise with A=0 | rise | 148.7 |
| A rise with B=1 | fall | 97.6 |
| B fall with A=1 | rise | 120.3 |
| A fall with B=0 | fall | 128.2 |

| Kit transition pair | Energy (fJ) |
|---|---|
| A rise with B=0, then B rise with A=1 | 20.33 |
| A fall with B=1, then B fall with A=0 | 36.72 |
| B rise with A=0, then A rise with B=1 | 19.88 |
| B fall with A=1, then A fall with B=0 | 34.92 |

| Second measurement | Runner | ngspice meas |
|---|---|---|
| gu_dcvsl_xor2 data delay, 00 A last | 220.48 ps | 220.48 ps |
| gu_dcvsl_xor2 cycle energy, 00 A last | 41.67 fJ | 41.66 fJ |
| sg13g2_xor2_1 delay, A rise with B=0 | 148.53 ps | 148.53 ps |
| sg13g2_xor2_1 pair energy, A rise with B=0, then B rise with A=1 | 20.33 fJ | 20.33 fJ |
<!-- data-delay end -->

# Device sizing of gu_dcvsl_xor2 and gu_c2_x1

We sized both central cells for 1.2 V on their schematics in ngspice with the kit's lv models. Each size is written once, in the cell's CDL, and the layout reads it from there by device name. Every figure below is pre-layout. The schematic diffusion areas follow the kit model's single-finger default, so the internal nodes of the stacks carry more capacitance than the drawn stacks with shared diffusion. Wiring is only in the stated loads.

## gu_dcvsl_xor2

The cell is the Dy-DCVSL XOR-XNOR2 of the first reference paper ("On Improving the Performance of Dynamic DCVSL Circuits", section 2.1) with a staticizer on each rail. Each tree is four devices high: the cross-coupled NMOS, the B level, the shared A level and the foot.

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MPP1, MPP2 | precharge | 0.70 | 0.13 |
| MPK1, MPK2 | cross-coupled PMOS keepers | 0.20 | 0.13 |
| MNX1, MNX2 | cross-coupled NMOS | 0.60 | 0.13 |
| MN1 to MN4 | B level | 0.74 | 0.13 |
| MNA, MNAN | A level | 0.74 | 0.13 |
| MNF | foot | 0.74 | 0.13 |
| MSP1, MSP2 | staticizer sense PMOS | 0.15 | 0.13 |
| MSN1, MSN2 | staticizer sense NMOS | 0.15 | 0.13 |
| MWP1, MWP2 | staticizer weak PMOS | 0.15 | 1.00 |
| MWN1, MWN2 | staticizer weak NMOS | 0.15 | 1.00 |

The choices were made as follows.

- The evaluate delay is set mostly by the charge on the internal tree nodes and by the series resistance of the stack near the end of the swing. It depends only weakly on width. The lower levels matter most, so the foot, A level and B level sit at the single-finger limit of 0.74 um.
- MNX is 0.6 um. A narrower MNX takes less charge from the rail that stays high at the evaluate edge, which lowers the charge-sharing dip at a small cost in delay.
- The weak feedback devices are the weakest that the layout allows (W 0.15 um, L 1.0 um). With L 0.5 um and a 0.5 um precharge PMOS, the precharge push-out at fs 1.08 V -40 C reached about 49%.
- With the precharge PMOS at 0.7 um, the precharge push-out against the weak NMOS is at most 9.1% nominal and 10.4% with mismatch.
- MPK only restores the rail that stays high after the other rail has fallen. A wider MPK fights the falling rail while the staying rail dips, so it is kept at 0.2 um.

These trends come from exploratory runs of the same decks with sizes overridden in a scratch script, which is not kept. Only the final sizes have committed runs.

Because the cells are single-finger on a fixed 3.78 um row, W does not change the cell width. The cell has 21 devices with 9.38 um of total gate width (2.40 um PMOS, 6.98 um NMOS) and gives both XOR and XNOR. The kit's sg13g2_xor2_1 has 10 devices and 8.68 um.

## gu_c2_x1

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MP1, MP2 | PMOS stack | 1.00 | 0.13 |
| MN1, MN2 | NMOS stack | 0.60 | 0.13 |
| MPO | output inverter PMOS | 1.00 | 0.13 |
| MNO | output inverter NMOS | 0.74 | 0.13 |
| MPK | keeper PMOS | 0.15 | 1.00 |
| MNK | keeper NMOS | 0.15 | 1.00 |

- When qn rises, the PMOS stack fights the keeper NMOS, and this is worst on fs. The stack therefore sits at the 1.0 um limit.
- An NMOS stack of 0.6 um brings the rise and fall delays at 12 fF within 15 ps of each other at typ.
- The output inverter is at the limits, close to the kit's sg13g2_inv_1 (1.12/0.74 um).
- The keeper has minimum W and maximum L.

## Testbenches

The decks are `sim/sizing/dcvsl_eval.cir`, `dcvsl_hold.cir`, `c2_eval.cir` and `c2_hold.cir`. `sim/sizing/run.py` does the following for each run:

- converts the cell's CDL to an ngspice subcircuit, after checking every device against the layout limits
- writes the stimulus
- runs `ngspice -b` single-threaded in its own folder
- measures from the waveform file

The folder is `build/sizing/DECK-CORNER-SUPPLY-TEMP-LOAD-VARIANT`, with `-seedN` for mismatch runs (for example `dcvsl_eval-sf-1.08V--40C-light-full`). Every row below names its corner, supply, temperature and load, and so names its run. Each deck also measures its figures a second time with `meas` (see Second measurements). The runner fails if any run has an error, a missing crossing, a missed limit or a second measurement that disagrees.

```
$PYTHON_EXE sim/sizing/run.py dcvsl c2 hold mismatch --jobs 6
$PYTHON_EXE -m pytest sim/sizing
```

The full set is 324 runs and took 553 s wall time on six workers.

Inputs are straight ramps of 50 ps from 0 to 100% of VDD. Delays are taken at 50%. The DCVSL deck runs eight cycles of 5 ns:

- the four codes with data settled 0.7 ns before PRE rises
- three codes that arrive 0.3 ns after PRE (data delay, from the last data edge)
- one cycle with spacer at the evaluate edge

The last two late codes join the staying rail to an A-level node that the previous evaluation discharged, which is the worst charge sharing. In each cycle the A pair returns to spacer 1.5 ns after PRE rises and the B pair 0.3 ns later. PRE falls 0.7 ns after that.

| Load | DCVSL, on each rail | C-element, on Q |
|---|---|---|
| light | kit sg13g2_inv_1 + 1 fF | 2 fF |
| wire | kit sg13g2_inv_1 + 5 fF | |
| fo4 | kit sg13g2_inv_1 + 8 fF (about 12 fF in all) | 12 fF |

The kit inverter input takes 4.5 fC per edge at 1.2 V (3.75 fF). The inverter outputs carry 5 fF each.

| Corner | Models | Supply | Temperature |
|---|---|---|---|
| typ | mos_tt | 1.20 V | 25 C |
| slow | mos_ss | 1.08 V | 125 C |
| fast | mos_ff | 1.32 V | -40 C |
| sf (slow N, fast P) | mos_sf | 1.08 V, 1.32 V | -40 C, 125 C |
| fs (fast N, slow P) | mos_fs | 1.08 V, 1.32 V | -40 C, 125 C |

Each evaluate case also runs as a bare twin. In the twin the staticizer (or the C-element keeper) stays in the netlist but is disconnected: the sense inverter gates are tied to VSS and the feedback drains are left open. Both runs therefore draw the same mismatch. Push-out is the delay growth of the full cell over its twin, cycle by cycle.

A DCVSL run passes when all of the following hold:

- the correct rail falls below 10% of VDD before the inputs leave
- both rails stay within 10% of their levels while the inputs are spacer and PRE is high
- both rails are above 90% before the next cycle
- with spacer at the evaluate edge, both rails stay above 90%
- the glitch at each kit inverter output stays within 10% of VDD
- evaluate and precharge push-out are at most 30%

A C-element run passes when Q does not move past 10% of VDD on the first input, and Q is within 10% of its new rail 0.9 ns after the last input.

## Results

### Evaluate, precharge and contention

Dip is the largest drop of the rail that stays high, as a share of VDD. Glitch is the largest rise at the output of the kit inverter on that rail. The first nine rows answer the delay and charge-sharing questions at typ, slow and fast. All rows together form the contention study on the skewed corners.

| Corner | Load | Evaluate (ps) | Data (ps) | To 10% (ps) | Dip (%) | Glitch (%) | Precharge (ps) | To 90% (ps) | Push-out eval (%) | Push-out precharge (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| typ 1.20 V 25 C | light | 113 | 117 | 257 | 9.1 | 0.1 | 60 | 152 | 14.1 | -0.8 |
| typ 1.20 V 25 C | wire | 149 | 152 | 325 | 5.5 | 0.1 | 81 | 193 | 11.6 | 1.7 |
| typ 1.20 V 25 C | fo4 | 175 | 179 | 376 | 4.2 | 0.1 | 96 | 224 | 10.4 | 3.2 |
| slow 1.08 V 125 C | light | 176 | 182 | 401 | 8.8 | 0.2 | 85 | 221 | 14.3 | 0.0 |
| slow 1.08 V 125 C | wire | 235 | 240 | 515 | 5.3 | 0.1 | 118 | 287 | 11.5 | 3.0 |
| slow 1.08 V 125 C | fo4 | 279 | 284 | 602 | 4.1 | 0.1 | 142 | 336 | 10.3 | 4.5 |
| fast 1.32 V -40 C | light | 83 | 86 | 190 | 9.1 | 0.1 | 43 | 105 | 14.0 | -1.3 |
| fast 1.32 V -40 C | wire | 108 | 111 | 237 | 5.5 | 0.1 | 56 | 131 | 11.7 | 0.6 |
| fast 1.32 V -40 C | fo4 | 126 | 129 | 272 | 4.2 | 0.1 | 65 | 150 | 10.7 | 1.8 |
| sf 1.08 V -40 C | light | 168 | 168 | 354 | 7.9 | 0.2 | 62 | 149 | 19.2 | -0.5 |
| sf 1.08 V -40 C | wire | 222 | 221 | 448 | 4.7 | 0.1 | 83 | 198 | 15.9 | 2.1 |
| sf 1.08 V -40 C | fo4 | 262 | 261 | 519 | 3.6 | 0.1 | 99 | 233 | 14.5 | 3.6 |
| sf 1.08 V 125 C | light | 165 | 170 | 371 | 7.6 | 0.2 | 61 | 160 | 15.5 | -1.8 |
| sf 1.08 V 125 C | wire | 219 | 224 | 471 | 4.5 | 0.1 | 83 | 206 | 12.6 | 0.9 |
| sf 1.08 V 125 C | fo4 | 259 | 264 | 547 | 3.5 | 0.1 | 99 | 241 | 11.4 | 2.3 |
| sf 1.32 V -40 C | light | 99 | 103 | 216 | 8.8 | 0.1 | 45 | 113 | 15.9 | -1.7 |
| sf 1.32 V -40 C | wire | 129 | 133 | 272 | 5.3 | 0.1 | 60 | 144 | 13.1 | 0.2 |
| sf 1.32 V -40 C | fo4 | 152 | 155 | 313 | 4.0 | 0.1 | 70 | 166 | 11.9 | 1.4 |
| sf 1.32 V 125 C | light | 112 | 116 | 256 | 8.1 | 0.1 | 48 | 125 | 14.1 | -2.6 |
| sf 1.32 V 125 C | wire | 148 | 151 | 324 | 4.9 | 0.1 | 64 | 159 | 11.5 | -0.3 |
| sf 1.32 V 125 C | fo4 | 174 | 177 | 375 | 3.7 | 0.1 | 76 | 184 | 10.4 | 1.0 |
| fs 1.08 V -40 C | light | 135 | 136 | 301 | 9.5 | 0.1 | 82 | 201 | 15.3 | 4.4 |
| fs 1.08 V -40 C | wire | 177 | 179 | 382 | 5.8 | 0.1 | 111 | 256 | 12.5 | 7.4 |
| fs 1.08 V -40 C | fo4 | 209 | 210 | 444 | 4.4 | 0.1 | 133 | 298 | 11.3 | 9.1 |
| fs 1.08 V 125 C | light | 137 | 140 | 323 | 8.7 | 0.2 | 80 | 201 | 13.0 | 0.6 |
| fs 1.08 V 125 C | wire | 181 | 184 | 413 | 5.3 | 0.1 | 109 | 257 | 10.4 | 3.1 |
| fs 1.08 V 125 C | fo4 | 214 | 217 | 481 | 4.1 | 0.1 | 131 | 298 | 9.3 | 4.7 |
| fs 1.32 V -40 C | light | 86 | 89 | 198 | 10.0 | 0.1 | 56 | 135 | 13.4 | 1.0 |
| fs 1.32 V -40 C | wire | 112 | 115 | 249 | 6.1 | 0.1 | 74 | 170 | 11.1 | 3.3 |
| fs 1.32 V -40 C | fo4 | 132 | 135 | 287 | 4.7 | 0.1 | 88 | 197 | 10.1 | 4.7 |
| fs 1.32 V 125 C | light | 98 | 100 | 236 | 9.0 | 0.1 | 59 | 149 | 12.8 | 0.2 |
| fs 1.32 V 125 C | wire | 129 | 131 | 300 | 5.5 | 0.1 | 80 | 189 | 10.1 | 1.6 |
| fs 1.32 V 125 C | fo4 | 151 | 154 | 348 | 4.2 | 0.1 | 95 | 219 | 9.0 | 2.9 |

Each figure is the worst over the codes in its run, and every run passed. The skewed corners show no miss.

- The staticizer's weak PMOS loses to the four-high tree everywhere. Its worst case is sf 1.08 V -40 C at the light load, with 19.2% push-out, and the rail reaches 10% of VDD 354 ps after PRE.
- The precharge PMOS beats the weak NMOS everywhere. Its worst case is fs 1.08 V -40 C at fo4, with 9.1% push-out.
- The largest dip is 10.0% of VDD (fs 1.32 V -40 C, light). The glitch at the kit inverter output never exceeds 0.2% of VDD. In every nominal run it is within 1% of the glitch in the spacer cycle, so it comes from the PRE edge lifting the rail above VDD and not from the dip.

### Mismatch

The kit's mismatch libraries (`mos_sf_mismatch`, `mos_fs_mismatch`) apply their local variation per device. Each run takes its draw from `.option seed=N` in the deck and repeats it exactly. We ran the worst nominal contention cases only.

| Deck | Corner | Load | Seeds | Slowest delay (ps) | Worst push-out (%) | Worst precharge push-out (%) | Worst to 10% (ps) | Failed |
|---|---|---|---|---|---|---|---|---|
| dcvsl_eval | sf 1.08 V -40 C | light | 1 to 20 | 180 | 20.6 | 0.3 | 376 | 0 |
| dcvsl_eval | sf 1.08 V 125 C | light | 1 to 20 | 179 | 16.2 | -1.3 | 385 | 0 |
| dcvsl_eval | fs 1.08 V -40 C | fo4 | 1 to 20 | 224 | 12.1 | 10.4 | 468 | 0 |
| dcvsl_eval | fs 1.08 V 125 C | fo4 | 1 to 20 | 227 | 9.8 | 5.4 | 501 | 0 |
| c2_eval | sf 1.08 V -40 C | light | 1 to 10 | 141 | 30.3 | | | 0 |
| c2_eval | fs 1.08 V -40 C | light | 1 to 10 | 168 | 44.5 | | | 0 |

### Retention

The hold decks run 100 us at 125 C with PRE high. The DCVSL deck has one instance per code and one left at spacer, each with the wire load. The inputs go to spacer one pair at a time after evaluation. The C-element deck holds Q high and Q low, each after A or B alone has changed, with the light load. Each figure is the worst level of the nodes named in the row, as a share of VDD, over 5 ns (DCVSL) or 3 ns (C-element) to 100 us. The rails and Q stay driven by conducting devices, and their levels settle within the first nanoseconds and stay there.

| Deck | Corner | Worst low node (% VDD) | Worst high node (% VDD) |
|---|---|---|---|
| dcvsl_hold | typ 1.20 V 125 C | c00y 0.020 | cspy 99.97 |
| dcvsl_hold | slow 1.08 V 125 C | c01yn 0.004 | c00yb 99.99 |
| dcvsl_hold | fast 1.32 V 125 C | c00y 0.057 | cspy 99.89 |
| dcvsl_hold | sf 1.08 V 125 C | c00y 0.022 | cspy 99.99 |
| dcvsl_hold | sf 1.32 V 125 C | c00y 0.028 | cspy 99.99 |
| dcvsl_hold | fs 1.08 V 125 C | c00y 0.016 | cspy 99.93 |
| dcvsl_hold | fs 1.32 V 125 C | c00y 0.023 | cspy 99.95 |
| c2_hold | typ 1.20 V 125 C | xq1b.qn 0.214 | xq0b.qn 99.84 |
| c2_hold | slow 1.08 V 125 C | xq1b.qn 0.330 | xq0b.qn 99.84 |
| c2_hold | fast 1.32 V 125 C | xq1b.qn 0.169 | xq0b.qn 99.77 |
| c2_hold | sf 1.08 V 125 C | xq1b.qn 0.310 | xq0b.qn 99.83 |
| c2_hold | sf 1.32 V 125 C | xq1b.qn 0.184 | xq0b.qn 99.88 |
| c2_hold | fs 1.08 V 125 C | xq1b.qn 0.260 | xq0b.qn 99.76 |
| c2_hold | fs 1.32 V 125 C | xq1b.qn 0.161 | xq0b.qn 99.83 |

Node names are the deck's own. For example, c01yn is Y_N of the instance with code A=0, B=1, cspy is Y of the spacer instance, and a trailing b marks the kit inverter output on that rail.

The C-element's worst low node is qn at the start of its window, 1 ns after the input edge, where it is still settling. The simulator's step there is about 0.5 ns and the figure is interpolated across it, so it is an upper bound. At 100 us the same node is at 0.007% of VDD (typ).

### C-element

Q delay is from the 50% point of the last input to the 50% point of Q. Each figure is the worst over A last, B last and both together.

| Corner | Load | Rise (ps) | Fall (ps) | Push-out rise (%) | Push-out fall (%) |
|---|---|---|---|---|---|
| typ 1.20 V 25 C | light | 98 | 116 | 13.9 | 29.4 |
| typ 1.20 V 25 C | fo4 | 134 | 149 | 11.0 | 25.8 |
| slow 1.08 V 125 C | light | 149 | 172 | 14.1 | 28.4 |
| slow 1.08 V 125 C | fo4 | 205 | 223 | 11.1 | 24.2 |
| fast 1.32 V -40 C | light | 71 | 80 | 14.0 | 27.6 |
| fast 1.32 V -40 C | fo4 | 94 | 101 | 11.4 | 24.4 |
| sf 1.08 V -40 C | light | 127 | 138 | 14.7 | 29.1 |
| sf 1.08 V -40 C | fo4 | 165 | 181 | 12.1 | 25.3 |
| sf 1.08 V 125 C | light | 127 | 131 | 14.8 | 23.6 |
| sf 1.08 V 125 C | fo4 | 167 | 174 | 12.1 | 19.9 |
| sf 1.32 V -40 C | light | 81 | 91 | 13.6 | 25.8 |
| sf 1.32 V -40 C | fo4 | 107 | 118 | 11.1 | 22.2 |
| sf 1.32 V 125 C | light | 90 | 94 | 14.3 | 23.1 |
| sf 1.32 V 125 C | fo4 | 119 | 126 | 11.6 | 19.1 |
| fs 1.08 V -40 C | light | 120 | 164 | 14.3 | 42.3 |
| fs 1.08 V -40 C | fo4 | 167 | 204 | 10.9 | 38.4 |
| fs 1.08 V 125 C | light | 124 | 147 | 14.8 | 30.7 |
| fs 1.08 V 125 C | fo4 | 173 | 187 | 11.3 | 26.8 |
| fs 1.32 V -40 C | light | 80 | 101 | 13.6 | 33.3 |
| fs 1.32 V -40 C | fo4 | 111 | 126 | 10.5 | 29.7 |
| fs 1.32 V 125 C | light | 89 | 103 | 14.4 | 28.4 |
| fs 1.32 V 125 C | fo4 | 125 | 132 | 11.1 | 24.1 |

The stacks overwrite the keeper at every corner and in every mismatch seed.

## Second measurements

Every kind of figure above is measured a second time in the same ngspice run by `meas` lines in the deck, and the runner compares the two in every run. A disagreement makes the run an error. The tolerances are 2% (at least 1 ps) for times, 2 uV per volt of VDD for levels and 0.2 percentage points for push-out. The level tolerance allows for the seven digits that `meas` prints. Each tolerance catches a factor of 2, a swapped edge or a swapped rail at the points below, and the sizing tests try each of these against the comparison.

Each check is taken on one cycle or input order, while the tables above give the worst over all of them. Push-out is checked from the `meas` delays of the full run and its bare twin.

| Figure | Deck measurement | Point | Runner | `meas` |
|---|---|---|---|---|
| Evaluate delay | PRE rise to Y fall, code 00 early (cycle 0) | typ 1.20 V 25 C, light | 112.91 ps | 112.91 ps |
| Data delay | B_N rise to Y fall, code 00 late (cycle 5) | typ 1.20 V 25 C, light | 116.63 ps | 116.63 ps |
| To 10% | PRE rise to Y at 10% of VDD, cycle 0 | typ 1.20 V 25 C, light | 249.06 ps | 249.06 ps |
| Dip | minimum of Y_N, cycle 5, 1.0 to 2.5 ns into the cycle | typ 1.20 V 25 C, light | 9.057% | 9.057% |
| Glitch | maximum of the kit inverter output on Y_N, same window | typ 1.20 V 25 C, light | 0.130% | 0.130% |
| Precharge | PRE fall to Y rise, cycle 0 | typ 1.20 V 25 C, light | 59.95 ps | 59.95 ps |
| To 90% | PRE fall to Y at 90% of VDD, cycle 0 | typ 1.20 V 25 C, light | 152.47 ps | 152.47 ps |
| Push-out eval | evaluate delay of both twins, cycle 0 | typ 1.20 V 25 C, light | 13.00% | 13.00% |
| Push-out precharge | precharge delay of both twins, cycle 0 | fs 1.08 V -40 C, fo4 | 9.12% | 9.12% |
| C-element rise | B rise to Q rise, A first | typ 1.20 V 25 C, light | 93.87 ps | 93.87 ps |
| C-element fall | B fall to Q fall, A first | typ 1.20 V 25 C, light | 111.30 ps | 111.30 ps |
| C-element push-out | rise and fall delays of both twins, A first | typ 1.20 V 25 C, light | 9.81%, 20.02% | 9.81%, 20.02% |
| DCVSL retention | every node from 5 ns, named low or high in the deck | typ 1.20 V 125 C | c00y 0.0197%, cspy 99.975% | c00y 0.0197%, cspy 99.975% |
| C-element retention | every node from 3 ns, named low or high in the deck | typ 1.20 V 125 C | xq1b.qn 0.2143%, xq0b.qn 99.838% | xq1b.qn 0.2143%, xq0b.qn 99.838% |

The hold decks give the level that each node must hold in the name of its `meas`, so a swapped rail in the runner finds no matching measurement. The `meas` minimum and maximum only look at samples inside the window, while the runner interpolates the window ends. Because the step at the start of a hold window can be 0.5 ns, the hold decks also take each node's value at the start. Without it, the C-element's worst low at typ read 0.153% against the runner's 0.214%.

We repeated the 124 nominal runs (dcvsl, c2 and hold) with these checks in 284 s on four workers. Every check passed and every table row came out unchanged. The mismatch runs were not repeated.

## Open points

- The C-element's fall is pushed out by up to 42.3% against its keeper-less twin (fs 1.08 V -40 C, light), and by 44.5% with mismatch. No limit was set for this. The keeper already has minimum W and maximum L, so a smaller push-out would need another keeper arrangement (for example, a keeper gated by the inputs). That is a topology change, and we did not make it.
- The falling DCVSL rail has a slow tail. It reaches 10% of VDD about 2.2 times later than 50%, because the four-high stack is resistive near the end of the swing. A next stage reads the rail through a kit inverter, so the 50% figure is the one that matters for it.
- The delay and contention runs cover 50 ps input ramps only. Leakage, supply steps and the fast corner at 125 C for delay were not run. The fast corner at 125 C appears only in the retention rows.
- Mismatch is the kit's local mismatch on top of the corner models, with 20 or 10 fixed seeds. It is not a full statistical run.
- Every figure here must be redone on the extracted netlists.

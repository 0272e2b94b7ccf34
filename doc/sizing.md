# Device sizing of the central cells

We sized the five central cells for 1.2 V on their schematics in ngspice with the kit's lv models, gu_dcvsl_xor2 and gu_c2_x1 first and gu_tgedcvsl_xor2, gu_ac2p_x1 and gu_cd2_x1 after them. Each size is written once, in the cell's CDL, and the layout reads it from there by device name. Every figure below is pre-layout. The schematic diffusion areas follow the kit model's single-finger default, so the internal nodes of the stacks carry more capacitance than the drawn stacks with shared diffusion. Wiring is only in the stated loads.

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

The cell is the four-high C-element into an output inverter, with a keeper on qn that the inputs switch off. Each side of the keeper is two paths from qn to its rail, and each path is a device gated by Q at qn in series with a device gated by A or by B at the rail. The pull-down keeper therefore conducts only while Q is high and A or B is still high, and the pull-up keeper only while Q is low and A or B is still low. The last input to change turns off the keeper that its stack must overwrite. In every hold state, (A, B) = (1, 0) or (0, 1) with Q high or low, one path on the side that holds qn conducts.

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MP1, MP2 | PMOS stack | 1.00 | 0.13 |
| MN1, MN2 | NMOS stack | 0.60 | 0.13 |
| MPO | output inverter PMOS | 1.00 | 0.13 |
| MNO | output inverter NMOS | 0.74 | 0.13 |
| MPK1, MPK2 | keeper PMOS on Q, at qn | 0.15 | 0.13 |
| MPKA, MPKB | keeper PMOS on A and B, at VDD | 0.15 | 0.13 |
| MNK1, MNK2 | keeper NMOS on Q, at qn | 0.15 | 0.13 |
| MNKA, MNKB | keeper NMOS on A and B, at VSS | 0.15 | 0.13 |

- The first keeper was a plain weak inverter on qn (W 0.15 um, L 1.0 um). The PMOS stack fought it on every fall, and the fall push-out reached 42.3% at fs 1.08 V -40 C and light load, 44.5% with mismatch.
- With the keeper switched off by the inputs, the worst push-out over the 22 evaluate runs is 22.7% on the fall (fs 1.08 V 125 C, light) and 15.4% on the rise (slow 1.08 V 125 C, light). The bare twin of these decks leaves the drains of MPK1, MPK2, MNK1 and MNK2 open, so its qn is lighter than the cell's. The sign-off bench keeps those drains and ties the gates off instead, and on the schematic it gave 13.6% on the fall at fs 1.08 V -40 C.
- Every keeper device is at the minimum. Longer or wider keeper devices only raised the fall push-out at light load: L 1.0 um on the four devices on Q gave 56.9% (fs 1.08 V -40 C). L 0.5 um on the four devices on A and B gave 26.6% (fs 1.32 V 125 C), W 0.3 um on them 26.2% (fs 1.08 V 125 C), and W 0.3 um on the devices on Q 36.0% (fs 1.08 V 125 C).
- The stacks and the output inverter keep the sizes of the first cell. The PMOS stack stays at its 1.0 um limit, which was chosen against the first keeper, and narrower stacks were not run with the new one. An NMOS stack of 0.6 um kept the rise and fall delays at 12 fF within 15 ps of each other at typ. The output inverter is at the limits, close to the kit's sg13g2_inv_1 (1.12/0.74 um).

The keeper trends come from runs of the c2 deck on scratch copies of the CDL (`run.py c2 --cdl gu_c2_x1=FILE --tag NAME`), which are not kept. The cell has 14 devices with 6.14 um of total gate width (3.60 um PMOS, 2.54 um NMOS). Its layout has seven gate columns and is 9 sites wide (4.32 by 3.78 um, 16.33 um2), one site more than the first cell.

## gu_tgedcvsl_xor2

The cell is the TG-EDCVSL XOR-XNOR2 of the first reference paper (section 3.1) on the rail core of gu_dcvsl_xor2. Its tree is two NMOS over the foot. Their gates f and fn come from a block of four transmission gates, whose PMOS are driven by local inverters on A and A_N, so every transmission gate is off while A is at spacer. A valid code must be set up on both pairs before PRE rises.

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MPP1, MPP2 | precharge | 0.75 | 0.13 |
| MPK1, MPK2 | cross-coupled PMOS keepers | 0.20 | 0.13 |
| MNX1, MNX2 | cross-coupled NMOS | 0.60 | 0.13 |
| MNT1, MNT2 | tree, gates fn and f | 0.75 | 0.13 |
| MNF | foot | 1.50 | 0.13 |
| MTN1 to MTN4 | transmission-gate NMOS, gates A and A_N | 0.40 | 0.13 |
| MTP1 to MTP4 | transmission-gate PMOS, gates ai and ani | 0.50 | 0.13 |
| MIN1, MIN2 | local inverter NMOS | 0.30 | 0.13 |
| MIP1, MIP2 | local inverter PMOS | 0.45 | 0.13 |
| MSP1, MSP2 | staticizer sense PMOS | 0.15 | 0.13 |
| MSN1, MSN2 | staticizer sense NMOS | 0.15 | 0.13 |
| MWP1, MWP2 | staticizer weak PMOS | 0.15 | 1.00 |
| MWN1, MWN2 | staticizer weak NMOS | 0.15 | 1.00 |

- The tree is three devices high, and the foot sets most of the evaluate delay. MNF sits at its layout limit of 1.5 um, which needs two fingers in the layout, and MNT at 0.75 um. Against MNT and MNF at 0.74 um, this took the evaluate delay at typ and light load from 92 to 78 ps. With MNF at 0.75 um, the widest single finger, it was 91 ps at light load and 139 ps at fo4, against 78 and 117 ps.
- MNX stays at 0.6 um. At 0.75 um the dip at typ and light load grew from 8.7% to 11.1% of VDD and the delay fell by only 1.4 ps. At 0.45 um the delay grew by 3.4 ps.
- MPP is at its limit of 0.75 um. Against 0.7 um, the precharge push-out at fs 1.08 V -40 C and fo4 fell from 21.9% to 20.4%, and the precharge delay from 149 to 139 ps.
- The transmission gates and local inverters keep their drawn sizes. With all of them at their limits (0.5 and 0.6 um), the setup at typ was 6 ps shorter and the evaluate delay changed by less than 1 ps, while the A pair would drive more gate.
- The staticizer is that of gu_dcvsl_xor2. A weak device L of 1.5 or 2.0 um lowered the precharge push-out at fs 1.08 V -40 C and fo4 to 17.4% and 15.5%, but the rail took 5 and 12 ps longer to reach 90% of VDD.

These trends come from exploratory runs of the same decks with sizes overridden in a scratch script, as for the first two cells. The cell has 29 devices with 12.4 um of total gate width (5.4 um PMOS, 7.0 um NMOS).

## gu_ac2p_x1

Q rises when A and P are both high and falls when A is low. P is in the NMOS stack only.

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MP1 | pull-up, gate A | 1.00 | 0.13 |
| MN1, MN2 | NMOS stack, gates A and P | 0.74 | 0.13 |
| MPO | output inverter PMOS | 1.00 | 0.13 |
| MNO | output inverter NMOS | 0.74 | 0.13 |
| MPK | keeper PMOS | 0.15 | 1.00 |
| MNK | keeper NMOS | 0.15 | 1.00 |

- The NMOS stack is at its limit. Against 0.6 um, the rise at typ and light load fell from 94 to 85 ps, and the rise push-out stayed within 1 point.
- The single PMOS pull-up at 1.0 um gives a fall push-out of at most 23.0% (fs 1.08 V -40 C, light).
- The keeper keeps L 1.0 um. With MNK at L 2.0 um the fall push-out at fs 1.08 V -40 C and light load rose from 23.4% to 31.4%, because the gate-channel capacitance of a long keeper couples Q back onto qn, and the keeper-less twin does not have it. L 0.7 um gave a result within 1 point of L 1.0 um.

## gu_cd2_x1

DONE rises when both pairs are valid and falls when both are at spacer. The pull-down is the OR of each pair in series, and the pull-up is a stack of all four input PMOS, with MPA at VDD and MPBN at qn. The keeper is switched off by the inputs that overturn it. MNK (gate DONE) goes from qn to a footer node kn, which four NMOS on A, A_N, B and B_N join to VSS, so the pull-down keeper lets go as soon as every rail is low. MPK (gate DONE) goes from qn to kp, which two PMOS pairs join to VDD, A in series with A_N and B in series with B_N, so the pull-up keeper lets go once both bits are valid. MNK and MPK stay next to qn, because the contention twin ties off the devices that DONE drives and needs each of them to reach qn.

| Device | Role | W (um) | L (um) |
|---|---|---|---|
| MNA, MNAN | pull-down, A pair | 0.60 | 0.13 |
| MNB, MNBN | pull-down, B pair | 0.60 | 0.13 |
| MPA, MPAN, MPB, MPBN | PMOS stack | 1.00 | 0.13 |
| MPO | output inverter PMOS | 1.00 | 0.13 |
| MNO | output inverter NMOS | 0.74 | 0.13 |
| MPK | keeper PMOS, qn to kp | 0.15 | 0.13 |
| MNK | keeper NMOS, qn to kn | 0.15 | 0.13 |
| MNKA, MNKAN, MNKB, MNKBN | keeper footers, kn to VSS | 0.15 | 0.13 |
| MPKA, MPKAN | keeper pair of the A bit, VDD to x1 to kp | 0.15 | 0.13 |
| MPKB, MPKBN | keeper pair of the B bit, VDD to x2 to kp | 0.15 | 0.13 |

Every hold state keeps a keeper path. With one bit valid and the other at spacer, DONE high is held through the footer on the rail that stays high, and DONE low through the PMOS pair of the bit at spacer.

- With the plain weak keeper (MPK W 0.15 um L 1.0 um, MNK W 0.15 um L 2.0 um from qn to the rails), the four-high stack lost to MNK on the DONE fall: 61.5% push-out at fs 1.08 V -40 C and light load, over 30% in 20 of the 22 evaluate runs. Neither a stack of 2.0 um (37.1%) nor any MNK length met 30%.
- The keeper devices need no long L once the inputs switch them off. With MNK at L 0.13 um and MPK at L 1.0 um, the gated keeper gave at most 16.5% on the rise (sf 1.08 V -40 C, light) and 15.5% on the fall (slow 1.08 V 125 C, light) in a scratch run of the cd2 plan. MPK at L 0.13 um took the rise to at most 16.1%, and the contention bench on the schematic (`signoff sim signoff/gudrel.toml contention_cd2 --schematic`) from 18.1% to 13.2% on the rise at fs 1.08 V -40 C, so both keepers stay at the smallest size.
- A keeper that reuses the main stack, with MNK from qn to n1 and MPK from qn to p2 for the A bit and its own footer and PMOS pair for the B bit only, saves four devices but failed in every evaluate run, with up to 58.0% on the fall and 48.7% on the rise (64.8% and 53.6% with MPK at L 0.13 um). Each edge then has to charge or discharge n1 or p2 through the keeper, and the keeper-less twin does not.
- The keeper footers and pairs are of minimum width. Their width only sets how fast they let go, and wider ones would load the input rails.
- The NMOS stack stays at 0.6 um. At 0.74 um the rise at typ and light load was 12 ps faster but the fall, the slower edge, was 8 ps slower.
- A weaker MPO (0.7 or 0.5 um) lowers the switching point of the output, but with the plain keeper it raised the fall push-out at fs 1.08 V -40 C and light load to 65.7% and 69.4%, so MPO stays at 1.0 um.

The cell has 20 devices with 9.64 um of total gate width (5.75 um PMOS, 3.89 um NMOS). The layout is 18 sites wide (32.66 um2), against 14 sites (25.40 um2) with the plain keeper. The keeper columns sit beside the main columns on the same input, joined by a poly bridge in the channel, and the B pair and its keeper columns need a break in both rows. kn, kp and x2 run on Metal2 along the rows, clear of the pin band.

## Testbenches

The decks are `sim/sizing/dcvsl_eval.cir`, `dcvsl_hold.cir`, `c2_eval.cir` and `c2_hold.cir` for the first two cells, and `tg_eval.cir`, `tg_hold.cir`, `ac2p_eval.cir`, `ac2p_hold.cir`, `cd2_eval.cir` and `cd2_hold.cir` for the other three. `sim/sizing/run.py` does the following for each run:

- converts the cell's CDL to an ngspice subcircuit, after checking every device against the layout limits
- writes the stimulus
- runs `ngspice -b` single-threaded in its own folder
- measures from the waveform file

The folder is `build/sizing/DECK-CORNER-SUPPLY-TEMP-LOAD-VARIANT`, with `-seedN` for mismatch runs (for example `dcvsl_eval-sf-1.08V--40C-light-full`). Every row below names its corner, supply, temperature and load, and so names its run. Each deck also measures its figures a second time with `meas` (see Second measurements). The runner fails if any run has an error, a missing crossing, a missed limit or a second measurement that disagrees.

```
$PYTHON_EXE sim/sizing/run.py dcvsl c2 hold mismatch --jobs 6
$PYTHON_EXE sim/sizing/run.py tg ac2p cd2 --jobs 2
build/venv/bin/python -m pytest sim/sizing
```

The first set is 324 runs and took 553 s wall time on six workers. The second is 175 runs (tg 73, ac2p 51, cd2 51) and took 1136 s on two workers. It ended with 20 failed runs, all of them gu_cd2_x1 evaluate runs with the plain keeper that missed the push-out bound, and no errors. With the gated keeper, `$PYTHON_EXE sim/sizing/run.py cd2 --jobs 3` is 51 runs in 142 s, none failed and no errors. `$PYTHON_EXE` has no pytest on this machine, so the tests run from the venv, as `make test` does.

The gu_c2_x1 figures come from a later run of the same decks on its present CDL, `run.py c2 hold --jobs 3` (58 runs, 96 s) and `run.py mismatch --jobs 3` (200 runs, 637 s). None failed, and the gu_dcvsl_xor2 rows of both runs came out unchanged.

The layout limits that the runner checks differ by cell. gu_dcvsl_xor2 and gu_c2_x1 keep W 0.15 to 0.74 um (NMOS) and 0.15 to 1.0 um (PMOS) with L 0.13 to 1.0 um. gu_ac2p_x1 and gu_cd2_x1 have the same widths, L 0.13 um, and L up to 2.0 um for the keeper. gu_tgedcvsl_xor2 has W 0.15 to 0.75 um in its rail core and tree, MNF up to 1.5 um on a 10 nm grid so that it halves onto two fingers, W up to 0.5 um (NMOS) and 0.6 um (PMOS) in the transmission gates and local inverters, L 0.13 um, and L up to 2.0 um for the staticizer weak devices.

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

### TG-EDCVSL deck

The gu_tgedcvsl_xor2 deck uses the cycle of the DCVSL deck, and a gu_dcvsl_xor2 with its staticizers runs beside the cell on the same inputs and with the same loads, as the reference. Every code is set up before PRE rises:

- the four codes with both pairs arriving together, 0.7 ns before PRE rises
- codes 01 and 11 with the B pair at 0.1 ns and the A pair last at 0.3 ns, so f and fn wait for the local inverters
- codes 10 and 00 with the A pair first, so f and fn are first pulled low through the open transmission gates and then driven by the B pair

Across the eight cycles f and fn both rise and fall with either pair last. Setup is the time from the 50% point of the last data edge until f and fn have last entered their bands (above 90% of VDD for the node that must be high, below 10% for the other), taken up to PRE rising at 50%. A node that is not settled when PRE rises fails the run. The bands are not judged after that point, because the tree pulls the high node of the two down through its gate capacitance once PRE rises (see Open points). Spread is (max - min) / mean of the evaluate delay over the eight cycles. A run passes when the DCVSL conditions above hold (without the spacer cycle) and f and fn settle in every cycle.

### Stall deck

The stall deck holds PRE high from 1 ns to 100 us at 125 C. It has eight instances, one per code with the A pair returning to spacer first and one per code with the B pair first. The first pair returns at 2 ns and the second at 50 us, so each instance sits about 50 us with one pair at spacer and 50 us with both. Each input rail is driven by a kit sg13g2_inv_1, and the cell and its four input inverters draw from a supply of their own. The rails carry the wire load. The deck uses Gear integration, because trapezoidal integration rang by about 1.8 uA from step to step on the supply currents at the long steps of the stall.

The run checks every rail and every kit inverter output on the rails from 5 ns to the end, as the retention decks of the first two cells do. Stall current is the mean supply current of each instance from 45 to 49.5 us (one pair at spacer) and from 95 to 100 us (both pairs). The bound is 1 uA per instance with its input inverters. The worst leakage of the cell is 113 nA (fast 1.32 V 125 C), and a copy of the schematic whose transmission-gate PMOS take their gates from the rails (MTP1 and MTP3 on A, MTP2 and MTP4 on A_N) draws 37 to 109 uA through the block with the A pair at spacer, so the bound sits between the two. That copy was run once with the same deck:

```
$PYTHON_EXE sim/sizing/run.py stall --jobs 2 --cdl gu_tgedcvsl_xor2=build/scratch/gu_tgedcvsl_xor2.cdl --tag rail_gated
```

It is a scratch file under `build/` and is not kept.

### Asymmetric C-element and completion detector decks

These decks drive the cell through input orders in steps of 1 ns, with every input starting low, and take the delay of each output edge from the last input that switches. A step that must not move the output is judged as the first input of gu_c2_x1 is. The loads are those of gu_c2_x1.

| Deck | Order | Steps |
|---|---|---|
| ac2p | a then p | A rises, P rises (Q rises), A falls (Q falls, P still high), P falls |
| ac2p | p then a | P rises, A rises (Q rises), P falls, A falls (Q falls) |
| ac2p | together | A and P rise, A and P fall |
| cd2 | a_n then b | A_N, then B (DONE rises), A_N falls, then B (DONE falls) |
| cd2 | b_n then a | B_N, then A, B_N falls, then A |
| cd2 | b then a_n | B, then A_N, B falls, then A_N |
| cd2 | a then b_n | A, then B_N, A falls, then B_N |
| cd2 | a and b | A and B together, both fall together |
| cd2 | a_n and b_n | A_N and B_N together, both fall together |

In gu_cd2_x1 the last rail to fall is in turn each device of the PMOS stack. Push-out is taken over a keeper-less twin, edge by edge, with a bound of 30% on both edges. The twin only gives reference delays, so its levels are not judged. Its qn floats whenever neither stack conducts, and charge from the stack nodes can move it there. An edge whose twin does not start with qn within 10% of VDD of its rail gets no reference, and its push-out is not judged. In gu_cd2_x1 this happens on both edges of the order b_n then a. Before the rise, B_N rising first joins the floating qn to the discharged node between the NMOS pairs. Before the fall, B_N falling first joins it to three charged stack nodes.

The hold decks keep the output on the keeper alone for 100 us at 125 C with the light load and judge it from 3 ns. gu_ac2p_x1 holds Q high after P falls and Q low after A rises alone. gu_cd2_x1 holds DONE high after one pair returns to spacer, once for each rail left high (B, A_N, A and B_N in d1a to d1d), so that each keeper footer holds qn alone. It holds DONE low after one rail alone becomes valid (A, B_N, A_N and B in d0a to d0d), so that each PMOS pair holds qn twice.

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
| c2_eval | sf 1.08 V -40 C | light | 1 to 10 | 128 | 18.1 | | | 0 |
| c2_eval | fs 1.08 V -40 C | light | 1 to 10 | 138 | 21.0 | | | 0 |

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
| c2_hold | typ 1.20 V 125 C | xq1b.qn 0.033 | xq0b.qn 99.97 |
| c2_hold | slow 1.08 V 125 C | xq1b.qn 0.068 | xq0b.qn 99.96 |
| c2_hold | fast 1.32 V 125 C | xq1b.qn 0.034 | xq0b.qn 99.98 |
| c2_hold | sf 1.08 V 125 C | xq1b.qn 0.064 | xq0b.qn 99.97 |
| c2_hold | sf 1.32 V 125 C | xq1b.qn 0.032 | xq0b.qn 99.98 |
| c2_hold | fs 1.08 V 125 C | xq1b.qn 0.052 | xq0b.qn 99.96 |
| c2_hold | fs 1.32 V 125 C | xq1b.qn 0.032 | xq0b.qn 99.97 |

Node names are the deck's own. For example, c01yn is Y_N of the instance with code A=0, B=1, cspy is Y of the spacer instance, and a trailing b marks the kit inverter output on that rail.

The C-element's worst low node is qn at the start of its window, 1 ns after the input edge, where it is still settling. The simulator's step there is about 0.5 ns and the figure is interpolated across it, so it is an upper bound. At 100 us the same node is at 0.0016% of VDD (typ).

### C-element

Q delay is from the 50% point of the last input to the 50% point of Q. Each figure is the worst over A last, B last and both together.

| Corner | Load | Rise (ps) | Fall (ps) | Push-out rise (%) | Push-out fall (%) |
|---|---|---|---|---|---|
| typ 1.20 V 25 C | light | 93 | 104 | 13.6 | 20.2 |
| typ 1.20 V 25 C | fo4 | 129 | 135 | 10.6 | 16.6 |
| slow 1.08 V 125 C | light | 144 | 157 | 15.4 | 21.9 |
| slow 1.08 V 125 C | fo4 | 200 | 207 | 11.9 | 17.6 |
| fast 1.32 V -40 C | light | 67 | 71 | 12.1 | 18.2 |
| fast 1.32 V -40 C | fo4 | 90 | 91 | 9.8 | 15.1 |
| sf 1.08 V -40 C | light | 122 | 122 | 14.8 | 17.4 |
| sf 1.08 V -40 C | fo4 | 160 | 161 | 12.1 | 14.0 |
| sf 1.08 V 125 C | light | 122 | 119 | 15.2 | 18.5 |
| sf 1.08 V 125 C | fo4 | 163 | 162 | 12.3 | 14.7 |
| sf 1.32 V -40 C | light | 78 | 82 | 13.1 | 18.0 |
| sf 1.32 V -40 C | fo4 | 104 | 108 | 10.7 | 14.6 |
| sf 1.32 V 125 C | light | 86 | 87 | 14.1 | 19.1 |
| sf 1.32 V 125 C | fo4 | 116 | 117 | 11.2 | 15.0 |
| fs 1.08 V -40 C | light | 114 | 135 | 13.8 | 20.2 |
| fs 1.08 V -40 C | fo4 | 161 | 170 | 10.5 | 16.9 |
| fs 1.08 V 125 C | light | 117 | 132 | 14.0 | 22.7 |
| fs 1.08 V 125 C | fo4 | 167 | 171 | 10.5 | 18.7 |
| fs 1.32 V -40 C | light | 75 | 88 | 12.4 | 20.7 |
| fs 1.32 V -40 C | fo4 | 106 | 112 | 9.5 | 17.3 |
| fs 1.32 V 125 C | light | 84 | 94 | 13.0 | 22.6 |
| fs 1.32 V 125 C | fo4 | 120 | 122 | 9.7 | 18.5 |

The stacks overwrite the keeper at every corner and in every mismatch seed.

### gu_tgedcvsl_xor2

Evaluate is the delay from PRE rising to the falling rail, and DCVSL is that of the gu_dcvsl_xor2 beside it in the same run. Both are the worst over the eight cycles. Setup is the worst over the cycles and both nodes, and the other columns are as for gu_dcvsl_xor2.

| Corner | Load | Evaluate (ps) | DCVSL (ps) | Spread (%) | Setup (ps) | To 10% (ps) | Dip (%) | Glitch (%) | Precharge (ps) | To 90% (ps) | Push-out eval (%) | Push-out precharge (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ 1.20 V 25 C | light | 78 | 113 | 10.3 | 65 | 165 | 8.5 | 0.1 | 66 | 158 | 12.1 | 16.8 |
| typ 1.20 V 25 C | wire | 100 | 149 | 7.8 | 65 | 210 | 5.2 | 0.1 | 86 | 196 | 9.7 | 14.7 |
| typ 1.20 V 25 C | fo4 | 117 | 175 | 6.6 | 65 | 245 | 4.1 | 0.1 | 100 | 225 | 8.7 | 13.9 |
| slow 1.08 V 125 C | light | 115 | 176 | 7.7 | 90 | 246 | 7.8 | 0.2 | 95 | 230 | 12.3 | 16.0 |
| slow 1.08 V 125 C | wire | 153 | 235 | 5.7 | 90 | 323 | 4.8 | 0.1 | 125 | 290 | 9.7 | 13.7 |
| slow 1.08 V 125 C | fo4 | 181 | 279 | 4.8 | 91 | 381 | 3.7 | 0.1 | 147 | 335 | 8.6 | 12.7 |
| fast 1.32 V -40 C | light | 55 | 83 | 7.1 | 44 | 121 | 8.2 | 0.1 | 47 | 109 | 12.2 | 16.3 |
| fast 1.32 V -40 C | wire | 71 | 108 | 5.4 | 44 | 152 | 5.1 | 0.1 | 59 | 133 | 10.0 | 14.3 |
| fast 1.32 V -40 C | fo4 | 83 | 126 | 4.6 | 44 | 176 | 3.9 | 0.1 | 68 | 151 | 9.0 | 13.5 |
| sf 1.08 V -40 C | light | 108 | 168 | 10.1 | 74 | 229 | 7.1 | 0.2 | 68 | 153 | 14.3 | 16.3 |
| sf 1.08 V -40 C | wire | 141 | 222 | 7.6 | 74 | 292 | 4.3 | 0.1 | 88 | 198 | 11.9 | 14.6 |
| sf 1.08 V -40 C | fo4 | 166 | 262 | 6.4 | 74 | 339 | 3.4 | 0.1 | 103 | 232 | 10.9 | 13.8 |
| sf 1.08 V 125 C | light | 109 | 165 | 10.4 | 78 | 238 | 7.4 | 0.2 | 66 | 167 | 13.4 | 14.2 |
| sf 1.08 V 125 C | wire | 144 | 219 | 7.7 | 78 | 305 | 4.5 | 0.1 | 87 | 209 | 10.7 | 11.8 |
| sf 1.08 V 125 C | fo4 | 169 | 259 | 6.5 | 78 | 356 | 3.5 | 0.1 | 102 | 241 | 9.5 | 10.8 |
| sf 1.32 V -40 C | light | 66 | 99 | 5.5 | 51 | 138 | 7.3 | 0.1 | 50 | 117 | 12.6 | 14.8 |
| sf 1.32 V -40 C | wire | 86 | 129 | 4.2 | 51 | 176 | 4.4 | 0.1 | 64 | 146 | 10.4 | 13.0 |
| sf 1.32 V -40 C | fo4 | 100 | 152 | 3.6 | 51 | 205 | 3.4 | 0.1 | 74 | 167 | 9.5 | 12.2 |
| sf 1.32 V 125 C | light | 75 | 112 | 8.7 | 58 | 164 | 7.7 | 0.1 | 52 | 131 | 12.8 | 13.8 |
| sf 1.32 V 125 C | wire | 98 | 148 | 6.5 | 58 | 210 | 4.7 | 0.1 | 67 | 162 | 10.2 | 11.4 |
| sf 1.32 V 125 C | fo4 | 115 | 174 | 5.5 | 58 | 245 | 3.6 | 0.1 | 78 | 186 | 9.0 | 10.4 |
| fs 1.08 V -40 C | light | 90 | 135 | 9.4 | 76 | 182 | 8.7 | 0.2 | 91 | 207 | 12.2 | 22.9 |
| fs 1.08 V -40 C | wire | 117 | 177 | 7.1 | 76 | 239 | 5.4 | 0.1 | 118 | 259 | 9.9 | 21.1 |
| fs 1.08 V -40 C | fo4 | 137 | 209 | 6.0 | 76 | 282 | 4.3 | 0.1 | 139 | 297 | 8.9 | 20.4 |
| fs 1.08 V 125 C | light | 92 | 137 | 9.7 | 79 | 202 | 8.9 | 0.2 | 88 | 209 | 11.9 | 17.9 |
| fs 1.08 V 125 C | wire | 120 | 181 | 7.3 | 79 | 261 | 5.5 | 0.1 | 115 | 260 | 9.3 | 15.4 |
| fs 1.08 V 125 C | fo4 | 141 | 214 | 6.2 | 79 | 306 | 4.3 | 0.1 | 135 | 299 | 8.1 | 14.3 |
| fs 1.32 V -40 C | light | 58 | 86 | 7.1 | 52 | 123 | 8.8 | 0.1 | 62 | 140 | 11.6 | 19.1 |
| fs 1.32 V -40 C | wire | 75 | 112 | 5.5 | 52 | 158 | 5.5 | 0.1 | 79 | 173 | 9.4 | 17.2 |
| fs 1.32 V -40 C | fo4 | 88 | 132 | 4.7 | 52 | 184 | 4.3 | 0.1 | 92 | 198 | 8.4 | 16.4 |
| fs 1.32 V 125 C | light | 65 | 98 | 8.4 | 59 | 148 | 9.0 | 0.1 | 65 | 156 | 11.9 | 16.8 |
| fs 1.32 V 125 C | wire | 85 | 129 | 6.4 | 59 | 190 | 5.6 | 0.1 | 85 | 193 | 9.2 | 14.3 |
| fs 1.32 V 125 C | fo4 | 100 | 151 | 5.4 | 59 | 222 | 4.3 | 0.1 | 98 | 221 | 8.1 | 13.2 |

Every run passed.

- The cell evaluates in 0.63 to 0.69 of the time of gu_dcvsl_xor2 at every corner and load (78 against 113 ps at typ and light load, 117 against 175 ps at fo4).
- The spread over the codes is largest at the light load, with 10.4% (sf 1.08 V 125 C) and 10.3% at typ. At typ and fo4 it is 6.6%. In the typ and light run, the first cycle and cycle 2 (code 10 after code 01, on the same tree) evaluate in 70 ps and the other six in 74.5 to 77.7 ps. A probe of the internal nodes in an exploratory run showed why. In the fast cycles the tree-top node of the conducting side had been discharged before and was precharged only to about VDD minus a threshold, while in the slow ones it started 0.2 to 0.5 V higher.
- Setup is at most 91 ps (slow 1.08 V 125 C), against the 700 ps the deck gives.
- The staticizer's weak PMOS loses to the tree with at most 14.3% push-out (sf 1.08 V -40 C, light), and the weak NMOS to the precharge PMOS with at most 22.9% (fs 1.08 V -40 C, light).
- The largest dip is 9.0% of VDD (fs 1.32 V 125 C, light) and the glitch never exceeds 0.2% of VDD.

### gu_ac2p_x1

Each figure is the worst over the three orders. Held high and held low are the output levels during the steps that must not move it.

| Corner | Load | Rise (ps) | Fall (ps) | Push-out rise (%) | Push-out fall (%) | Lowest held high (% VDD) | Highest held low (% VDD) |
|---|---|---|---|---|---|---|---|
| typ 1.20 V 25 C | light | 85 | 77 | 13.9 | 18.7 | 99.4 | 0.4 |
| typ 1.20 V 25 C | fo4 | 120 | 103 | 10.5 | 15.1 | 99.5 | 0.3 |
| slow 1.08 V 125 C | light | 129 | 112 | 14.0 | 18.5 | 99.1 | 0.5 |
| slow 1.08 V 125 C | fo4 | 184 | 155 | 10.6 | 14.4 | 99.3 | 0.5 |
| fast 1.32 V -40 C | light | 62 | 54 | 14.1 | 18.0 | 99.6 | 0.3 |
| fast 1.32 V -40 C | fo4 | 85 | 72 | 11.0 | 14.8 | 99.7 | 0.3 |
| sf 1.08 V -40 C | light | 109 | 90 | 14.3 | 19.2 | 99.4 | 0.4 |
| sf 1.08 V -40 C | fo4 | 145 | 126 | 11.4 | 14.7 | 99.5 | 0.4 |
| sf 1.08 V 125 C | light | 108 | 88 | 14.7 | 18.0 | 99.3 | 0.5 |
| sf 1.08 V 125 C | fo4 | 147 | 126 | 11.6 | 13.6 | 99.4 | 0.5 |
| sf 1.32 V -40 C | light | 71 | 62 | 13.3 | 17.2 | 99.5 | 0.3 |
| sf 1.32 V -40 C | fo4 | 96 | 85 | 10.5 | 13.5 | 99.6 | 0.3 |
| sf 1.32 V 125 C | light | 77 | 66 | 14.2 | 17.0 | 99.4 | 0.4 |
| sf 1.32 V 125 C | fo4 | 105 | 93 | 11.1 | 13.0 | 99.6 | 0.4 |
| fs 1.08 V -40 C | light | 106 | 100 | 14.2 | 23.0 | 99.3 | 0.4 |
| fs 1.08 V -40 C | fo4 | 152 | 130 | 10.4 | 19.3 | 99.5 | 0.4 |
| fs 1.08 V 125 C | light | 108 | 95 | 14.9 | 19.6 | 99.2 | 0.5 |
| fs 1.08 V 125 C | fo4 | 156 | 127 | 10.9 | 16.0 | 99.4 | 0.4 |
| fs 1.32 V -40 C | light | 71 | 67 | 13.7 | 19.3 | 99.5 | 0.3 |
| fs 1.32 V -40 C | fo4 | 101 | 87 | 10.1 | 16.2 | 99.6 | 0.3 |
| fs 1.32 V 125 C | light | 78 | 70 | 14.7 | 18.1 | 99.4 | 0.4 |
| fs 1.32 V 125 C | fo4 | 113 | 94 | 10.8 | 14.7 | 99.5 | 0.3 |

Every run passed. Q was within 0.1% of VDD of its new rail 0.9 ns after every edge.

### gu_cd2_x1

| Corner | Load | Rise (ps) | Fall (ps) | Push-out rise (%) | Push-out fall (%) | Lowest held high (% VDD) | Highest held low (% VDD) |
|---|---|---|---|---|---|---|---|
| typ 1.20 V 25 C | light | 104 | 183 | 13.6 | 14.3 | 99.5 | 0.5 |
| typ 1.20 V 25 C | fo4 | 141 | 226 | 10.3 | 11.8 | 99.7 | 0.3 |
| slow 1.08 V 125 C | light | 161 | 280 | 14.9 | 15.5 | 99.2 | 0.7 |
| slow 1.08 V 125 C | fo4 | 218 | 349 | 11.2 | 12.6 | 99.6 | 0.4 |
| fast 1.32 V -40 C | light | 75 | 120 | 13.1 | 13.0 | 99.6 | 0.4 |
| fast 1.32 V -40 C | fo4 | 99 | 148 | 10.2 | 10.8 | 99.7 | 0.3 |
| sf 1.08 V -40 C | light | 139 | 212 | 13.0 | 13.4 | 99.4 | 0.6 |
| sf 1.08 V -40 C | fo4 | 178 | 265 | 10.3 | 10.9 | 99.7 | 0.4 |
| sf 1.08 V 125 C | light | 139 | 208 | 16.1 | 13.3 | 99.4 | 0.7 |
| sf 1.08 V 125 C | fo4 | 182 | 264 | 12.6 | 10.7 | 99.7 | 0.4 |
| sf 1.32 V -40 C | light | 88 | 139 | 13.4 | 13.0 | 99.6 | 0.4 |
| sf 1.32 V -40 C | fo4 | 115 | 175 | 10.5 | 10.7 | 99.7 | 0.3 |
| sf 1.32 V 125 C | light | 97 | 149 | 16.1 | 13.0 | 99.5 | 0.5 |
| sf 1.32 V 125 C | fo4 | 129 | 189 | 12.5 | 10.5 | 99.7 | 0.3 |
| fs 1.08 V -40 C | light | 125 | 245 | 12.0 | 15.3 | 99.4 | 0.6 |
| fs 1.08 V -40 C | fo4 | 172 | 296 | 8.9 | 12.9 | 99.6 | 0.4 |
| fs 1.08 V 125 C | light | 129 | 236 | 14.1 | 15.2 | 99.3 | 0.7 |
| fs 1.08 V 125 C | fo4 | 180 | 290 | 10.4 | 12.8 | 99.6 | 0.4 |
| fs 1.32 V -40 C | light | 83 | 154 | 12.3 | 14.7 | 99.6 | 0.4 |
| fs 1.32 V -40 C | fo4 | 115 | 188 | 9.2 | 12.4 | 99.8 | 0.3 |
| fs 1.32 V 125 C | light | 93 | 166 | 14.3 | 14.7 | 99.4 | 0.5 |
| fs 1.32 V 125 C | fo4 | 130 | 204 | 10.4 | 12.2 | 99.7 | 0.3 |

Every run passed, and DONE was within 0.1% of VDD of its new rail 0.9 ns after every edge. The worst push-out is 16.1% on the rise (sf 1.32 V 125 C, light, order b then a_n) and 15.5% on the fall (slow 1.08 V 125 C, light, order a_n and b_n). The push-out of the order b_n then a is not judged in any run, as described under the decks.

### Stall and retention of the later cells

| Deck | Corner | Worst low node (% VDD) | Worst high node (% VDD) |
|---|---|---|---|
| tg_hold | typ 1.20 V 125 C | b00y 0.147 | b00yn 99.95 |
| tg_hold | slow 1.08 V 125 C | b00y 0.147 | b00yn 99.95 |
| tg_hold | fast 1.32 V 125 C | b00y 0.176 | b00yn 99.95 |
| tg_hold | sf 1.08 V 125 C | b00y 0.169 | b00yn 99.95 |
| tg_hold | sf 1.32 V 125 C | b00y 0.160 | b00yn 99.96 |
| tg_hold | fs 1.08 V 125 C | b00y 0.152 | b00yn 99.94 |
| tg_hold | fs 1.32 V 125 C | b00y 0.134 | b00yn 99.94 |
| ac2p_hold | typ 1.20 V 125 C | xq1.qn 0.040 | xq0.qn 99.97 |
| ac2p_hold | slow 1.08 V 125 C | xq1.qn 0.062 | xq0.qn 99.99 |
| ac2p_hold | fast 1.32 V 125 C | xq1.qn 0.041 | xq0.qn 99.86 |
| ac2p_hold | sf 1.08 V 125 C | xq1.qn 0.075 | xq0.qn 99.99 |
| ac2p_hold | sf 1.32 V 125 C | xq1.qn 0.041 | xq0.qn 99.99 |
| ac2p_hold | fs 1.08 V 125 C | xq1.qn 0.046 | xq0.qn 99.91 |
| ac2p_hold | fs 1.32 V 125 C | xq1.qn 0.017 | xq0.qn 99.94 |
| cd2_hold | typ 1.20 V 125 C | xd1c.qn 0.203 | xd0d.qn 99.91 |
| cd2_hold | slow 1.08 V 125 C | xd1c.qn 0.385 | xd0d.qn 99.86 |
| cd2_hold | fast 1.32 V 125 C | xd1c.qn 0.126 | xd0d.qn 99.93 |
| cd2_hold | sf 1.08 V 125 C | xd1c.qn 0.342 | xd0d.qn 99.90 |
| cd2_hold | sf 1.32 V 125 C | xd1b.qn 0.129 | xd0d.qn 99.94 |
| cd2_hold | fs 1.08 V 125 C | xd1c.qn 0.302 | xd0d.qn 99.87 |
| cd2_hold | fs 1.32 V 125 C | xd1b.qn 0.124 | xd0d.qn 99.92 |

Every run passed. For gu_tgedcvsl_xor2 the worst low node is b00y, the low rail of the instance with the B pair first. For gu_cd2_x1 the worst low node is qn held by the footer on A (xd1c.qn) or on A_N (xd1b.qn), at most 0.385% of VDD (slow 1.08 V 125 C). With the plain keeper, MNK at L 2.0 um held it at 2.9 to 6.4%. The nodes of gu_ac2p_x1 stay within 0.14% of VDD of their rails.

The stall current is the mean supply current of each instance with its four input inverters. Each figure is the largest over the eight instances, and the instance is named.

| Corner | One pair at spacer (nA) | Both pairs at spacer (nA) |
|---|---|---|
| typ 1.20 V 125 C | a11 18.6 | a10 19.0 |
| slow 1.08 V 125 C | b01 2.8 | b01 3.0 |
| fast 1.32 V 125 C | a00 111.0 | b01 113.2 |
| sf 1.08 V 125 C | b01 29.6 | a00 32.8 |
| sf 1.32 V 125 C | b10 35.1 | a11 39.0 |
| fs 1.08 V 125 C | a01 18.4 | a11 15.6 |
| fs 1.32 V 125 C | a11 21.2 | b10 18.0 |

The rail-gated copy of the schematic, run once with the same deck, drew 37.4 uA (slow 1.08 V 125 C), 65.5 uA (typ 1.20 V 125 C) and 108.7 uA (fast 1.32 V 125 C) with the A pair at spacer and the B pair valid, in every instance with the A pair first, and failed every run. With both pairs at spacer it drew about as much as the cell (at most 113 nA).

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
| C-element rise | B rise to Q rise, A first | typ 1.20 V 25 C, light | 88.64 ps | 88.64 ps |
| C-element fall | B fall to Q fall, A first | typ 1.20 V 25 C, light | 98.27 ps | 98.27 ps |
| C-element push-out | rise and fall delays of both twins, A first | typ 1.20 V 25 C, light | 8.48%, 11.16% | 8.48%, 11.16% |
| DCVSL retention | every node from 5 ns, named low or high in the deck | typ 1.20 V 125 C | c00y 0.0197%, cspy 99.975% | c00y 0.0197%, cspy 99.975% |
| C-element retention | every node from 3 ns, named low or high in the deck | typ 1.20 V 125 C | xq1b.qn 0.0334%, xq0b.qn 99.973% | xq1b.qn 0.0334%, xq0b.qn 99.973% |
| TG evaluate delay | PRE rise to Y fall, code 00 (cycle 0) | typ 1.20 V 25 C, light | 70.07 ps | 70.07 ps |
| TG to 10% | PRE rise to Y at 10% of VDD, cycle 0 | typ 1.20 V 25 C, light | 154.67 ps | 154.67 ps |
| TG precharge | PRE fall to Y rise, cycle 0 | typ 1.20 V 25 C, light | 66.39 ps | 66.39 ps |
| TG to 90% | PRE fall to Y at 90% of VDD, cycle 0 | typ 1.20 V 25 C, light | 158.19 ps | 158.19 ps |
| DCVSL beside the TG cell | PRE rise to its Y fall, cycle 0 | typ 1.20 V 25 C, light | 112.91 ps | 112.91 ps |
| Setup, rising node | B rise to f at 90% of VDD, code 01 (cycle 1) | typ 1.20 V 25 C, light | 59.96 ps | 59.96 ps |
| Setup, falling node | B rise to fn at 10% of VDD, cycle 1 | typ 1.20 V 25 C, light | 40.08 ps | 40.08 ps |
| TG dip | minimum of Y, cycle 1, 1.0 to 2.5 ns into the cycle | typ 1.20 V 25 C, light | 8.4897% | 8.4898% |
| TG glitch | maximum of the kit inverter output on Y, same window | typ 1.20 V 25 C, light | 0.1315% | 0.1315% |
| TG push-out eval | evaluate delay of both twins, cycle 0 | typ 1.20 V 25 C, light | 12.05% | 12.05% |
| TG push-out precharge | precharge delay of both twins, cycle 0 | fs 1.08 V -40 C, fo4 | 20.36% | 20.36% |
| ac2p rise | P rise to Q rise, order a then p | typ 1.20 V 25 C, light | 77.61 ps | 77.61 ps |
| ac2p fall | A fall to Q fall with P high, same order | typ 1.20 V 25 C, light | 76.75 ps | 76.75 ps |
| ac2p level after the rise | Q 0.9 ns after P rises | typ 1.20 V 25 C, light | 100.000% | 100.000% |
| ac2p held low | maximum of Q while P falls, same order | typ 1.20 V 25 C, light | 0.1515% | 0.1515% |
| ac2p push-out | rise and fall delays of both twins, same order | typ 1.20 V 25 C, light | 9.89%, 18.16% | 9.89%, 18.16% |
| cd2 rise | B rise to DONE rise, order a_n then b | typ 1.20 V 25 C, light | 100.22 ps | 100.22 ps |
| cd2 fall | B fall to DONE fall, same order | typ 1.20 V 25 C, light | 181.37 ps | 181.37 ps |
| cd2 level after the rise | DONE 0.9 ns after B rises | typ 1.20 V 25 C, light | 99.99995% | 99.99992% |
| cd2 held high | minimum of DONE while A_N falls, same order | typ 1.20 V 25 C, light | 99.8148% | 99.8148% |
| cd2 push-out | rise and fall delays of both twins, same order | typ 1.20 V 25 C, light | 2.47%, 8.10% | 2.47%, 8.10% |
| TG retention | every node from 5 ns, named low or high in the deck | typ 1.20 V 125 C | b00y 0.1473%, b00yn 99.948% | b00y 0.1473%, b00yn 99.948% |
| Stall current | mean supply current of a00, one pair and both pairs at spacer | typ 1.20 V 125 C | 18.62 nA, 19.04 nA | 18.62 nA, 19.04 nA |
| ac2p retention | every node from 3 ns | typ 1.20 V 125 C | xq1.qn 0.0401%, xq0.qn 99.971% | xq1.qn 0.0401%, xq0.qn 99.971% |
| cd2 retention | every node from 3 ns | typ 1.20 V 125 C | xd1c.qn 0.2031%, xd0d.qn 99.911% | xd1c.qn 0.2031%, xd0d.qn 99.912% |

The hold decks give the level that each node must hold in the name of its `meas`, so a swapped rail in the runner finds no matching measurement. The `meas` minimum and maximum only look at samples inside the window, while the runner interpolates the window ends. Because the step at the start of a hold window can be 0.5 ns, the hold decks also take each node's value at the start. Without it, the worst low of the first C-element at typ read 0.153% against the runner's 0.214%.

We repeated the 124 nominal runs (dcvsl, c2 and hold) with these checks in 284 s on four workers. Every check passed and every table row came out unchanged. The mismatch runs were not repeated.

The later decks are checked in the same way. Current has a tolerance of 2% (at least 1 pA), and its sign is part of the check, because the runner takes the supply current as the negative of the source current. Spread is computed from the evaluate delays and has no check of its own. In the final run of tg, ac2p and cd2, every check passed in every run.

## Open points

- The falling DCVSL rail has a slow tail. It reaches 10% of VDD about 2.2 times later than 50%, because the four-high stack is resistive near the end of the swing. A next stage reads the rail through a kit inverter, so the 50% figure is the one that matters for it.
- The delay and contention runs cover 50 ps input ramps only. Leakage, supply steps and the fast corner at 125 C for delay were not run. The fast corner at 125 C appears only in the retention rows.
- Mismatch is the kit's local mismatch on top of the corner models, with 20 or 10 fixed seeds. It is not a full statistical run.
- Both C-elements now have keepers that the inputs switch off, so neither stack meets a keeper on its overturning edge (see their sections). A scratch run of `sim/sizing/run.py c2 cd2 hold` with an input-gated MNK in both CDLs (109 runs, not committed) showed that a long MNK is worse in that arrangement (30.3% and 53.6% at L 1.0 and 2.0 um), because of its gate coupling, so every keeper device is at L 0.13 um.
- The push-out of the gu_cd2_x1 order b_n then a is not judged, because its keeper-less twin has no settled qn to start from. The full cell's levels in that order are judged.
- The spread of the gu_tgedcvsl_xor2 evaluate delay is 10.3% at typ and light load, and 6.6% at fo4. The matched-delay study asks for under 10% at typ, over three functions, on the extracted netlists.
- f and fn float whenever A is at spacer, and the tree's gate capacitance moves them. We read the waveform files of the final tg_eval runs with a scratch script, so these figures have no second measurement. The floating node reached 1.74 V at fs 1.32 V -40 C (0.42 V above VDD) after PRE fell, and the lowest was -0.09 V. After PRE rises, the high one of f and fn fell to 85.5% of VDD at fs 1.32 V 125 C. The kit's gate-voltage limits were not checked against the 1.74 V.
- In a long stall with the A pair at spacer, f and fn leak towards the valid B rail. In a probe of the stall deck at sf 1.32 V 125 C both reached about 1.26 V within 10 us, so both tree NMOS conduct, and the rails still held because the cross-coupled NMOS under the high rail is off. In that probe, a first version of the deck with a 50 ns ramp on the second pair flipped both rails of one instance in a single 3 ns step at 50 us. The same deck with a 1 ns step limit, or with the intended 50 ps ramp, held the rails, so we took the flip for a numerical effect of the long step and corrected the ramp. The deck keeps its 20 ns step limit, and a flip would show as a retention failure.
- The stall bound of 1 uA is our own choice (see Stall deck). The stall with PRE low was not run.
- No mismatch runs were made for the three later cells.
- Every figure here must be redone on the extracted netlists.

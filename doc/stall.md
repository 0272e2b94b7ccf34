# Stall and evaluate delay of the dynamic gates

A self-timed stage can stop in any state for any time, so both dynamic gates are run through the states that a pipeline stage passes through and held in each for 100 us. The bench is `benches/stall.py`, run by `signoff` on the extracted netlists as `stall_xor2` and `stall_tgxor2`.

## Stall bench

One deck holds eight copies of the gate, the four codes with the A pair or the B pair moving first. Each copy goes through six states, each held for 100 us:

1. the first pair valid, PRE low
2. the code, PRE low
3. PRE high on the code
4. the first pair back to spacer, PRE high
5. both pairs at spacer, PRE high
6. PRE low again

Over the eight copies every partly valid input state occurs with PRE low and with PRE high. Every input rail is driven by a kit sg13g2_inv_1, and each rail of the gate drives one. The gate and its four input inverters share a supply of their own, and that supply's current is the one counted. The deck uses Gear integration, because trapezoidal integration with microsecond steps rang by about 2 uA on the supply current of a lone kit inverter whose leakage is 45 pA.

| Figure | Definition |
|---|---|
| `retention_pct` | greatest distance of Y or Y_N from its level, from 10 ns after each edge to the next (% of VDD) |
| `stall_current_na` | greatest supply current of a copy over the last 10 us of each state (nA) |

The floating tree nodes recharge for several microseconds after an edge, so the current is read at the end of each state, where only leakage is left.

## Stall current bound

The bound of 1 uA separates leakage from a supply path through a transmission-gate block. In gu_tgedcvsl_xor2 every TG PMOS takes its gate from a local inverter on A or A_N, so with A at spacer every transmission gate is off and f and fn keep their charge. A test netlist in which the TG PMOS gates are the input rails themselves (`tests/cases/benches/tgedcvsl_rail_gated.spice`) joins B to B_N through the block in that state. It draws 36.9 uA at ss 1.08 V -40 C, its weakest point, and `tests/test_stall_evaluate.py` requires it to exceed the bound, while the real schematic stays under it.

## Results

From `.ci/run` on b485d1c, at tt, ss, sf and fs, each at 1.08 and 1.32 V and at 25 and 125 C:

| Row | Cell | Worst | Where | Bound |
|---|---|---|---|---|
| retention | gu_dcvsl_xor2 | 0.038% | sf 1.08 V 125 C | at most 10% |
| retention_tg | gu_tgedcvsl_xor2 | 0.019% | sf 1.08 V 125 C | at most 10% |
| stall_current | gu_dcvsl_xor2 | 37.7 nA | sf 1.32 V 125 C | at most 1000 nA |
| stall_current_tg | gu_tgedcvsl_xor2 | 39.0 nA | sf 1.32 V 125 C | at most 1000 nA |

The fast corner is not configured yet, so the leakage and retention runs at ff 1.32 V 125 C, where leakage is highest, are still open (`sow:spec:retention`, `sow:spec:stall_current`). A direct run of the bench on the schematic of gu_dcvsl_xor2 at that point, made while the bench was written, gave 123 nA.

## Evaluate delay at the FO4 load

`benches/evaluate.py` (bench `evaluate`) runs both XOR2 gates side by side on the same inputs. Each rail carries a kit sg13g2_inv_1 and 8 fF, about 12 fF in all, and the code is set up 1 ns before PRE rises. The delay runs from PRE rising to the falling rail, both at 50%, over the four codes after every previous code.

| Point | gu_dcvsl_xor2 worst (mean) | gu_tgedcvsl_xor2 worst (mean) | Ratio of worst delays |
|---|---|---|---|
| typ 1.20 V 25 C | 192.3 ps (189.8 ps) | 126.0 ps (121.3 ps) | 1.53 |
| slow 1.08 V 125 C | 309.7 ps (304.6 ps) | 198.2 ps (192.3 ps) | 1.56 |

These come from `signoff sim signoff/gudrel.toml evaluate` with `--at vdd=1.2 --at temp=25` at typ and `--at vdd=1.08 --at temp=125` at slow, on b485d1c. The spec row `evaluate_delay` holds the ratio at least 1, after the first reference paper ("On Improving the Performance of Dynamic DCVSL Circuits", section 4.1 and Table 1), which reports the TG-EDCVSL gates as the fastest of its styles. Over the sixteen points of `.ci/run` the ratio was 1.50 to 1.57.

The TG-EDCVSL tree is three devices high against four, and its foot is 1.5 um in two fingers against 0.74 um. Its setup is not in this delay: f and fn must settle before PRE rises, which took at most 91 ps in the schematic runs of the sizing note.

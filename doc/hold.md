# Hold of the handshake cells

A handshake output can stall for any time, and in some input states of gu_c2_x1, gu_ac2p_x1 and gu_cd2_x1 only the keeper holds it. We walk each cell through a legal handshake into every such state, from each output level that reaches it, and hold every state for 100 us. The bench is `benches/hold.py`, run by `signoff` on the extracted netlists as `hold_c2`, `hold_ac2p` and `hold_cd2` at 1.08 and 1.32 V, 125 C, on every corner.

## Bench

The inputs come from kit sg13g2_inv_1 inverters and the output drives one. The level expected in each state follows from the cell's function, and a state in which the inputs force nothing keeps the level of the state before it. A walk in which an input changes before the output has answered it is refused. Every walk is one copy of the cell in the same deck.

| Cell | Held on the keeper | Walks |
|---|---|---|
| gu_c2_x1 | (A, B) = (1, 0) and (0, 1), Q low from 00 and Q high from 11 | 00, 10, 11, 01, 00 and 00, 01, 11, 10, 00 |
| gu_ac2p_x1 | (A, P) = (1, 0), Q low after A rose alone and Q high after P fell | 00, 10, 11, 10, 00 |
| gu_cd2_x1 | one bit valid at 0 or 1 with the other at spacer, DONE low from all spacer and DONE high after the other bit returned | spacer, first bit, code, second bit alone, spacer, for the four codes with A or B first |

| Figure | Definition |
|---|---|
| `hold_pct` | greatest distance of Q or DONE from its level, from 10 ns after each edge to the end of the state (% of VDD) |
| `hold_qn_pct` | the same for the keeper node qn, probed by its extracted name |

The driven states between the held ones are judged too. Rows `hold_c2`, `hold_ac2p` and `hold_cd2` bound `hold_pct` to 10%, the level to which the retention row holds a rail. The qn rows are stretch rows, because the next stage sees only the output and the output inverter hides a partial droop of qn. They show a keeper that weakens before the output moves.

The deck uses Gear integration with steps of up to 1 us. With trapezoidal integration the held nodes rang by up to 0.3% of VDD after each edge (gu_c2_x1, ff 1.32 V 125 C), against 0.0014% with Gear. With its keeper switched off, Q of gu_c2_x1 held high at (A, B) = (0, 1) falls to VSS at ff 1.32 V 125 C, and `tests/test_hold.py` compares that case with a second deck. The keeper-less cell of de9e2c6 lost Q low at (1, 0) instead. The twin of the redrawn cell keeps Q low there for the 100 us at this corner (0.007% of VDD, qn 6.8%), from the leakage of the devices that stay in place, so that state no longer shows a missing keeper.

## Results

Every corner at 1.08 and 1.32 V and 125 C, 30 runs of `signoff sim signoff/gudrel.toml BENCH --corner CORNER --at vdd=VDD --at temp=125` on a125f40, with the cells of de9e2c6:

| Bench | `hold_pct` worst | Where | `hold_qn_pct` worst | Where | Time per run |
|---|---|---|---|---|---|
| hold_c2 | 0.0018% | ff 1.08 V, A first, A 1, B 0, Q low | 0.23% | same | 4.7 to 5.4 s |
| hold_ac2p | 0.0018% | ff 1.08 V, A 1, P 0, Q low | 0.22% | same | 4.4 to 5.3 s |
| hold_cd2 | 0.0037% | slow 1.08 V, code 10, B first, A 1, B spacer, DONE high | 0.30% | ff 1.08 V, code 00, A first, A 0, B spacer, DONE low | 8.0 to 9.5 s |

The times are wall times of one `signoff sim` call with three benches running at once. All three rows pass at every point, with a margin of more than three orders of magnitude on the output.

With the input-gated keepers of gu_c2_x1 and gu_cd2_x1 (`signoff run signoff/gudrel.toml` on 9eb66ff, every corner at 1.08 and 1.32 V, 125 C), the worst `hold_pct` is 0.0016% for gu_c2_x1, 0.0018% for gu_ac2p_x1 and 0.0017% for gu_cd2_x1, all at ff 1.08 V. The worst `hold_qn_pct` is 0.012%, 0.22% and 0.023% (gu_cd2_x1 at slow 1.08 V).

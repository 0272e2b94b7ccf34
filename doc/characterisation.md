# Characterisation

We characterise every cell on the netlist that `signoff extract` writes, with the kit's lv models through its
`.spiceinit`, so the Liberty describes the same circuit that the sign-off simulates. `make lib` runs
`python -m gudrel.char` at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C) and writes
`build/lib/gudrel_typ_1p20V_25C.lib` and `build/lib/gudrel_slow_1p08V_125C.lib`. `make views` copies them to
`lib/`, and `make verilog` takes the specify values of `verilog/gudrel.v` from the committed files.

## Delay grid

Delays are taken at 50% of VDD and slews from 20 to 80%, as in the kit's library. Every input edge is a straight
ramp whose 20 to 80% time is the table's slew, so the ramp lasts slew / 0.6, which is also how `signoff` drives
its arcs. The grid is five slews by five loads:

| Index | Values |
|---|---|
| input slew (ns) | 0.01, 0.03, 0.08, 0.2, 0.5 |
| load (pF) | 0.001, 0.004, 0.012, 0.03, 0.06 |

The loads cover the kit's FO4 load of about 12 fF, and the slews cover what kit inverters give in a block.

Each cell has a short list of input vectors (`gudrel/char/spec.py`). A vector starts from a DC state and
moves its inputs one step at a time. A step that shows an arc moves exactly that arc's pin, with the grid's
slew, and every other step moves with a 50 ps slew. One transient per vector and grid point gives every arc,
slew and energy that the vector shows, on both rails. Where several side states show the same arc, the table
takes the slowest at each point, with that state's slew and energy. This is the rule that `signoff`'s arcs check
applies.

| Cell | Vectors | Arcs |
|---|---|---|
| gu_c2_x1 | 2 | A and B to Q, rise and fall |
| gu_ac2p_x1 | 2 | A and P to Q rise, A to Q fall from both side states |
| gu_cd2_x1 | 8 | each input to DONE rise from both side states, and fall |
| gu_dcvsl_xor2 | 12, and one for pin charges | PRE to the falling rail, both edges, for 4 codes; each data pin to its rail, fall |
| gu_tgedcvsl_xor2 | 4, and one for pin charges | PRE to the falling rail, both edges, for 4 codes |

The internal energy of an arc is the supply energy over its step, less VDD times the mean supply current over
the last tenth of the step times the step's length, taken as the leakage of the state it ends in, and less
C·VDD² of the load when the output rises. Where the cell is still settling then (gu_dcvsl_xor2 at slow), this
leaves out part of the arc's energy. Pin capacitance is the charge that each edge of the pin
draws at slew 0.08 ns and load 0.012 pF, over VDD, averaged over every vector that moves the pin. Leakage is
taken for three to six states of each cell after a 100 us hold, once the stack nodes have settled, and the
cell's leakage is their mean.

The dynamic gates have arcs from PRE. gu_dcvsl_xor2 also has data arcs, since its data may arrive after PRE
rises and then moves its rail. gu_tgedcvsl_xor2 has none, because its code must be valid before PRE rises.

## Setup and hold

Data pins of both dynamic gates have a setup to PRE rising. The pins of gu_tgedcvsl_xor2 also have a hold,
since its transmission gates follow the data while it evaluates. Each constraint is found on a 3 by 3 grid of
PRE slew and data slew (0.01, 0.08 and 0.5 ns).

A trial puts each rail on an extracted sg13g2_inv_1 plus 1 fF, which the Liberty header also states. It is
judged against a reference run whose data arrives 2 ns before PRE rises (for a hold, leaves 2 ns after it).
A trial passes when the glitch at the inverter on the rail that stays high is within 5% of VDD of the
reference's, and the falling rail's delay from PRE grows by at most 10%. A rail that does not fall in the
window fails the trial.

### How a trial starts

In a pipeline a gate has always evaluated a token before its data arrives, and its inner nets hold what that
token left. In gu_tgedcvsl_xor2 the local inverters turn every transmission gate off while the A pair is at
spacer, so f and fn float. When the B pair returns first, with A still valid, both are pulled low. When the
A pair returns first, they keep the previous code. An arriving A must then charge the net that has to rise
through one NMOS before its inverter opens the PMOS. At the centre of the table at typ, the least setup of A
that passes is 79 ps after the opposite code, against 32 ps from a DC operating point, where both nets sit
near 1.1 V.

Every trial therefore starts after a previous token. For each code that holds the pin, the starts are:

- a previous token of the same code, or of the code with the pin's bit inverted;
- its pairs returning to spacer with the pin's pair first, or the other pair first;
- then PRE falling, the other pair taking its new code and, for a hold, the pin's pair following;
- the trial 2 ns after that last edge, or after a stall of 100 us, over which the floating nets drift.

That gives eight starts a code and 16 a pin. Both kinds bind somewhere. The setup of A of gu_tgedcvsl_xor2
is set by the opposite code with the A pair first and no stall, and its B setups mostly by the stalled starts.

The history of every start runs once per pin and corner, with 50 ps edges 2 ns apart, and the volts on the
cell's inner nets and outputs are read at its end. Each start then has its own ngspice, whose operating
point holds those nets at those volts (`.ic`), so the trial's first edge finds the charge that the history
left. `tests/test_char_crosscheck.py` compares such a start with the same previous token run inline in the
trial's transient (A of gu_tgedcvsl_xor2 at typ, the opposite code with the A pair first): the falling
rail's delay must agree within 2%.

### Search

The search runs between -0.3 ns and the reference's 2 ns, and a trial passes only if every start passes.
The first point is bisected over that whole range, and every later point starts from a bracket of ±15 ps
around a seed from the points already found, which is widened threefold while it misses. The search stops
at 10 ps, and the value is the passing end.

The bisection runs on the start that failed last at the previous point. Every other start is then tried at
the value found, and any that fails there joins the bisection, which goes on above that value. The value is
therefore the one that a bisection over all 16 starts gives. A pin that passes even at
-0.3 ns is given -0.3 ns. This happens for the hold of A and A_N of gu_tgedcvsl_xor2 at most points, because
its local inverters turn every transmission gate off when the A pair returns to spacer, and f and fn then
keep their charge.

## Runner

The jobs are the vectors, one leakage group and one constraint group per pin and kind, for every cell and
corner. A pool of workers runs them, each in its own folder under `build/char/`. Each job drives one ngspice
in pipe mode, single-threaded, and feeds it one point at a time. After each transient ngspice writes the
point's waveforms and destroys the plot. The runner measures that file, deletes it, and writes the point's
record with a status to `records.jsonl`. The run fails, and writes no Liberty, when any of these holds:

- ngspice prints an error, ends early or exits non-zero;
- a point has no record, a record twice, a failed status, a missing figure or a value that is not a number;
- an edge has not settled within 10% of its rail by the end of its window, or has no crossing in it;
- a worker reaches more than 100 MB resident.

The time given to each step is the only limit, and it is a count of settling time per femtofarad. No clock
limits a run. `make lib` prints its run count, wall time and the largest worker's memory.

## Cost

`.ci/run` on a clean clone of 9ae3337, pinned to two cores, printed `runs: 8521 in 94 groups on 2 workers,
906 s, largest worker 75 MB resident` in its lib step, which took 910 s. The job times of that run, read from
the run folders to the second, add up to 1808 s:

| Cell | Delay grid and pins (s) | Setup and hold (s) | Leakage (s) |
|---|---|---|---|
| gu_c2_x1 | 17 | | 1 |
| gu_ac2p_x1 | 8 | | 1 |
| gu_cd2_x1 | 78 | | 2 |
| gu_dcvsl_xor2 | 98 | 377 | 1 |
| gu_tgedcvsl_xor2 | 53 | 1172 | 2 |

The setup and hold searches take 86% of the time. A run simulates one start and costs about 0.2 s, and a
grid point takes five to six runs on the binding start once seeded, plus one run of each other start at the
value found, and each PRE slew a reference run of every start. Before the trials started after a previous
token, with one instance per code and a DC start, the same step took 287 s (on 68ef530). A setup step waits
2 ns but does not grow with the load, the grid and the trials run with trtol = 1, and the trials use the
trapezoidal rule, all to keep the runs short.

For ten cells at three corners we project about 115 min on two cores, against the 20 min that the
architecture's budget table sets. The estimate takes each further dynamic XOR2 or AND2 at the cost of
gu_tgedcvsl_xor2, gu_tgedcvsl_xor3 at three times that (six data pins, four codes a pin), and the mutex
at that of a C-element. The constraint searches must become cheaper before those cells are added.

## Checks

`signoff`'s arcs check re-simulates one point of each delay and slew table, the pin capacitances, three leakage
states and the energies at one point. The other figures are checked by `tests/test_char_crosscheck.py`, which
uses its own decks and solver settings:

| Figure | Check | Agreement on the typ Liberty |
|---|---|---|
| setup of B of gu_tgedcvsl_xor2 at PRE slew 0.5 ns, data 0.01 ns | data 15 ps earlier passes and 40 ps later fails, both codes, each after two previous tokens | as required |
| setup of A of gu_tgedcvsl_xor2 at PRE and data slew 0.08 ns | the same | as required |
| setup of A of gu_dcvsl_xor2 at PRE slew 0.01 ns, data 0.5 ns | the same, 89 ps later | as required |
| start of a trial from its history's volts, A of gu_tgedcvsl_xor2 | the same previous token run inline | 0.6% delay with 2 ns of setup, 0.2% with 50 ps |
| gu_cd2_x1 A to DONE rise, slew 0.5 ns, 60 fF | own `.meas` | 0.0% delay, 0.1% slew |
| gu_c2_x1 B to Q rise energy, slew 0.03 ns, 30 fF | own `.meas integ` less C·V² | 1.0% |
| gu_c2_x1 leakage with A low, B and Q high | `.op` with `.nodeset` | 0.0% |
| OpenSTA between grid points, slew 0.14 ns, 20 fF | direct run | 1.1% delay, 0.4% slew |

The agreement column comes from a run of the cross-check tests on an earlier Liberty of 2026-12-20, made
with a 5 ps search step, except for the setup rows, which `make test` ran on the Liberty of a1576c8, and the
start row, read from one run of the test's two simulations on that commit. The committed Liberty passes the same tests in `make test`, which print no figures. The unit tests (`tests/test_char_units.py`) hold the record checks, the constraint criterion just
past each limit, the search, and a fake ngspice that fails in each way listed above. `tests/test_char_make.py`
runs `make lib` on gu_c2_x1 with its settling time cut to 0.27 of the usual, where exactly one point (the B fall
at the fastest slew and lightest load at slow) has not settled, and the run must fail. At 0.28 it passes.

## Open points

- The Liberty function of a dynamic gate is combinational, so it cannot show that the gate holds its rails
  when the inputs return to spacer with PRE high. The Verilog model holds them.
- The fast corner has no Liberty yet (`sow:corner:fast`).
- The cross-checks cover typ only.
- A setup trial raises the data pin from spacer (both rails low), as the pipeline does. For gu_tgedcvsl_xor2
  that state lies outside the legal expression that `signoff` uses for logic, so `signoff` cannot re-simulate
  these trials, and it re-simulates no setup or hold of either gate. The spec rows `setup_history_pushout`
  and `setup_history_glitch` re-simulate the setup of A and A_N of gu_tgedcvsl_xor2 at the centre of the
  table, at typ and slow, after two previous tokens run inline.
- The starts cover a previous token of two codes, two return orders and two gaps (2 ns and 100 us). Other
  orders of the new code's arrival and other gaps are not simulated.
- The hold of A and A_N of gu_tgedcvsl_xor2 is the search floor at most points, a bound and not a boundary.
- ngspice is waited for without a time-out, by the rule that limits are counts. A hung ngspice would stall its
  group.

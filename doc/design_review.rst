Design review
=============

Every Gudrel stage is precharged and evaluated by a Muller pipeline controller and timed by completion
detection, so most faults found in the architecture lose, double or corrupt tokens rather than slow them down.
Rows 1 to 14 are the findings of *Design review of the architecture*, and rows S1 to S4 are the cases of
*Cases from a second review of the plan*. Rows E1 to E7 are the cases that a review of the drawn gu_dcvsl_xor2
and gu_c2_x1 found on their extracted netlists and in a small routed test block, as filed in the issue *Repair:
gu_dcvsl_xor2 after extraction*. Rows K1 to K6 are the cases found by running the landed cells of f696e49 on the
netlists that ``signoff extract`` writes, as filed in the issue *Repair: handshake keepers and the locked
specification*. The design was changed for every one of them.

Where a test or run does not exist yet, its row says so and gives the key of its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
   * - 1
     - gu_edcvsl_xor2 sees spacer at PRE rising. Y_N then falls by itself (146 ps at typ, 226 ps at slow),
       and A = B = 1 arriving 75 to 200 ps later leaves a wrong code. The architecture had counted EDCVSL among the
       monotonic gates.
     - serious
     - EDCVSL and EDCVSL-LCT are timed like TG-EDCVSL. A valid code must be present before the evaluate edge
       (legal expression ``(A ^ A_N) & (B ^ B_N)``), Liberty carries setup and hold of both data edges to PRE
       rising and no data arcs, and the controller raises PRE only on valid inputs.
     - Sign-off logic and arcs of both cells at typ and slow, and a bench that sweeps data arrival after PRE
       rising and must flag every arrival inside the setup. Not built yet: the cells
       (``sow:cell:gu_edcvsl_xor2``, ``sow:cell:gu_edcvsl_lct_xor2``), the arcs (``gudrel:arcs``) and
       the sweep (``sow:spec:setup_sweep``).
   * - 2
     - A Dy-DCVSL rail held by one feedback device drifts during a stall at slow, 125 C. With PMOS only, the
       low rail passes 10% of VDD after 4.5 us. With NMOS only, the both-high state drops below 90% after
       33 us. The token is lost.
     - serious
     - Each rail of every dynamic gate has a weak feedback inverter pair (staticizer). It must lose to the tree
       at slow and to the precharge PMOS at fast.
     - The staticizers are drawn on both rails of gu_dcvsl_xor2 and gu_tgedcvsl_xor2 and are in their CDLs, so
       lvs compares them. The fault that cuts the keeper node of the shared rail core must fail lvs. Spec rows
       ``retention`` and ``retention_tg`` (100 us stall in each of six pipeline states, tt, ss, sf and fs at
       1.08 and 1.32 V, 25 and 125 C) give at most 0.038% of VDD, and the contention rows of both gates pass
       (``doc/stall.md``). Not built yet: the fast corner's 125 C runs (``sow:spec:retention``, waiting for
       ``sow:corner:fast``).
   * - 3
     - With gu_ac2p_x1 driving PRE (P on input valid, A on next stage empty), the next stage takes token T and
       precharges while the source still holds T, and the stage evaluates T a second time. The window is
       about 1 ns, so a source that holds its code for 2 ns doubles every token.
     - serious
     - PRE_i is the gu_c2_x1 of delayed valid_i and not DONE_i+1 (a Muller pipeline). gu_ac2p_x1 is used only
       for the rising-only matched delay.
     - Icarus and ngspice block simulations with the source's return-to-zero delay swept from 0.1 to 10 ns,
       where the tokens out must equal the tokens in, value for value. Not built yet:
       ``sow:block:icarus_tokens``, ``sow:block:ngspice_tokens``.
   * - 4
     - Every stage sees its inputs go back to spacer while PRE is still high. In a TG block, A = A_N = 0 turns
       on both TG PMOS and joins B to B_N, so current flows between the upstream inverters. A Verilog model
       written as Y = !(PRE & f) returns to spacer early, and Icarus loses tokens that the silicon keeps.
     - serious
     - The architecture states this sequence. After its outputs separate, a dynamic gate holds its result through the
       cross-coupled NMOS and the staticizers, no TG block may form a supply path in that input state, and the
       Verilog models hold their outputs as UDPs.
     - Every central cell has a UDP model that holds its outputs, and ``tests/test_verilog.py`` has faults
       that make the dynamic gates' models combinational, which their benches must find. gu_tgedcvsl_xor2
       drives its TG PMOS from local inverters on A and A_N, so every transmission gate is off at spacer. Spec
       rows ``stall_current`` and ``stall_current_tg`` bound the supply current of each gate and its kit input
       inverters to 1 uA in every stalled state (worst 39.0 nA), and a test netlist with rail-gated TG PMOS
       draws 36.9 uA. Not built yet: the Icarus token check (``sow:block:icarus_tokens``,
       ``sow:fault:combinational_model``).
   * - 5
     - Timing-driven global placement calls remove_buffers. On a chain of inv, buf_1, buf_1, dlygate4sd3_1 and
       inv it removed three buffers. The matched delay is gone from the routed block, and the routed check
       does not notice because GDS and database agree.
     - serious
     - Every instance and net is set dont_touch before global placement, ports are not buffered, and the
       repair steps are skipped.
     - A project check compares the routed netlist with the hand netlist instance by instance (fill aside),
       and a fault that drops dont_touch must fail it. Not built yet: ``gudrel:routed``,
       ``sow:block:netlist_compare``, ``sow:fault:dont_touch``.
   * - 6
     - At power-up every C-element is in its hold state, so PRE comes up at random. An EDCVSL stage emits a
       phantom token, a TG stage evaluates with F and F_N both near 1 V, and the UDPs in Icarus stay at x.
     - serious
     - A RESET_N port clears every C-element through kit AND gates on its inputs, so every PRE and DONE starts
       low. The models start from the same cleared state as the silicon.
     - Icarus and ngspice block simulations that start with each C-element at 1 and at x, then reset, and
       must then give exactly the tokens sent. Not built yet: ``sow:block:icarus_tokens``,
       ``sow:block:ngspice_tokens``.
   * - 7
     - The template script as first planned fails on the installed kit. The lower NWell edge is at 1.75 um
       in 72 of 84 cells and between 1.595 and 1.74 um in the other 12, pSD varies in the same way, and the
       VSS rail polygon is merged with other Metal1.
     - serious
     - Edges are measured at the cell sides over a named reference set of the cells that the block abuts.
       The rail is taken from a strip at the cell edge, and the spread over all kit cells is recorded.
     - Unit tests of ``tools/measure_template.py``. It must pass on the installed kit, fail on a copy with one
       reference cell's side edge moved, and fail when the GDS is missing.
   * - 8
     - Characterisation as first planned needs about 17,000 constraint runs and 1,800 delay runs per corner,
       roughly 190 min on two cores against a 15 min slot.
     - serious
     - One transient per input vector and grid point gives every arc of both rails. Constraints use a 3 by 3
       grid with seeded bisection, and the budget is re-based on measured costs.
     - ``make lib`` prints its run count, wall time and largest worker's memory, and ``.ci/run`` prints the
       time of each step, the characterisation among them. The measured cost is in *Characterisation*
       (section Cost).
   * - 9
     - A setup trial judged by the steady rail staying above 90% of VDD never passes at light load. With data
       settled 700 ps early, charge sharing alone dips that rail by 13.7% at 1 fF and 10.5% at 3 fF (typ).
     - serious
     - A trial is judged against a run with a long setup. The glitch at a kit inverter on the steady rail
       must be within 5% of VDD of that run, and the delay may grow by at most 10%. The constraint load is
       stated in the Liberty header, and charge sharing is bounded by a spec row of its own.
     - ``tests/test_char_units.py`` judges trials just inside and just past each limit, and
       ``tests/test_char_crosscheck.py`` checks two setups of the Liberty with its own decks. The reference
       run is the ceiling of every search and must pass as a trial. The charge-sharing rows are built for the
       drawn gates; still open for the others: ``sow:spec:charge_sharing``.
   * - 10
     - An ngspice ``meas`` whose crossing falls outside its window prints "failed", ngspice exits 0, and the
       vector keeps its previous value. The slowest slew with the largest load at slow hits this, as does
       every failing bisection probe.
     - moderate
     - Each point writes its own record with a status. The runner fails on a missing or non-numeric record or
       a failed measurement, and bisection counts a missing delay as a fail.
     - ``tests/test_char_make.py`` cuts the settling time of gu_c2_x1 until exactly one point has not
       settled, and ``make lib`` must fail; just past that it passes. A fake ngspice in
       ``tests/test_char_units.py`` fails each record check.
   * - 11
     - ngspice keeps every transient plot in memory, 1.45 MB per run and about 8.7 GB for one XOR3
       constraint group in a single process.
     - moderate
     - Each plot is destroyed once it has been measured, and the runner prints the resident memory of its
       largest worker.
     - ``make lib`` prints that figure, and fails when a worker passes 100 MB; each worker stays near
       26 MB.
   * - 12
     - The installed flow's track script lays Metal2 at a 0.42 um pitch instead of the technology LEF's
       0.48 um, so a pin one track wide lands on a track at only one placement in seven.
     - moderate
     - The block has its own track file with vertical Metal2 at 0.48 um from the row origin, and each pin's
       Metal1 covers an on-track Via1 landing.
     - Detailed routing of the block with every cell must report no pin-access failure. Not built yet:
       ``gudrel:routed``.
   * - 13
     - If the next stage takes its true rail from the inverter on Y, it reads gu_tgedcvsl_and2 with A = B = 1
       as false, because Y_N is the rail that falls when the function is true. The handshakes still
       complete, so only a value check shows the error.
     - moderate
     - The architecture and the datasheets state that the true rail is the inverter on Y_N.
     - The block simulations compare every output token with an independent reference model, and a patch
       that uncrosses one rail pair must fail them. Not built yet: ``sow:block:icarus_tokens``,
       ``sow:fault:uncrossed_pair``, and the cell as ``sow:cell:gu_tgedcvsl_and2``.
   * - 14
     - The worst leakage corner was missing. At fast, 1.32 V and 125 C, off-state leakage is about 40 times
       that at slow, 125 C (NMOS 7.1 against 0.18 nA/um).
     - moderate
     - The fast corner also carries 125 C runs of the leakage and retention rows.
     - The retention row and the leakage table at fast, 125 C. Not built yet: ``sow:spec:retention``,
       ``sow:study:leakage``.
   * - S1
     - The corner set has no skewed MOS corner. The staticizer PMOS fights a four-high NMOS stack in
       gu_dcvsl_xor2 and is strongest against it at slow NMOS with fast PMOS, while the precharge PMOS against
       the staticizer NMOS is worst at slow PMOS with fast NMOS. A staticizer that passes at typ, slow and
       fast can then hold a rail high on a skewed die, and the pipeline deadlocks. The C-element keepers had
       no contention row.
     - serious
     - The contention, EDCVSL race and charge-sharing rows are also run at the two skewed MOS corners (sf and
       fs), and the C-element cells get contention rows of their own.
     - Schematic runs of *Device sizing of gu_dcvsl_xor2 and gu_c2_x1* at sf and fs, 1.08 and 1.32 V,
       -40 and 125 C, with 20 mismatch seeds at the worst points. The weak PMOS always loses to the tree
       (worst push-out of the evaluate delay 19.2%, 20.6% with mismatch, sf 1.08 V -40 C), the precharge PMOS
       always wins (9.1%, 10.4% with mismatch, fs 1.08 V -40 C) and the C-element stacks overwrite the
       keeper at every point (fall push-out up to 42.3%, 44.5% with mismatch, fs 1.08 V -40 C). On the
       extracted netlists the contention rows hold for gu_dcvsl_xor2, gu_tgedcvsl_xor2 and gu_ac2p_x1. The
       C-element misses of gu_c2_x1 and gu_cd2_x1 with plain keepers are rows K1 to K3, and both cells now
       have keepers that the inputs switch off. Still open: ``sow:spec:contention`` (mismatch samples),
       ``sow:spec:edcvsl_race``, ``sow:spec:charge_sharing``.
   * - S2
     - DONE_i+1 can be read as the detector on stage i+1's inputs, which are stage i's own outputs. Stage 4
       then precharges once its inputs are spacer and its outputs valid, and with the sink busy for 10 ns its
       token is lost. Block runs with a fast sink and only the return-to-zero delay swept do not show this.
     - serious
     - Stage i is released into precharge only after stage i+1 has taken the token. The acknowledge into
       the controller of stage i is therefore completion of stage i+1's outputs, and the last stage uses the
       sink's acknowledge.
     - Block simulations with the sink stalled for random times. Not built yet:
       ``sow:block:icarus_tokens``.
   * - S3
     - In gu_tgedcvsl_xor2 with A at spacer and B valid, both TG PMOS conduct and short B to B_N. The stall
       bench only stalls after both pairs are spacer and never plays B arriving long before A. With ideal
       sources the short does not show in the cell's VDD current, while in a block it flows through the
       driving inverters for the whole stall.
     - serious
     - The stall bench stalls in every partly valid input state, in both pair orders, with PRE low and with
       PRE high. The inputs are driven by kit inverters, and their supply current counts in the
       stall-current row.
     - The stall bench holds each of six states for 100 us, the eight copies covering every partly valid
       input state with PRE low and high, and counts the current of the kit input inverters
       (``doc/stall.md``). gu_tgedcvsl_xor2 has local inverters for its TG PMOS, so the short cannot form.
       Rows ``stall_current`` and ``stall_current_tg`` hold. Still open: the fast corner
       (``sow:spec:stall_current``).
   * - S4
     - No bench drives gu_mutex_x1 into metastability. If the filter PMOS sources were tied to VDD in both
       CDL and layout, the filter would become two plain inverters. Separated requests would still be granted
       correctly and every check would pass, yet both grants could rise while the latch is balanced.
     - serious
     - A mutex bench bisects the request separation to the balance point. With the grants loaded by kit
       gates, both must stay below the logic threshold until the latch resolves.
     - Not built yet: ``sow:spec:mutex_metastability``. The mutex is not drawn yet
       (``sow:cell:gu_mutex_x1``).
   * - E1
     - Extracted wiring capacitance of gu_dcvsl_xor2: 1.81 fF from Y to Y_N and 1.28 fF from B to Y_N. Y and Y_N
       ran on neighbouring Metal2 tracks across the whole cell, with B beside them.
     - serious
     - The cell is redrawn. The rail core (staticizers, precharge and cross-coupled devices) sits on the left
       with the cross-coupled pair in its middle, so each rail stays in its own half and the two meet only where
       the pair crosses, on poly straps under the other rail's column. The NMOS tree sits on the right with every
       input pin above it, so no input wire runs beside a rail. Device widths stay as in the CDL, and the foot
       takes two fingers.
     - ``make coupling`` on the redrawn cell gives 0.382 fF from Y to Y_N and 0.252 fF from PRE to Y_N, the
       largest input to rail (B to Y_N is now 0.024 fF). Both are under a third of the old figures.
       ``gudrel.coupling`` has its own tests, and the datasheets will carry its figures.
   * - E2
     - The rail that stays high dips 55 to 95 mV at every evaluation (tt, 1.2 V, 25 C, 11.5 fF on each rail).
     - moderate
     - The rail coupling of row E1 is removed. The remaining dip is charge sharing with the tree nodes, which
       row E3 bounds.
     - ``make data-delay`` (``doc/data_delay.md``): with 11.5 fF on each rail and data arriving after PRE, the
       dip is 4.1 to 6.3% of VDD (49 to 76 mV) over the eight cases, against 5.5 to 10.3% for the old layout in
       the same run.
   * - E3
     - Charge sharing with previous code 11, new code 00 and both pairs arriving after PRE rises: the staying
       rail dips 12.5% of VDD at fs, -40 C, and more than 10% at all 13 corners tried. The glitch at the kit
       inverter output stays at or below 0.23%.
     - moderate
     - The specification bounds the glitch at the kit inverter, not the dip. The bench plays every late-data
       code change, case 3 among them, in three arrival orders over the load grid.
     - Spec row ``charge_sharing`` (glitch at most 10% of VDD) at tt, ss, sf and fs, 1.08 and 1.32 V, -40 and
       125 C: worst 0.176% (ss 1.08 V 125 C). The stretch row ``charge_sharing_dip`` (at most 10%) misses at
       12.95% (fs 1.32 V 125 C, 10 then 00, B first, light load), listed as ``sow:spec:charge_sharing_dip``.
   * - E4
     - Inputs returning to spacer while PRE is high: the high rail droops 8.5% (ss 1.08 V 125 C, code 11, A pair
       first) and the low rail is pushed 13.3% of VDD below VSS (fs 1.32 V 125 C) for about 2 ns.
     - serious
     - The input-to-rail coupling of row E1 is removed (B to Y_N from 1.28 to 0.024 fF).
     - Spec rows ``spacer_high`` and ``spacer_low`` (every rail within 10% of its level from the first spacer
       edge until PRE falls, both return orders, tt, ss, sf and fs at the supply and temperature extremes):
       worst droop 1.35% (fs 1.08 V 125 C) and worst excursion 8.61% below VSS (fs 1.32 V 125 C, 11 then 00,
       A pair first). The schematic alone already goes 7.9% below VSS at the wire load, so most of what is
       left comes from the tree devices turning off.
   * - E5
     - Evaluate delay from PRE rising to the falling rail: 188 ps extracted at tt 1.2 V 25 C, against 149 ps
       for the schematic at the wire load of *Device sizing of gu_dcvsl_xor2 and gu_c2_x1*.
     - moderate
     - The rails no longer cross the cell on Metal2, which removes most of their wiring capacitance. Device
       sizes are unchanged.
     - ``evaluate_wire_ps`` of the contention bench, from ``signoff sim signoff/gudrel.toml contention_xor2
       --corner typ --at vdd=1.2 --at temp=25``: 167.4 ps on the redrawn cell, against 148.2 ps from the same
       bench on the schematic. At the FO4 load the bench ``evaluate`` gives 192.3 ps for gu_dcvsl_xor2 and
       126.0 ps for gu_tgedcvsl_xor2 at typ 1.2 V 25 C (``doc/stall.md``).
   * - E6
     - In a routed test block (74 instances, 50% and 70% utilisation) the first detailed-routing passes put
       Via1 landings on A_N and B (0.23 um apart in the top band) too close together, and routes to PRE, A and
       B_N ran into the cell's Metal2 obstruction. The router cleared every violation by its last pass.
     - moderate
     - Each input pin is a vertical Metal1 bar on its own Metal2 track above the tree. Pins on neighbouring
       tracks reach to different heights, and the cell's Metal2 stays below the pin band. gu_c2_x1 had the
       same fault on A and B, and its pins now reach apart.
     - ``gudrel.pinaccess`` judges each landing with the kit's Via1_XX, XY, YX and YY shapes and checks every
       pair of pins for landings clear of each other and of the obstruction. Its tests include the old A_N and
       B pins, which fail, and both committed LEFs pass. A routed block is still to come (``gudrel:routed``,
       ``sow:block:pin_access``).
   * - E7
     - With both rails of an input pair high, the Verilog model drops both output rails instead of giving x.
     - moderate
     - An illegal pair during evaluation sets both rails to x until the next precharge. PRE low still gives
       both rails high.
     - ``tests/cases/tb_gu_dcvsl_xor2.v`` plays each illegal pair on a fresh evaluation and after a valid
       result (551 checks), and ``tests/test_verilog.py`` has two faults that ignore the illegal pair or
       release the x, which the bench must find.
   * - K1
     - Q fall of gu_c2_x1 with A last at the light load, fs 1.08 V -40 C: the plain weak keeper on qn pushed
       the fall out by 38.8% over the keeper-less twin, against the 30% of ``contention_c2_fall`` (31.5% at
       ff 1.08 V -40 C).
     - serious
     - The keeper is switched off by the inputs that overturn it. Each side is two paths from qn to its rail,
       a device on Q at qn in series with a device on A or on B, all at W 0.15 um and L 0.13 um, so the last
       input to change cuts the keeper that its stack must overwrite, and every hold state keeps one path on.
       The cell grows from 8 to 9 sites (14.515 to 16.330 um2).
     - The four ``contention_c2`` rows at all five corners, 1.08 and 1.32 V, -40 and 125 C (``signoff run``
       on 9eb66ff): worst fall push-out 6.06% (ss 1.08 V 125 C), rise 5.70% (fs 1.08 V 125 C). Row
       ``hold_c2`` (100 us in each keeper state at 125 C, inputs from kit inverters, ``doc/hold.md``): worst
       0.0016% of VDD, against 0.0018% before.
   * - K2
     - DONE fall of gu_cd2_x1, fs 1.08 V -40 C: 58.5% push-out over the keeper-less twin, and over 30% at all
       points of ``contention_cd2_fall``. A four-high PMOS stack cannot outrun a plain keeper NMOS.
     - serious
     - MNK on DONE sits over four NMOS footers on A, A_N, B and B_N in parallel, so the keeper pull-down is off
       once every rail is at spacer, which is when the PMOS stack must raise qn.
     - ``contention_cd2_fall`` at all five corners (same run): worst 21.55% (fs 1.32 V 125 C). Row
       ``hold_cd2``: worst 0.0017% of VDD, against 0.0037% before.
   * - K3
     - DONE rise of gu_cd2_x1, fs 1.32 V 125 C: 30.4% push-out (30.9% at ff 1.32 V 125 C, de9e2c6).
     - moderate
     - MPK on DONE sits over two PMOS pairs in parallel, A in series with A_N and B in series with B_N, so the
       keeper pull-up is off once both bits are valid. The cell grows from 14 to 18 sites (25.402 to
       32.659 um2), most of it in the break that the B pair and its keeper columns need in both rows.
     - ``contention_cd2_rise`` at all five corners (same run): worst 21.22% (sf 1.32 V 125 C).
   * - K4
     - gu_c2_x1 at sizes other than its CDL's: M1.b with MN1 and MN2 at 0.74 um, no on-track Via1 landing on
       Q with every device at 0.15 um, and a channel check that let MPO reach 1.15 um, which left 0.34 um of
       channel where 0.39 um is needed (M1.b).
     - moderate
     - The cell is redrawn for the new keeper with the channel limit at 0.39 um, and its pin search covers the
       narrow sizes.
     - ``make variants`` (CI step ``variants``) builds ``gu_c2_x1_wide_stack``, ``gu_c2_x1_narrow`` and
       ``gu_c2_x1_channel`` (MPO 1.13 um, at the limit) under their own names with resized CDLs, and
       ``signoff/variants.toml`` runs drc, lvs and lef on them. A test in ``tests/test_build.py`` refuses a
       grid step past the channel limit.
   * - K5
     - ``join_gates`` drew the joining poly at the NMOS gate's length, which adds a PMOS where the two lengths
       differ, and ``Matrix`` rounded the centre of a gate an odd number of 5 nm steps long into its
       neighbour. Probes of the fix found Gat.b notches where a strap or contact meets a joining line beside a
       longer gate, and a precharge contact within Gat_b of a longer keeper gate.
     - moderate
     - ``join_gates`` keeps the shorter gate's length, every gate is placed inside its column, contacts of one
       net beside gates of different lengths share a column, and ``fill_notches`` fills the gap beside a
       longer gate wherever a contact or strap meets a joining line. The rail core refuses a weak keeper
       shorter than about 0.34 um, whose contact would come within M1_b of the rail column.
     - Variants in ``make variants``: ``gu_dcvsl_xor2_long_weak_n``, ``_odd_tree``, ``_long_sense_n``,
       ``_long_cross_n``, ``_long_weak_p``, ``_wide_keeper_p``, ``gu_tgedcvsl_xor2_long_inverter_n``,
       ``gu_ac2p_x1_odd``, ``gu_c2_x1_odd`` and ``gu_cd2_x1_odd``, with unit tests of the primitives in
       ``tests/test_build.py``. The first two dcvsl variants and the ac2p one failed drc or lvs on f696e49's
       code, and the next five on the code with the first fix (54f5b3f). The two C-element variants were
       added after both fixes and were not run on older code. The five cells at their CDL sizes are unchanged
       by the fixes (XOR of every layer).
   * - K6
     - The spec rows ran at tt, ss, sf and fs only. ff is where the floating TG node and the 125 C leakage
       peak, so a row could pass without ever running there.
     - serious
     - The specification's part of the sign-off configuration (kind, kit, corners and the 33 spec rows) is
       locked and includes an ff corner (1.32 V, -40 C) for the spec rows and logic. Each row keeps its own
       supply and temperature points there.
     - ``signoff run`` on 9eb66ff: every locked binding row holds at ff. The ff worst cases are
       ``spacer_low`` 8.71% (1.32 V 125 C), ``contention_cd2_rise`` 20.21% and ``stall_current`` 110 nA
       (1.32 V 125 C). The stretch row ``charge_sharing_dip`` misses there too, at 11.72%
       (``sow:spec:charge_sharing_dip``). No fast Liberty yet (``sow:corner:fast``).
   * - L1
     - Setup of A and A_N of gu_tgedcvsl_xor2 came from DC starts. After a previous token the rail fell 40%
       late.
     - serious
     - Trials start after previous tokens, both return orders, stalled or not.
     - Rows ``setup_history_pushout`` and ``setup_history_glitch``.

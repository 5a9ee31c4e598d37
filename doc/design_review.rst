Design review findings
======================

The plan of the tool and the ZCD was read in three reviews. The first gave findings R1 to R9, each with a failing case taken from single-device ngspice runs and model calculations. The second gave two cases found by reading the plan, with nothing simulated (S1 and S2). The third read the delay model, the tables and the latch before they were built, and worked its cases on stage 1 rebuilt from its written sizes in ngspice (R10 to R14). The fourth read the sizer, the whole block and its benches before they were built, and worked its cases on the project's own netlists and decks (R15 to R19). R20 to R22 were found while the sizer was built. A fifth review read the stage circuit's reach and the latch (R23 to R29). Its findings on the stage circuit and the latch (R23 to R28) are entered with the stage and latch revisions of the order of work (steps 6 and 7), and R29 with the bias branch. The table records each finding, the fix taken, and the test or run that covers it. Where the part is not built yet, the step of the order of work that builds it is named, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The complementary self-biased latch gives its PMOS pair only VDD minus VCM of gate drive: about 2 nA at ss, -40 C and 1.9 uA at ff, 85 C, which breaks the dispersion row at one corner and the current row at the other.
     - high
     - NMOS LVT latch inputs at the stage 3 common mode, biased from the bias line so that its current follows IREF; delay and current fitted at every table corner.
     - ``zcd_latch`` (``doc/latch.rst``): NMOS LVT pair, tail of three bias-line units. ``bitsiz fit latch`` fits its delay, current and input capacitance at the 17 evaluation corners, and ``tests/latch_sim.test`` holds the fit to fresh runs at ss -40 C (the slow-cold case, latch_sim-1.3) and ff 85 C 0.95 V (latch_sim-1.4); latch-2.13 reads the slow-cold delay at the request's slowest slope from the fit. The latch's rows (``latch_fire``, ``latch_current``) run at every sign-off corner. The block's delay and current rows wait for the top level (step 7).
   * - R2
     - At ss, -40 C, 0.95 V a short or small input pair leaves its tail under four thermal voltages, and the tables had no VSB axis.
     - high
     - vcm_v of 0.65 V, a VSB axis in the tables, tail and load headroom held by the sizer, tail VDS printed by the ac bench.
     - Stage 1 is sized in ``doc/stage1.rst`` for 114 mV of tail VDS at ss, -40 C, 0.95 V (117.6 mV after extraction at slow_cold), and ``stage_ac`` prints ``tail_vds_mv`` at every corner. The tables hold VSB to 0.5 V (``doc/tables.rst``). The predictor checks the rule for every stage's tail, CMFB tail and loads at every evaluation corner (``tests/zcd.test``, zcd-1.6 and zcd-2.6, ``doc/sizing.rst``), and a 1 x 0.15 um pair at ss, -40 C, 0.95 V pushes its tail off the tables, an error that names the corner and the stage (``tests/zcd_sim.test``, zcd_sim-4.8). The sizer holds it for every candidate at the 15 table corners, in the first part of its rank, and the CMFB tail in saturation alone (R20). A 1 x 0.15 um pair is not in the search's reach without breaking it (``doc/sizing.rst``, Reach).
   * - R3
     - A pair sized at 25 per volt of gm/ID at tt has no gm/ID entry in the 85 C tables.
     - high
     - One design point chosen by gm/ID; every other corner evaluated at the same W, L and ID, looked up by current density.
     - ``tests/gmid_sim.test``, gmid_sim-3.1: a tt, 27 C point at 25 per volt has no gm/ID entry at ss or ff at 85 C, and its current density there gives finite gm, gds and capacitances (``doc/tables.rst``).
   * - R4
     - With a fixed load conductance, quartering stage 2's tail costs gain and leaves bandwidth almost unchanged, so neither fault entry is caught.
     - high
     - Output conductance that scales with the tail current; no fixed load. The sizer predicts the patched figures; the dispersion entry stays pending where it is not caught.
     - Every stage's output conductance is the pair's and the loads' own (``doc/stage1.rst``, ``doc/sizing.rst``). ``predicted.tcl`` holds the chosen design with stage 2's tail quartered at every corner, stage 2's bandwidth and the dispersion (``doc/sizing.rst``, The chosen sizes). The fault entries are not built yet (steps 7 and 8).
   * - R5
     - The sizer needs a latch fit that a clean build does not have.
     - medium
     - Latch and bias cells before the sizer; ``bitsiz fit latch`` writes its own decks; ``bitsiz size`` fails without the fit.
     - ``bitsiz fit latch`` writes its own decks from the schematic netlists and ``make fits`` runs before the unit tests (``doc/latch.rst``). ``bitsiz predict`` fails and names the file when the fit is missing (``tests/zcd_sim.test``, zcd_sim-4.1), and so does ``bitsiz size``, before any search, for the fit, the recomputation, the mismatch coefficients and the tables (``tests/size_sim.test``, size_sim-3.1 to 3.4). The fit's deck takes stage 1 as committed and its ramps start at a fixed 0.5 V, so the fit comes before the sizer that may change stage 1 (``doc/sizing.rst``, The search).
   * - R6
     - Views written in place were compared with themselves by the rebuilt check.
     - medium
     - Everything is built into ``build/``; ``designs/`` holds committed copies; ``[[rebuilt]]`` compares them.
     - The ``rebuilt`` check of every ``signoff run signoff/zcd.toml`` on the schematics, symbols and LEFs, and on the sizer's ``sizes.tcl`` and ``predicted.tcl``, which ``bitsiz size`` writes into ``build/views/zcd/`` and ``designs/zcd/`` holds. ``tests/size_sim.test``, size_sim-1.1: two runs of the sizer with the same request and seed, side by side, write the same bytes.
   * - R7
     - An operating point may put the latch tracking or fired, so the current row depends on the solver's choice.
     - medium
     - A transient current bench that reads the supply tracking, at the trip point and after firing, and judges the largest.
     - ``benches/latch_current.sp`` reads the latch's supply tracking, held at the crossing and fired, and judges the largest, at every corner; ``tests/benches.test`` (benches-7.1 to 7.3) makes each of the three the largest in turn on a stand-in. The block's current bench is not built yet (step 6).
   * - R8
     - A request with equal slope limits, or with supplies out of order, passes a key-by-key check and makes every dispersion zero.
     - medium
     - Cross-key checks on the request: slope minimum under maximum, supplies ordered, vcm_v inside every supply.
     - ``bitsiz check`` (``doc/request.rst``): ``tests/spec.test`` breaks each cross-key rule for both blocks (spec-6.x) and runs the command on a degenerate slope range, which exits 1 with the key named and writes nothing (spec-8.x).
   * - R9
     - The CI time budget was counted in seconds of simulation that did not add up on two cores.
     - medium
     - The plan counts ngspice processes and CPU-minutes; ramps start just outside stage 1's linear range.
     - ``doc/ci_budget.rst`` times a whole sign-off run on every core and on two, and every CI run prints its own time.
   * - S1
     - StrongARM outputs, both precharged to VDD, can both pass half supply long before regeneration ends, so a bench timed to the first half-supply crossing reports an early decision and passes a wrong one.
     - high
     - The decide bench times the clock edge to the last half-supply crossing of either output, and fails unless the outputs end at opposite rails in the sense that the 1 mV input calls for.
     - Not built yet (step 11); the rule stands in the reason of ``bitsiz:bench:decide``.
   * - S2
     - Reset with INP still above INN is neither defined nor tested: a latch can draw contention current in reset or stay high, and a Verilog model written from "rises when INP passes INN" can miss the event that the circuit fires on at release.
     - high
     - RST high forces OUT low for any input; at release OUT rises if INP is above INN. The circuit and the Verilog model are both tested at that release, and the current bench includes the supply current during reset with INP above INN in ``idd_ua``.
     - ``zcd_latch`` opens its sense path and clears its set node while RST is high, so reset draws only the tail current. ``benches/latch_reset.sp`` holds OUT low through reset with INP above INN, OUT high after release, and the supply current during reset, at every corner; benches-6.1 and 6.2 hold the bench to a stand-in that obeys RST and one that ignores it (``doc/latch.rst``). The block's current bench and the Verilog model are not built yet (steps 6 and 10); the rule stands in the reasons of ``bitsiz:bench:current`` and ``bitsiz:verilog``.
   * - R10
     - The thesis's one-limit stage, whose transconductor saturates at VSW/AV, has a delay floor near tau ln 2 that stage 1 does not have. At 9.8 V/us stage 1 measures 13.95 ns, equation 3.3 gives 12.14 ns and the integrated one-limit stage 22.84 ns. The real pair's current saturates only at its tail current, about 78 mV of input against 30 mV for VSW/AV.
     - high
     - The integrated stage carries two limits, the transconductor's current (Vlin, from the pair's DC transfer) and the output clamp (VSW). The recomputation keeps the thesis's one-limit figures and prints the two-limit cascade beside them.
     - ``tests/delay.test`` (delay-3.3, the three models at 9.8 V/us) and ``tests/delay_sim.test``, which holds the closed form and the two-limit stage against ngspice at three slopes and prints the one-limit stage beside them (``doc/delay_model.rst``).
   * - R11
     - Integrating three stages from the ramp's start costs 132,409 RK4 steps at 0.3393 V/ms, about 80 s a sizing candidate over five slopes and 15 corners.
     - high
     - The integration starts from stage 1's exact ramp response (equation 3.2) a fixed number of time constants before the crossing, with each later stage tracking its input or held at its clamp.
     - ``tests/delay.test``: delay-3.4 (the same step count, 1,050, at the slowest and the fastest slope) and delay-3.5 (the short start agrees with a start 400 time constants earlier within 0.01 ns).
   * - R12
     - The table grid stopped at 0.5 V of VDS and 0.3 V of VSB, short of stage 1's devices at ss, -40 C, 0.95 V and of the tail node at ff, 85 C.
     - high
     - VDS to 1.05 V and VSB to 0.5 V.
     - ``tests/gmid_sim.test``, gmid_sim-4.1: every device of zcd_stage1 looked up at all 15 table corners, at 0.95 and 1.05 V, with the tail whole and quartered, inside the tables; gmid_sim-4.2 for the quartered tail at ff, 85 C.
   * - R13
     - Other corners were evaluated at the design corner's current, which puts the pair's gm 11 % high at ss, -40 C.
     - medium
     - Each corner at the bias the circuit sets there: the diode's VGS at the DAC current, the mirrors at that VGS, the pair by current density at half its tail.
     - ``tests/gmid_sim.test``, gmid_sim-5.1 and 5.2: stage 1 predicted from the tables at tt and slow_cold against its schematic, tail current and gm within 1 %; gmid_sim-5.4 for the failing case (``doc/tables.rst``). In the block the bias line carries the DAC's top-code current predicted at each corner (``doc/sizing.rst``), held to ``bias_code`` on the schematic at tt within 3 % by zcd_sim-3.1.
   * - R14
     - The latch fit covered slopes up to 165 V/us that the chain cannot deliver, and left fast_hot's slowest slope outside it.
     - medium
     - The fit's range at each corner runs from the request's slowest slope times that corner's least chain gain to stage 3's slew limit, and the reader refuses a slope outside it.
     - ``bitsiz fit latch`` spans 0.3393 to 100 V/us at all 17 evaluation corners, from the request's slowest slope times the 60 dB gain limit to the greatest stage 3 slew the sizer considers (finding R15). latch_sim-2.1 checks every corner's ends, and ``tests/latch.test`` (latch-2.3 to 2.5) has the reader refuse slopes just outside either end (``doc/latch.rst``). Sign-off's ``latch_fire`` rows still take both ends from stage 1.
   * - R15
     - The latch fit's slow end was stage 1's gain cubed, and a slower slope was clamped to it, so a chain of less gain read the latch's shorter delay and looked better than it was.
     - high
     - The fit spans from the request's slowest slope times the 60 dB limit to the greatest stage 3 slew, at every evaluation corner, and a slope outside is refused. The dispersion is read at the slope that the cascade hands the latch.
     - ``bitsiz fit latch`` over 0.3393 to 100 V/us at 17 corners (``doc/latch.rst``); the sizer's dispersion reads the latch at the cascade's output slope and a candidate whose slope falls outside the fit cannot be evaluated (``doc/sizing.rst``). ``tests/zcd_sim.test``: zcd_sim-2.1 (5 dB less chain gain raises the predicted dispersion at ff, 85 C) and zcd_sim-2.2 (a chain that hands the latch a slope outside the fit is refused). Predicted against measured dispersion waits for the delay bench (step 8).
   * - R16
     - The next stage's input was taken without Miller, so stage 1 designed into 5 fF loses most of its bandwidth into a real stage 2 (0.72 MHz driving a full copy of itself).
     - high
     - Each stage's load is its drains, the extracted wiring and the next pair's Cgs + Cgb + (1 + AV) Cgd; stage 3's load is the latch's input per side.
     - ``lib/bitsiz/zcd.tcl`` carries the next stage's Cgd through that stage's own pole (``doc/sizing.rst``). ``tests/zcd_sim.test``: zcd_sim-1.1 holds stage 1's predicted bandwidth driving a small stage 2 within 10 % of a two-stage schematic run at tt and slow_hot, and zcd_sim-1.2 driving a full copy. The block's ac bench waits for the top level (step 7).
   * - R17
     - A quartered stage 2 tail of two or three 1 x 1 um units gives a W below the kit's smallest device, so the fault entries fail for a reason other than the design.
     - medium
     - Stage 2's tail is a multiple of four equal fingers, so the patch quarters the finger count.
     - The sizer draws stage 2's tail from four or eight fingers only (``tests/size.test``, size-1.6), quarters it in whole fingers of the same device (size-2.1, size-2.2), and evaluates the quartered design's operating points at every corner for each finalist; ``predicted.tcl`` holds the patched stage 2's current and bandwidth and the dispersion at every corner (size_sim-1.3). The patch and its operating-point test come with the ac bench (step 7).
   * - R18
     - At balance the latch's state is undefined, and its input capacitance moves stage 3's INP-side pole by about 29 % with the solver's choice.
     - medium
     - The ac bench holds RST high; the sizer models stage 3's load per side in that state.
     - ``benches/latch_input.sp`` reads each side's input with RST high at the 17 evaluation corners (9.87 and 2.26 fF at tt), the fit records both, and the predictor gives stage 3 each side's load on its own (``doc/latch.rst``, ``doc/sizing.rst``; latch_sim-3.1 and 3.2). The ac bench waits for the top level (step 7).
   * - R19
     - The planned bandwidth hand check compared gm/(2 pi C) with a bandwidth, a factor of AV apart.
     - medium
     - The hand check is (gds of the pair + gds of the load) / (2 pi C).
     - Not built yet: the written check comes with the block's ac bench (step 7).
   * - R20
     - Found while building the sizer: the predictor held the CMFB tail to the stage tail's rule of four thermal voltages and 30 mV. Its sense pair of 1 x 0.5 um devices carries the CMFB tail's whole current. Of the 1440 stages of ``doc/sizing/reach.tcl``'s grid (``tclsh doc/sizing/reach.tcl chains FOLDER`` at commit 8acc07f, on the stage step of ``doc/sizing.rst``, Reach), the best CMFB tail falls 5.9 mV short of that rule at its worst table corner, so no stage kept it, let alone with the 10 mV margin.
     - medium
     - The CMFB tail carries no signal current and its current sets only the loop's gain, so it is held in saturation, four thermal voltages. The stage's tail and loads keep the 30 mV, as the plan's headroom rule names them.
     - ``tests/zcd_sim.test``, zcd_sim-4.9: the tail's headroom counts 30 mV more than the CMFB tail's, 80 mV of four thermal voltages at -40 C.
   * - R21
     - Found while building the sizer: one 1 um finger on the bias line carries about a quarter of a microampere: four 1 x 1 um fingers carry 1.136 uA at tt (``doc/stage1.rst``), and four 1 x 2 um fingers 1.038 uA (stage 1 in ``designs/zcd/predicted.tcl``). So a CMFB tail of a quarter of the tail in whole fingers needs a tail of four. Three tails of four fingers with their CMFB tails, the DAC, IREF and the latch are predicted at 5.379 uA at fs, 85 C, 1.0 V (``doc/sizing.rst``, The sizes before the sizer), against the 5 uA row.
     - medium
     - The CMFB tail is a quarter of the tail's fingers, rounded down and at least one finger, so tails of two fingers are drawable; each load finger carries the CMFB diode's current.
     - ``tests/size.test``, size-1.2 (the CMFB tail and load fingers for tails of 1 to 8 fingers) and size-1.7 (every value of the search's space is a device the cells accept).
   * - R22
     - Found while building the sizer: the request is out of reach of the stage circuit. The headroom rule at fs, -40 C forces wide, low-density pairs, whose gate-drain capacitance times the next stage's gain loads the stage before; within the current row no chain of the grid keeps 3.85 MHz in every stage at every table corner.
     - high
     - None within this circuit: the limit is never revised. ``bitsiz size`` refuses the request without ``--best``; ``make`` takes the candidate of least shortfall, and the bandwidth, dispersion and current rows stay in ``signoff/pending`` with the predicted figures.
     - ``doc/sizing.rst``, Reach: ``tclsh doc/sizing/reach.tcl`` over a grid of 1440 stages, and the sizer's search at CI's counts.
   * - R29
     - The sign-off corners slow_fast and fast_slow named the kit's sections the other way round. In this kit's parameters the ``sf`` section moves the LVT NMOS threshold by -27 mV and the LVT PMOS threshold's magnitude up by 149 mV (fast NMOS, slow PMOS), and ``fs`` moves them by +27 and -155 mV (``sw_vth0`` in the kit's ``parameters_fet_sf.spice`` and ``parameters_fet_fs.spice``), so the corner named slow_fast ran fast NMOS.
     - low
     - The locked limits map slow_fast to ``fs`` and fast_slow to ``sf``. Both sections were run before and are run now, under the other name.
     - The locked corners in ``signoff/zcd.limits.toml`` and ``signoff/strongarm.limits.toml``, held to the lock by signoff's lock check. ``signoff run signoff/zcd.toml`` at commit 98d3504 ran every slow_fast bench on ``corners/fs.spice`` and ``parameters_fet_fs.spice`` (``build/signoff/zcd/spec/*/slow_fast/run.sp``). ``doc/sizing/transfer_nodes.tcl`` and the corner decks of ``doc/bias/`` follow the new names. Tables at earlier commits that name slow_fast or fast_slow ran the old sections, and the pages that carry them say so.
   * - R30
     - At codes 1 to 4, 85 C, fast PMOS, PMOS leakage outran the bias line: the latch fired early; stage 1 lost its outputs.
     - medium
     - Latch leakage replica, regular-threshold hold device; 4 um loads by a sizer row.
     - ``low_code_*`` rows.
   * - R31
     - Past balance, stage 1's common-mode loop rang at 6 to 8 MHz.
     - high
     - 154 fF MIM from VP to the CMFB tail node; a sizer margin row at 30 degrees, short of R27's 45.
     - ``overdrive_*`` rows; zcd_sim-7.1, 7.4.

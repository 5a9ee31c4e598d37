Design review findings
======================

The plan of the tool and the ZCD was read in two reviews. The first gave findings R1 to R9, each with a failing case taken from single-device ngspice runs and model calculations. The second gave two cases found by reading the plan, with nothing simulated (S1 and S2). The table records each finding, the fix taken, and the test or run that covers it. Where the part is not built yet, the step of the order of work that builds it is named, and the part stands in ``signoff/pending``.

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
     - Not built yet (step 4, latch and latch fit; step 7, delay bench).
   * - R2
     - At ss, -40 C, 0.95 V a short or small input pair leaves its tail under four thermal voltages, and the tables had no VSB axis.
     - high
     - vcm_v of 0.65 V, a VSB axis in the tables, tail and load headroom held by the sizer, tail VDS printed by the ac bench.
     - Stage 1 is sized in ``doc/stage1.rst`` for 114 mV of tail VDS at ss, -40 C, 0.95 V (117.6 mV after extraction at slow_cold), and ``stage_ac`` prints ``tail_vds_mv`` at every corner. The sizer's rule is not built yet (step 5).
   * - R3
     - A pair sized at 25 per volt of gm/ID at tt has no gm/ID entry in the 85 C tables.
     - high
     - One design point chosen by gm/ID; every other corner evaluated at the same W, L and ID, looked up by current density.
     - Not built yet (step 3, tables and lookup).
   * - R4
     - With a fixed load conductance, quartering stage 2's tail costs gain and leaves bandwidth almost unchanged, so neither fault entry is caught.
     - high
     - Output conductance that scales with the tail current; no fixed load. The sizer predicts the patched figures; the dispersion entry stays pending where it is not caught.
     - Stage 1's output conductance is the pair's and the loads' own (``doc/stage1.rst``). The fault entries are not built yet (step 7).
   * - R5
     - The sizer needs a latch fit that a clean build does not have.
     - medium
     - Latch and bias cells before the sizer; ``bitsiz fit latch`` writes its own decks; ``bitsiz size`` fails without the fit.
     - Not built yet (steps 4 and 5).
   * - R6
     - Views written in place were compared with themselves by the rebuilt check.
     - medium
     - Everything is built into ``build/``; ``designs/`` holds committed copies; ``[[rebuilt]]`` compares them.
     - The ``rebuilt`` check of every ``signoff run signoff/zcd.toml`` on the schematic and symbol of ``zcd_stage1``. The same-seed sizing test is not built yet (step 5).
   * - R7
     - An operating point may put the latch tracking or fired, so the current row depends on the solver's choice.
     - medium
     - A transient current bench that reads the supply tracking, at the trip point and after firing, and judges the largest.
     - Not built yet (step 6, current bench).
   * - R8
     - A request with equal slope limits, or with supplies out of order, passes a key-by-key check and makes every dispersion zero.
     - medium
     - Cross-key checks on the request: slope minimum under maximum, supplies ordered, vcm_v inside every supply.
     - Not built yet (step 5, request reader).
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
     - Not built yet (steps 4, 6 and 10); the rule stands in the reasons of ``bitsiz:cell:zcd_latch``, ``bitsiz:bench:current`` and ``bitsiz:verilog``.

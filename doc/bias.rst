The ZCD's bias current DAC
==========================

The bias DAC (``zcd_bias``) sets the current of every tail in the ZCD and of the latch. It follows the thesis's binary-weighted PMOS current DAC ("Design and Optimization of Low-power Level-crossing ADCs", section 4.3.2). IREF, 100 nA sunk from the block, flows through a PMOS diode of 25 units. Six branches of 1, 2, 4, 8, 16 and 32 such units mirror it, each switched by one bit of B0..B5, into an NMOS diode whose gate is the bias line BIAS. A unit carries IREF/25, 4 nA, so the top code puts 252 nA into the diode. Code 0 leaves every tail off, and the latch must be reset before OUT is used again. The NMOS diode is one finger of 1 x 2 um, the unit of every stage tail and CMFB tail, so a tail of N fingers mirrors the diode N times. The sizes in ``sizes/zcd_bias.tcl`` follow from the calculation below.

The first design had a reference of ten units and a diode of two 1 x 1 um units, and put 630 nA into it at the top code. That current is drawn from the supply beside the stages, and the block's current row could not afford it once stages 2 and 3 carry the current that their bandwidth needs. The full scale is now one tail finger's current, a quarter of a four-finger tail. IREF is the request's (``bias.iref_na``), so the reference side grew from 10 to 25 units to give the smaller unit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - VDD, VSS
     - supply
     - 1.0 V nominal
   * - IREF
     - in
     - reference current, 100 nA sunk from the block by an outside source; the gate and drain of the PMOS diode
   * - B0..B5
     - in
     - bias code, 1.0 V logic, active high, B5 the most significant; a bit at VDD turns its branch on
   * - BIAS
     - out
     - the bias line, gate and drain of the NMOS diode, to the gates of every tail and of the latch

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - role
     - drain, gate, source
     - model, W x L (um), fingers
   * - M1
     - reference diode
     - IREF, IREF, VDD
     - pfet_01v8_lvt, 1 x 4, 25
   * - M2 to M7
     - branches 0 to 5
     - Dk, IREF, VDD
     - pfet_01v8_lvt, 1 x 4, 1, 2, 4, 8, 16 and 32
   * - M8, M11 ... M23
     - upper switch of branch k
     - Ek, Nk, Dk
     - pfet_01v8_lvt, 1 x 1, 1, 1, 1, 1, 2 and 4
   * - M9, M12 ... M24
     - lower switch of branch k
     - BIAS, Nk, Ek
     - as the upper switch
   * - M10, M13 ... M25
     - shunt of branch k
     - Ek, Nk, Bk
     - nfet_01v8, 1 x 0.5, 1
   * - M26 to M37
     - inverter, Nk = not Bk
     - PMOS Nk, Bk, VDD and NMOS Nk, Bk, VSS
     - pfet_01v8 and nfet_01v8, 1 x 0.5, 1
   * - M38
     - bias diode
     - BIAS, BIAS, VSS
     - nfet_01v8_lvt, 1 x 2, 1

The 88 unit fingers of the reference and the branches are one size, and every unit's gate is on IREF. A branch that is on has Nk low: both switches conduct, and the branch's current flows into BIAS. A branch that is off has Nk high: both switches are open, and the shunt holds their midpoint Ek at the level of its own bit, 0 V. The lower switch then sits with its gate at VDD and both ends between 0 V and BIAS, so it is reverse biased and passes almost nothing into the diode. What the units and the upper switch still leak goes through the shunt into the bit line, not into BIAS. The shunt returns to its bit rather than to VSS so that the diode is the only path from the cell to VSS but the inverters' leakage, which lets the bench read the diode's current on VSS. When the bit is high the shunt's gate is low and both its ends sit at or above BIAS, so it is off.

The inverters and the shunts are regular-threshold devices, because an LVT inverter leaks several nanoamperes at ff, 85 C (a 1 x 1 um ``pfet_01v8_lvt`` with its gate at its source passes 4.70 nA there, ``doc/latch.rst``), and that would reach VSS beside the diode's current. They drive only gates, so their weak drive at ss, -40 C does no harm.

Sizing
------

Unit length
~~~~~~~~~~~

The reference diode's drain sits one VSG below VDD, and the branches' drains sit near BIAS, a little above it through the switches. The two differ in opposite directions at the two process extremes. At ff, 85 C the diode of 4 um units has only 0.135 V of VSD (0.096 V with 2 um units), and the branches about 0.6 V, VDD less a BIAS of 0.432 V. At ss, -40 C the diode has 0.57 V and the branches 0.26 to 0.33 V (table under Headroom). A unit in weak inversion follows its drain voltage through drain-induced barrier lowering, so the branches carry more than the reference's share at the fast corner and less at the slow one. A longer unit follows its drain less. ``doc/bias/mirror_*.sp`` (``cd doc/bias && ngspice -b mirror_tt.sp`` and so on, at commit 98d3504) hold 25 units with their drains at 0.55 V against 25 as a diode at 100 nA:

.. list-table::
   :header-rows: 1

   * - unit W x L (um)
     - tt, 27 C
     - ss, -40 C, 0.95 V
     - ff, 85 C, 1.05 V
     - sf, 27 C
     - fs, 27 C
   * - 1 x 2
     - 104.6 nA
     - 95.6 nA
     - 120.1 nA
     - 100.1 nA
     - 111.6 nA
   * - 1 x 3
     - 102.6 nA
     - 96.6 nA
     - 111.7 nA
     - 99.7 nA
     - 106.9 nA
   * - 1 x 4
     - 101.7 nA
     - 97.3 nA
     - 108.3 nA
     - 99.6 nA
     - 104.8 nA

The block's current row carries this error, since every tail follows BIAS. At 4 nA a unit sits deeper in weak inversion than the first design's 10 nA, and the reference diode's VSD at ff, 85 C is smaller, so the error grows (104.9 nA for 1 x 4 um units at 10 nA, commit bd4953f). Units of 1 x 4 um keep it within 8.3 % at ff, 85 C and 5 % elsewhere, where 1 x 2 um units would put 20 % on the block's current there. The price is area: 88 fingers of 4 um each, with their dummies, dominate the cell (see Layout). Mismatch of the unit also falls with its area (see Mismatch).

The bias diode is one finger of 1 x 2 um ``nfet_01v8_lvt``, and the stage and latch benches model it with a bench diode of that size fed 252 nA, so those cells see the same bias line (``tests/benches.test``, benches-9.1, holds every bench to the DAC as drawn). At 252 nA it sits at 0.494 V at tt, 0.567 V at ss, -40 C and 0.432 V at ff, 85 C (the same decks), within 5 mV of the first design's line at 630 nA.

Switches and leakage
~~~~~~~~~~~~~~~~~~~~

At 4 nA a unit sits close to its threshold, and at ff, 85 C an off LVT PMOS passes many LSBs. ``doc/bias/leakage.sp`` (``cd doc/bias && ngspice -b leakage.sp``, at commit 98d3504) puts all six branches off, at ff, 85 C and 1.05 V, with the reference of 25 units at IREF, and reads the current into a 1 x 2 um diode of their own through three arrangements of the same switch devices:

.. list-table::
   :header-rows: 1

   * - arrangement
     - current into the diode at code 0
   * - one switch in each branch's drain, gate at VDD
     - 34.0 nA
   * - two switches in series, gates at VDD
     - 14.8 nA
   * - two switches in series with the shunt from their midpoint to the bit (the circuit)
     - 0.010 nA

The first two leave the units on and their drains at VDD, so each switch sits with its gate at its source and leaks as an off device, and only the series pair's stack effect helps. Half an LSB is 2 nA, so only the shunted pair meets the code 0 row. Turning the units' gates to VDD as well would need a gate net for each branch through the array, where the shunt needs one device per branch outside it.

Each branch's switches carry its current with a drop that sets its units' drain voltage, and a branch whose drains sit lower than the others' carries more per unit. With one switch finger in every branch, branch 5's 128 nA would drop 32 times as much as branch 0's 4 nA, and the difference would fall on the step at the major carry. The switch fingers therefore grow with the branch (1, 1, 1, 1, 2 and 4). At ss, -40 C the two drops then differ by 0.07 V (below), and the least step after extraction is 0.94 LSB, at that corner (Measured after extraction).

Headroom
~~~~~~~~

The tightest corner is ss, -40 C, 0.95 V, where BIAS is at its highest and the supply at its lowest. ``doc/bias/headroom.sp`` (``cd doc/bias && ngspice -b headroom.sp`` after ``make views``, at commit 98d3504) gives, at the top code:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - BIAS
     - 0.564 V
   * - branch 5's switch pair, drop at 128 nA
     - 0.127 V
   * - branch 0's switch pair, drop at 4 nA
     - 0.056 V
   * - VSD of branch 5's units
     - 0.259 V
   * - VSD of branch 0's units
     - 0.330 V
   * - VSG of branch 5's upper switch
     - 0.691 V

A unit in weak inversion saturates from about four thermal voltages, 80 mV at -40 C, so the branch with the least room keeps 0.18 V beyond that. Both switches of branch 5 see more than 0.66 V of gate drive, well above the LVT threshold at that corner.

Current
-------

The DAC draws IREF and its output. At the top code this is 100 + 252 nA, 0.35 uA of the block's 5 uA, where the first design drew 0.73 uA. The off branches' leakage goes to the bit lines and is not part of the supply at the top code.

Hand calculation
~~~~~~~~~~~~~~~~

The top code is 63 units, each IREF/25 times the ratio that the mirror decks give at a drain of 0.55 V: 63 x 4 nA x 1.017 = 256.3 nA at tt, and 63 x 4 nA x 1.083 = 272.9 nA at ff, 85 C. One step is one unit, 4.07 nA at tt. Measured figures are set beside these under Measured after extraction.

Mismatch
--------

With the kit's mismatch models, one unit's current has a sigma of 0.42 nA, 10 % of its 4 nA (code 1 less code 0 in 40 samples of ``bias_code`` at tt after extraction, below). The relative sigma is much as it was at 10 nA (11 %), because a unit in weak inversion converts its threshold spread into current in the same proportion at either level. The step from code 31 to 32 exchanges 31 units for 32 others, so its sigma is about sqrt(63) x 0.42 nA, 3.3 nA or 0.82 LSB. With a mean of one LSB, a step under half an LSB then comes in more than a quarter of samples and a step below zero in about one in ten. The stretch row ``bias_carry_mismatch`` prints that step for 40 samples at tt, and has no bound.

A failing step at the major carry means that code 32 gives less bias current than code 31. The adaptive bias of the next release chooses a code for the input's slope, and a stage's bandwidth follows its tail current, so at the carry a step up in code could lower the bandwidth by up to a few percent where the selector expects 3 % more. A selector that searches the code monotonically (a successive approximation, or a step up on each late crossing) could then settle one code short of the bandwidth it needs, or hunt between 31 and 32. Larger units would shrink the sigma as the square root of their area, at a cost in area the block cannot spare, so the selector is left to step over the carry by more than one code where it must.

Layout
------

``layout/zcd_bias.tcl`` draws the cell over the package's primitives with the same ``check`` and ``draw`` procs as the other cells. The 88 units and their dummies form one array of twelve rows inside an n-tap ring tied to VDD, and the switches, inverters, shunts and the bias diode form a band of two rows under it, over the VSS rail. Rows of the array face each other in pairs across their gate pads, which share their contacts and one IREF bar in met1, and a VDD rail runs between the pairs. Each row is a dummy at each end and cells of two fingers that share a drain, with every source on VDD. The plan, bottom row first, with D a dummy finger and | a break in the diffusion:

.. list-table::
   :header-rows: 1

   * - rows
     - cells, left to right
   * - 1
     - D, branch 0 (one finger), \|, D, reference, branch 1, D
   * - 2
     - D, reference (one finger), \|, D, reference
   * - 3 and 12
     - D, branch 5, branch 4, branch 4, branch 5, D
   * - 4 and 11
     - D, branch 3, branch 5, branch 5, branch 3, D
   * - 5 and 10
     - D, branch 5, reference, reference, branch 5, D
   * - 6 and 9
     - D, branch 4, reference, reference, branch 4, D
   * - 7
     - D, reference, branch 5, branch 5, branch 2, D
   * - 8
     - D, branch 2, branch 5, branch 5, reference, D

Rows 3 to 12 hold branches 2 to 5 and 20 of the reference's 25 fingers, symmetric about the centre of those rows in both directions. Branch 2's two cells and the reference's two single cells of rows 7 and 8 sit at opposite corners of the centre. The broken pair at the bottom holds branch 0, branch 1 and the reference's other five fingers, so a gradient moves the small branches and the reference most. The reference sets only the scale of every code, and branch 1 is 2 of the 63 units. The reference's odd finger is a one-finger cell (``{reference 1}`` in the plan), and it faces branch 0's lone finger. Three diffusion ends have no dummy beside them, because a dummy there would face a live finger: branch 0's drain and the reference's single finger at the break, and the last reference cell of row 2. A dummy faces only a dummy or nothing, so no live gate pad meets a tied-off one, and ``check`` refuses a plan that breaks this, that holds more than two branches in a row, or that does not hold each device's finger count. Each row carries at most two branch drains on met2 tracks, and one met3 spine a branch drops to its switches' D column. The band holds each branch's switches beside its inverter's PMOS, in the order 4, 1, 5, 0, 2, 3, with the shunts and the inverters' NMOS under them and the diode at the right end. BIAS is the met1 rail over the switch row, IREF the lowest gate bar, B0..B5 the straps that join each inverter's two gates, VDD the top of the ring and VSS the bottom rail. The wiring comes to 276.4 fF in all (``zcd_bias.wiring_fF`` in the run below). It sets how fast BIAS settles after a code change, not its level.

The cell measures 1099.7 um2 (44.93 by 24.48 um, its layout's bounding box, with the VSS tap's implant 0.125 um below the LEF's origin) in ``signoff run signoff/zcd.toml`` at commit 98d3504. The architecture budgets 1000 um2 for the DAC, so the cell is 99.7 um2 (10 %) over. The first design measured 959.9 um2 (commit 04d3355), and the two rows that hold the reference's 15 new units add 2.98 um of height at the same width. The array of 113 fingers (88 units and 25 dummies) and its ring take the cell's width from y 4.39 um, the foot of the n-tap ring, to its top at 24.35 um, the edge of the ring's n-well, about 897 um2 (the tap shapes under the n+ implant in the GDS that ``make build/gds/zcd_bias.gds`` writes at commit 9f31524, read with KLayout's Python module). The band and the VSS rail take the rest. With stage 1 and the latch as drawn (277.9 and 166.1 um2 in ``signoff run signoff/zcd.toml`` at commit 7c899fb, where stage 1 was redrawn from the sizer's choice) and the architecture's 400 um2 for stages 2 and 3 and 400 um2 for the top level, the block comes to about 2344 um2 against its 2500 um2 row. Units of 1 x 2 um would halve the array, at the mirror error of the table under Unit length.

Benches
-------

``benches/bias_code.sp`` sinks 100 nA from IREF, sweeps the code from 0 to 63 in one DC analysis, each bit driven from the code, and reads the current in the cell's VSS, which is the diode's. It prints the current at every code (``code0_na`` to ``code63_na``), the mean step from code 0 to 63 (``lsb_na``), the least step between neighbouring codes and the code it starts from, the step at the major carry, and the current at code 0, each of the last three also in mean steps. The supply current at code 0 and at the top code is printed beside them, and so is the current that the off branches return through their shunts to the bit lines at code 0 (``bits_zero_na``), which is the leakage the switches keep out of the diode. The step and code 0 figures are printed only where the top code is above code 0.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - bound
   * - bias_monotonic
     - ``bias_code.step_min_lsb``
     - at least 0.5 LSB, every corner
   * - bias_zero
     - ``bias_code.zero_lsb``
     - at most 0.5 LSB, every corner
   * - bias_top_current (stretch)
     - ``bias_code.top_na``
     - 226.8 to 277.2 nA (252 nA within 10 %), every corner
   * - bias_carry_mismatch (stretch)
     - ``bias_code.carry_lsb``
     - none, 40 samples at tt

The bench is held to a behavioural stand-in in ``tests/benches.test`` (benches-8.x): a binary DAC, one whose major carry steps down, one with a missing code (B0 switching nothing), the least step just under and just over half an LSB at the bottom and at the major carry, code 0 current just under and just over half an LSB, a cell that returns current to its bit lines at code 0, one whose output does not move with the code, and no cell.

Measured after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/zcd.toml`` at commit 98d3504, on the netlist that Magic extracts from the layout. The corner slow_fast runs the kit's ``fs`` section (slow NMOS, fast PMOS) and fast_slow runs ``sf`` (design review R29); the first design's run at commit 04d3355 ran them the other way round.

.. list-table::
   :header-rows: 1

   * - corner
     - mean step (nA)
     - top code (nA)
     - least step (LSB), from code
     - step 31 to 32 (LSB)
     - code 0 (nA)
     - to the bit lines at code 0 (nA)
   * - tt
     - 4.074
     - 256.7
     - 0.960, 7
     - 0.967
     - 0.015
     - 0.21
   * - slow_cold
     - 3.786
     - 238.5
     - 0.937, 15
     - 0.937
     - 0.013
     - 0.02
   * - slow_hot
     - 4.065
     - 256.1
     - 0.963, 7
     - 0.971
     - 0.028
     - 0.80
   * - fast_cold
     - 4.059
     - 255.7
     - 0.957, 7
     - 0.962
     - 0.015
     - 0.03
   * - fast_hot
     - 4.370
     - 275.4
     - 0.984, 7
     - 0.989
     - 0.049
     - 35.79
   * - slow_fast
     - 4.200
     - 264.6
     - 0.987, 55
     - 0.990
     - 0.015
     - 11.25
   * - fast_slow
     - 3.935
     - 247.9
     - 0.948, 31
     - 0.948
     - 0.017
     - 0.02

Both binding rows are met at every corner: the least step is 0.937 LSB (slow_cold, from code 15) against 0.5, and code 0 puts at most 0.011 LSB into the diode (fast_hot) against 0.5. The top code stays within 226.8 to 277.2 nA, from 238.5 nA at slow_cold to 275.4 nA at fast_hot, 2.2 nA inside the row's upper bound. The mirror error of the 4 nA units (table under Unit length) sets that end. The least step falls at the major carry at fast_slow and from code 15 at slow_cold, where the larger branches' drains sit lowest (see Headroom), from code 55 at slow_fast, and from code 7 elsewhere. At fast_hot the off branches return 35.8 nA through the shunts to the bit lines at code 0, which the single or stacked switches of the leakage table would have put into the diode.

The hand calculation gives 256.3 nA for the top code at tt, against 256.7 nA measured (ratio 0.999), and 272.9 nA at fast_hot against 275.4 nA (0.991). One step is 4.07 nA by calculation at tt, against a mean step of 4.074 nA (0.999) and a step from code 0 to 1 of 4.136 nA (0.984).

The predictor's DAC model (``::bitsiz::zcd::dac_current``, ``doc/sizing.rst``) follows the reference's 25 units from ``sizes/zcd_bias.tcl``. ``tclsh bin/bitsiz compare`` at the same commit sets its top code beside this run: 258.1 against 256.7 nA at tt, and within 2.4 % at every corner, highest at slow_cold (244.3 against 238.5 nA) and fast_slow (254.0 against 247.9 nA). At those corners the branches keep the least VSD, at slow_cold under the slow NMOS diode's larger VGS and at fast_slow through the slow PMOS switches' larger drop, and the model leaves the switches' drop out. ``tests/zcd_sim.test`` (zcd_sim-3.1) holds it within 3 % of a fresh ``bias_code`` run on the schematic at tt, slow_cold and fast_slow.

Under mismatch, in 40 samples at tt on the same netlist, one unit (code 1 less code 0) has a sigma of 0.42 nA, 10.2 % of its current. The step at the major carry has a mean of 1.00 LSB and a sigma of 0.67 LSB, against 0.82 LSB from the unit's sigma. It runs from -0.43 to 2.24 LSB: 10 of the 40 samples fall under half an LSB, and 3 step down. These figures were read from the run's ``build/signoff/zcd/spec/bias_code/tt_sample_*/run.log``.

The ZCD's bias current DAC
==========================

The bias DAC (``zcd_bias``) sets the current of every tail in the ZCD and of the latch. It follows the thesis's binary-weighted PMOS current DAC ("Design and Optimization of Low-power Level-crossing ADCs", section 4.3.2). IREF, 100 nA sunk from the block, flows through a PMOS diode of ten units. Six branches of 1, 2, 4, 8, 16 and 32 such units mirror it, each switched by one bit of B0..B5, into an NMOS diode whose gate is the bias line BIAS. A unit carries IREF/10, 10 nA, so the top code puts 630 nA into the diode, and code 0 leaves every tail off. The sizes in ``designs/zcd/sizes.tcl`` follow from the calculation below.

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
     - pfet_01v8_lvt, 1 x 4, 10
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
     - nfet_01v8_lvt, 1 x 1, 2

The 73 unit fingers of the reference and the branches are one size, and every unit's gate is on IREF. A branch that is on has Nk low: both switches conduct, and the branch's current flows into BIAS. A branch that is off has Nk high: both switches are open, and the shunt holds their midpoint Ek at the level of its own bit, 0 V. The lower switch then sits with its gate at VDD and both ends between 0 V and BIAS, so it is reverse biased and passes almost nothing into the diode. What the units and the upper switch still leak goes through the shunt into the bit line, not into BIAS. The shunt returns to its bit rather than to VSS so that the diode is the only path from the cell to VSS but the inverters' leakage, which lets the bench read the diode's current on VSS. When the bit is high the shunt's gate is low and both its ends sit at or above BIAS, so it is off.

The inverters and the shunts are regular-threshold devices, because an LVT inverter leaks several nanoamperes at ff, 85 C (a 1 x 1 um ``pfet_01v8_lvt`` with its gate at its source passes 4.70 nA there, ``doc/latch.rst``), and that would reach VSS beside the diode's current. They drive only gates, so their weak drive at ss, -40 C does no harm.

Sizing
------

Unit length
~~~~~~~~~~~

The reference diode's drain sits one VSG below VDD, and the branches' drains sit near BIAS, a little above it through the switches. The two differ in opposite directions at the two process extremes. At ff, 85 C the diode of 4 um units has only 0.19 V of VSD (0.14 V with 2 um units), and the branches about 0.6 V, VDD less a BIAS of 0.436 V. At ss, -40 C the diode has 0.61 V and the branches 0.22 to 0.30 V (table under Headroom). A unit in weak inversion follows its drain voltage through drain-induced barrier lowering, so the branches carry more than the reference's share at the fast corner and less at the slow one. A longer unit follows its drain less. ``doc/bias/mirror_*.sp`` (``cd doc/bias && ngspice -b mirror_tt.sp`` and so on, at commit bd4953f) hold ten units with their drains at 0.55 V against ten as a diode at 100 nA:

.. list-table::
   :header-rows: 1

   * - unit W x L (um)
     - tt, 27 C
     - ss, -40 C, 0.95 V
     - ff, 85 C, 1.05 V
     - sf, 27 C
     - fs, 27 C
   * - 1 x 2
     - 102.7 nA
     - 95.0 nA
     - 111.9 nA
     - 98.9 nA
     - 107.7 nA
   * - 1 x 3
     - 101.3 nA
     - 96.4 nA
     - 107.0 nA
     - 98.9 nA
     - 104.4 nA
   * - 1 x 4
     - 100.8 nA
     - 97.2 nA
     - 104.9 nA
     - 99.1 nA
     - 103.0 nA

The block's current row carries this error, since every tail follows BIAS. Units of 1 x 4 um keep it within 5 % at 0.55 V, and 1 x 2 um units would put 12 % on the block's current at ff, 85 C. The price is area: 73 fingers of 4 um each, with their dummies, dominate the cell (see Layout). Mismatch of the unit also falls with its area (see Mismatch).

The bias diode is the two units of 1 x 1 um that the stage and latch benches model with a bench diode, so those cells see the same bias line. At 630 nA it sits at 0.499 V at tt, 0.571 V at ss, -40 C and 0.436 V at ff, 85 C (the same decks).

Switches and leakage
~~~~~~~~~~~~~~~~~~~~

At 10 nA a unit sits close to its threshold, and at ff, 85 C an off LVT PMOS passes a large part of an LSB. ``doc/bias/leakage.sp`` (``cd doc/bias && ngspice -b leakage.sp``, at commit bd4953f) puts all six branches off, at ff, 85 C and 1.05 V, and reads the current into a diode of their own through three arrangements of the same switch devices:

.. list-table::
   :header-rows: 1

   * - arrangement
     - current into the diode at code 0
   * - one switch in each branch's drain, gate at VDD
     - 37.7 nA
   * - two switches in series, gates at VDD
     - 15.6 nA
   * - two switches in series with the shunt from their midpoint to the bit (the circuit)
     - 0.010 nA

The first two leave the units on and their drains at VDD, so each switch sits with its gate at its source and leaks as an off device, and only the series pair's stack effect helps. Half an LSB is 5 nA, so only the shunted pair meets the code 0 row with margin. Turning the units' gates to VDD as well would need a gate net for each branch through the array, where the shunt needs one device per branch outside it.

Each branch's switches carry its current with a drop that sets its units' drain voltage, and a branch whose drains sit lower than the others' carries more per unit. With one switch finger in every branch, branch 5's 320 nA would drop 32 times as much as branch 0's 10 nA, and the difference would fall on the step at the major carry. The switch fingers therefore grow with the branch (1, 1, 1, 1, 2 and 4). At ss, -40 C the two drops then differ by 0.08 V (below), and the least step on the schematic is 0.93 LSB, at that corner (``signoff sim signoff/zcd.toml bias_code --schematic`` at commit bd4953f).

Headroom
~~~~~~~~

The tightest corner is ss, -40 C, 0.95 V, where BIAS is at its highest and the supply at its lowest. ``doc/bias/headroom.sp`` (``cd doc/bias && ngspice -b headroom.sp`` after ``make views``, at commit bd4953f) gives, at the top code:

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - BIAS
     - 0.569 V
   * - branch 5's switch pair, drop at 320 nA
     - 0.161 V
   * - branch 0's switch pair, drop at 10 nA
     - 0.081 V
   * - VSD of branch 5's units
     - 0.220 V
   * - VSD of branch 0's units
     - 0.300 V
   * - VSG of branch 5's upper switch
     - 0.730 V

A unit in weak inversion saturates from about four thermal voltages, 80 mV at -40 C, so the branch with the least room keeps 0.14 V beyond that. Both switches of branch 5 see more than 0.69 V of gate drive, well above the LVT threshold at that corner.

Current
-------

The DAC draws IREF and its output. At the top code this is 100 + 630 nA, the architecture's 0.73 uA share of the block's 5 uA. The off branches' leakage goes to the bit lines and is not part of the supply at the top code.

Hand calculation
~~~~~~~~~~~~~~~~

The top code is 63 units, each IREF/10 times the ratio that the mirror decks give at a drain of 0.55 V: 63 x 10 nA x 1.008 = 635 nA at tt, and 63 x 10 nA x 1.049 = 661 nA at ff, 85 C. One step is one unit, 10.08 nA at tt. Measured figures are beside these in the table below.

Mismatch
--------

With the kit's mismatch models, one unit's current has a sigma of 1.10 nA, 11 % of its 10 nA (code 1 in 40 samples of ``bias_code`` at tt after extraction, below). The step from code 31 to 32 exchanges 31 units for 32 others, so its sigma is about sqrt(63) x 1.10 nA, 8.7 nA or 0.87 LSB. With a mean of one LSB, a step under half an LSB then comes in more than a quarter of samples and a step below zero in about one in eight. The stretch row ``bias_carry_mismatch`` prints that step for 40 samples at tt, and has no bound.

A failing step at the major carry means that code 32 gives less bias current than code 31. The adaptive bias of the next release chooses a code for the input's slope, and a stage's bandwidth follows its tail current, so at the carry a step up in code could lower the bandwidth by up to a few percent where the selector expects 3 % more. A selector that searches the code monotonically (a successive approximation, or a step up on each late crossing) could then settle one code short of the bandwidth it needs, or hunt between 31 and 32. Larger units would shrink the sigma as the square root of their area, at a cost in area the block cannot spare, so the selector is left to step over the carry by more than one code where it must.

Layout
------

``layout/zcd_bias.tcl`` draws the cell over the package's primitives with the same ``check`` and ``draw`` procs as the other cells. The 73 units and their dummies form one array of ten rows inside an n-tap ring tied to VDD, and the switches, inverters, shunts and the bias diode form a band of two rows under it, over the VSS rail. Rows of the array face each other in pairs across their gate pads, which share their contacts and one IREF bar in met1, and a VDD rail runs between the pairs. Each row is a dummy at each end and cells of two fingers that share a drain, with every source on VDD. The plan, bottom row first, with D a dummy finger and | a break in the diffusion:

.. list-table::
   :header-rows: 1

   * - rows
     - cells, left to right
   * - 1 and 10
     - D, branch 5, branch 4, branch 4, branch 5, D
   * - 2 and 9
     - D, branch 3, branch 5, branch 5, branch 3, D
   * - 3 and 8
     - D, branch 5, reference, reference, branch 5, D
   * - 4 and 7
     - D, branch 4, branch 5, branch 5, branch 4, D
   * - 5
     - D, branch 0 (one finger), \|, D, branch 2, reference, D
   * - 6
     - \|, D, branch 1, branch 2, D

Branches 3, 4 and 5 lie symmetrically about the array's centre in both directions, and so do eight of the reference's ten fingers. Rows 5 and 6 hold the rest: branch 2's two cells, the reference's fifth cell and branch 1's one cell lie off the centre by up to a cell, and branch 0's single finger sits at the left end of row 5, beside its dummy. A gradient then moves the small branches most, where it costs least: branch 1 is 2 of the 63 units. A dummy faces only a dummy or nothing, so no live gate pad meets a tied-off one, and ``check`` refuses a plan that breaks this or that does not hold each branch's finger count. Each row carries at most two branch drains on met2 tracks, and one met3 spine a branch drops to its switches' D column. The band holds each branch's switches beside its inverter's PMOS, in the order 4, 1, 5, 0, 2, 3, with the shunts and the inverters' NMOS under them and the diode at the right end. BIAS is the met1 rail over the switch row, IREF the lowest gate bar, B0..B5 the straps that join each inverter's two gates, VDD the top of the ring and VSS the bottom rail. The wiring comes to 250.8 fF in all (``zcd_bias.wiring_fF`` in the run below). It sets how fast BIAS settles after a code change, not its level.

The cell measures 959.9 um2 (44.93 by 21.37 um) in ``signoff run signoff/zcd.toml`` at commit 04d3355. That is nearly twice the 500 um2 that the architecture budgets for the DAC. The array of 94 fingers (73 units and 21 dummies) takes about two thirds of it, and the band and the ring the rest. With stage 1 and the latch as drawn (244.7 and 166.1 um2) and the architecture's 700 um2 for stages 2 and 3 and 400 um2 for the top level, the block comes to about 2470 um2 against its 2500 um2 row, so stages 2 and 3 must come in under their budget. Units of 1 x 2 um would halve the array, at the mirror error of the table above.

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
     - 567 to 693 nA, every corner
   * - bias_carry_mismatch (stretch)
     - ``bias_code.carry_lsb``
     - none, 40 samples at tt

The bench is held to a behavioural stand-in in ``tests/benches.test`` (benches-8.x): a binary DAC, one whose major carry steps down, one with a missing code (B0 switching nothing), the least step just under and just over half an LSB at the bottom and at the major carry, code 0 current just under and just over half an LSB, a cell that returns current to its bit lines at code 0, one whose output does not move with the code, and no cell.

Measured after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/zcd.toml`` at commit 04d3355, on the netlist that Magic extracts from the layout:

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
     - 10.05
     - 633.1
     - 0.959, 7
     - 0.963
     - 0.016
     - 0.21
   * - slow_cold
     - 9.42
     - 593.2
     - 0.930, 31
     - 0.930
     - 0.013
     - 0.02
   * - slow_hot
     - 10.03
     - 631.9
     - 0.960, 7
     - 0.964
     - 0.028
     - 0.80
   * - fast_cold
     - 10.02
     - 631.1
     - 0.959, 7
     - 0.961
     - 0.015
     - 0.03
   * - fast_hot
     - 10.55
     - 665.0
     - 0.976, 7
     - 0.981
     - 0.050
     - 39.4
   * - slow_fast
     - 9.74
     - 613.8
     - 0.947, 31
     - 0.947
     - 0.017
     - 0.02
   * - fast_slow
     - 10.29
     - 648.4
     - 0.985, 55
     - 0.986
     - 0.015
     - 11.7

Both binding rows are met at every corner: the least step is 0.93 LSB (slow_cold) against 0.5, and code 0 puts at most 0.0047 LSB into the diode (fast_hot) against 0.5. The top code stays within 567 to 693 nA, from 593 nA at slow_cold to 665 nA at fast_hot. At the slow corners the least step is the major carry, where branch 5's drains sit lowest (see Headroom), and elsewhere it is the step from code 7 to 8. At fast_hot the off branches return 39 nA through the shunts to the bit lines at code 0, which the single or stacked switches of the leakage table would have put into the diode.

The hand calculation above gives 635 nA for the top code at tt, against 633.1 nA measured (ratio 1.003), and 661 nA at fast_hot against 665.0 nA (1.006). One step is 10.08 nA by calculation at tt, against a mean step of 10.05 nA (0.997) and a step from code 0 to 1 of 10.19 nA (1.011).

Under mismatch, in 40 samples at tt on the same netlist, one unit (code 1) has a sigma of 1.10 nA, 10.5 % of its current. The step at the major carry has a mean of 0.86 LSB and a sigma of 0.77 LSB, against 0.87 LSB from the unit's sigma. It runs from -0.99 to 2.69 LSB: 14 of the 40 samples fall under half an LSB, and 4 step down. These figures were read from the run's ``build/signoff/zcd/spec/bias_code/tt_sample_*/run.log``.

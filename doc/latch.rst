The ZCD's unidirectional latch
==============================

The latch (``zcd_latch``) follows stage 3 of the preamplifier and turns its crossing into a logic edge. It keeps the behaviour of the thesis's latch ("Design and Optimization of Low-power Level-crossing ADCs", section 4.3.1, figure 4.11): while INP is below INN, OUT is low and the latch tracks; OUT rises when INP passes INN and then stays high whatever the input does, until RST; once it has fired, its bias current is cut. This holds at every bias code from 1 to 63. The thesis's complementary self-biased cell is not used, because its PMOS pair sees only VDD minus VCM of gate drive (finding R1 of ``doc/design_review.rst``). Its inputs here are NMOS LVT devices at the stage 3 common mode, and its tail is mirrored from the bias line, so its current follows IREF at every corner. Its sizes in ``designs/zcd/sizes.tcl`` follow from the calculation below.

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
   * - INP, INN
     - in
     - stage 3's outputs, about VCM (0.65 V)
   * - RST
     - in
     - reset, active high, 1.0 V logic; assert after power-up and after any time at bias code 0, before OUT is used
   * - OUT
     - out
     - high from the crossing until RST
   * - BIAS
     - in
     - the bias line, gate of the bias DAC's NMOS diode

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - role
     - drain, gate, source
     - W x L (um), fingers
   * - M1, M2
     - input pair
     - X, INP, T and A, INN, T
     - 1 x 0.5, 1 each
   * - M3, M4
     - PMOS mirror, M4 the diode
     - X, A, VDD and A, A, VDD
     - 1 x 2, 2 each
   * - M5 to M7
     - tail, three units in series
     - T to N, gates on BIAS
     - 1 x 1, 1 each
   * - M8
     - tail switch
     - N, EN, VSS
     - 1 x 0.15, 1
   * - M9
     - sense switch
     - S, RST, VDD
     - 1 x 1, 1
   * - M10
     - sense
     - Y, X, S
     - 1 x 2, 1
   * - M11 to M13
     - limit, three units in series
     - N to Y, gates on BIAS
     - 1 x 1, 1 each
   * - M14
     - hold, ``pfet_01v8``
     - Y, EN, VDD
     - 1 x 2, 1
   * - M15
     - clear
     - Y, RST, VSS
     - 1 x 0.15, 1
   * - M16 to M19
     - NOR of Y and Q into QB
     - PMOS 1 x 1, NMOS 1 x 0.15
     -
   * - M20 to M23
     - NOR of RST and QB into Q
     - PMOS 1 x 1, NMOS 1 x 0.15
     -
   * - M24, M25
     - inverter, EN = not Q
     - PMOS 1 x 1, NMOS 1 x 0.15
     -
   * - M26, M27
     - output inverter, OUT = not EN
     - PMOS 1 x 1, NMOS 1 x 0.15
     -
   * - M28
     - leakage replica, always off
     - C, VDD, VDD
     - 1 x 2, 1
   * - M29
     - replica diode
     - C, C, VSS
     - 1 x 1, 1
   * - M30
     - set-node sink
     - Y, C, N
     - 1 x 1, 2
   * - M31
     - tail sink
     - T, C, N
     - 5 x 1, 1

Every device is LVT but the hold device M14. M1, M2 and the mirror form a five-transistor amplifier whose output X sits near VDD while INP is below INN. X drives the gate of the sense device M10, which feeds the set node Y against the limit stack, a current sink from the bias line. While INP is below INN, M10 is off and the limit stack holds Y low. When INP passes INN, X falls, M10 outruns the limit stack and Y rises. The NOR pair is a set-reset latch with reset winning: Y sets Q, RST clears it. Once Q is high, EN falls: the tail switch M8 opens, the limit stack loses its path to ground through M8, and the hold device M14 pulls Y to VDD, so the latch keeps its decision with no bias current. OUT is EN inverted, so the latch's own nodes do not carry the output load.

While RST is high, Q is held low, so EN is high and the tail runs. The sense switch M9 is open, so M10 cannot pull Y up, and the clear device M15 holds Y low. With INP above INN during reset the supply current is the tail's alone: no device pulls against another. When RST falls with INP still above INN, M9 closes onto an X that is already low, and OUT rises without waiting for a new crossing (finding S2): after extraction 16.8 ns after RST falls at tt and 31.3 ns at slow_cold, the slowest corner (``release_ns`` of ``latch_reset``, in the run of commit 9e0a071 under Measured after extraction), with INP 0.25 V above INN driven from ideal sources (``latch_reset``); a resistive source such as stage 3's outputs, or a smaller overdrive, makes the release slower.

At the low codes the latch's currents fall to the scale of its PMOS devices' leakage at 85 C with a fast PMOS. M28 is an LVT PMOS of the sense device's size whose gate sits at its source, so it passes only that leakage, into the diode M29. The mirrors of that diode take twice the leakage from Y through M30 and five times it, in a finger five times as wide, from the tail node through M31, both through the enable switch, so they stop with the tail when the latch fires. The sink on Y holds the set node against the sense device's own leakage, and the sink on the tail gives the input pair enough current to move X against the mirror's. Both follow the leakage over process and temperature and vanish at the cold corners, where the top code's behaviour is that of the latch without them. The hold device is a switch, and being ``pfet_01v8`` it leaks nothing.

Sizing
------

At the top code the bias DAC sinks 252 nA into one 1 x 2 um ``nfet_01v8_lvt`` finger, which is also the unit finger of every stage tail ("The ZCD's bias current DAC", ``doc/bias.rst``). The first bias line sank 630 nA into two 1 x 1 um units. The latch's tail is three 1 x 1 um units in series on the bias line, as before. The decks ``doc/latch/mirror_*.sp`` give the tail's current with 0.2 V across it, and the bias line's voltage:

.. list-table::
   :header-rows: 1

   * - corner
     - BIAS (V)
     - tail (nA)
     - tail on the first bias line (nA)
   * - tt, 27 C, 1.0 V
     - 0.494
     - 87.0
     - 94.9
   * - ss, -40 C, 0.95 V
     - 0.567
     - 83.1
     - 91.6
   * - ff, 85 C, 1.05 V
     - 0.432
     - 91.4
     - 98.0
   * - fs, 85 C, 1.0 V
     - 0.489
     - 84.1
     - 96.2

The first two columns come from ``cd doc/latch && ngspice -b mirror_tt.sp`` (and ``mirror_ss_cold.sp``, ``mirror_ff_hot.sp``, ``mirror_fs_hot.sp``) at commit 98d3504, the last from the same decks at commit d27437a. With the same three units the tail draws about 8 % less at tt on the new line, and between 7 % (ff, 85 C) and 13 % (fs, 85 C) less at the other corners. The three-unit tail is kept because its current stays further inside the latch's 0.2 uA share, and the fit that the sizer reads is made on the new line (see Fit), so the sizer sees the slower latch. The tail's units are no longer the diode's own, and its current spreads a little more over the corners, 83.1 to 91.4 nA against 91.6 to 98.0 nA. The limit stack is the same three units and sinks about the same current.

At the crossing each side of the pair carries half the tail, about 43.5 nA, in weak inversion, so its gm is about 43.5 nA / (1.35 x 25.9 mV) = 1.24 uS at tt.

The PMOS devices are long because the LVT PMOS leaks heavily at short lengths. ``doc/latch/leakage.sp`` (``ngspice -b leakage.sp`` in the same folder, at commit d27437a) at ff, 85 C, 1.05 V gives the off current of a 1 um wide ``pfet_01v8_lvt`` with its gate at its source:

.. list-table::
   :header-rows: 1

   * - L (um)
     - 0.35
     - 0.5
     - 1
     - 2
   * - off current
     - 248 nA
     - 44.4 nA
     - 4.70 nA
     - 0.90 nA

A 1 x 0.15 um ``nfet_01v8_lvt`` leaks 0.14 nA there, so the logic NMOS stay short. The sense device sits on Y against an 87 nA limit and is 2 um long (0.9 nA). The logic PMOS are 1 um long, which keeps the leakage of the fired latch to a few nanoamperes.

The mirror must stay saturated at the fast PMOS corners, where a diode at half the tail needs little VSG. The mirror decks at commit 567252e give its VSG at 43.5 nA, half the tail on the new line:

.. list-table::
   :header-rows: 1

   * - mirror diode
     - tt, 27 C
     - ss, -40 C
     - ff, 85 C
     - fs, 85 C
   * - 1 x 1 um, 2 fingers
     - 0.319 V
     - 0.554 V
     - 0.116 V
     - 0.067 V
   * - 1 x 2 um, 2 fingers
     - 0.389 V
     - 0.614 V
     - 0.189 V
     - 0.131 V

A diode in weak inversion saturates from about four thermal voltages, 0.123 V at 85 C. With 1 um the fs, 85 C diode sits under that, the amplifier's gain collapses, and a trial of that size did not fire at 10 mV of input. With 2 um it sits 8 mV above it, where it kept 19 mV at 52 nA on the first bias line (0.142 V, the same deck at commit d27437a). The margin is thin. The latch still fires at fs, 85 C at every slope of the fit, and its fire rows pass at fast_hot and at slow_fast (fs, 27 C) in the run below. At ss, -40 C, 0.95 V the diode leaves A at 0.34 V, above the pair's source.

The sense device is one finger of the mirror's size against the mirror's two, so at the crossing it carries half of one side's current, about 22 nA. The limit stack's 87 nA then holds Y low with a margin of four, and the latch fires once X has fallen far enough for M10 to carry four times that, a small fraction of a millivolt of input at the amplifier's gain. A sense device as wide as the mirror would leave a margin of two. At ff, 85 C leakage eats into that margin, and a trial at it sat at its threshold with the input held at the crossing, where Y stood half high and the NOR gate drew several times the latch's budget.

Low codes
~~~~~~~~~

Every current of the latch follows the bias line, so at code 1 it is a sixty-third of the top code's, while the PMOS leakage stays where it is. At fs, 85 C, 1.05 V, ``cd doc/latch && ngspice -b low_code.sp`` (commit 9e0a071) gives, with the bias diode at one unit of 4 nA:

.. list-table::
   :header-rows: 1

   * - device at code 1
     - current (nA)
   * - sense device M10, gate at its source, into Y
     - 2.93
   * - hold device as LVT, the same
     - 2.93
   * - hold device as ``pfet_01v8``
     - 0.001
   * - one side of the mirror into X, gate at its source
     - 5.23
   * - limit stack, three units
     - 1.40
   * - latch tail, three units
     - 1.49
   * - set-node sink M30, two fingers
     - 5.05
   * - tail sink M31
     - 20.4

Without the replica's sinks the sense and hold devices put 5.9 nA into Y against the limit stack's 1.40 nA, so the latch fires with INP below INN, and X cannot move, because the mirror passes more than the whole tail. With them Y is held by 6.45 nA against the sense device's 2.93 nA, and the pair steers 21.9 nA against the mirror's 5.23 nA. The sink on Y was first one finger. It held the nominal latch, but with mismatch 4 of 160 samples of the extracted cell fired early at code 1 (``signoff sim signoff/zcd.toml low_code_latch --corner slow_fast --at temp=85 --at vdd=0.95,1.05 --at code=1,2,3,4`` at commit 345d4be), and 2 of 100 samples of the schematic at code 1, 1.05 V, so it has two, which held all 100 (``signoff sim ... --schematic --samples 100`` of ``low_code_latch`` with a configuration not committed that gave the rows 100 samples). A longer sense device would leak less, but in trials on the schematic a sense device 5 um long with no sinks could not outrun the limit stack at sf, -40 C with 10 mV of input, and the fit failed there. At fs, 85 C the tail sink adds about 20 nA to the tail at the top code too, which raises the mirror diode's VSG above the margin named above.

Current
-------

Tracking, the latch draws its tail current and the replica's. Held at the crossing it draws the tail plus the sense current that the limit stack sinks, about 87 + 22 = 109 nA at tt from the figures above. Fired, it draws only leakage, and with RST high and INP above INN it draws the tail alone. The architecture gives the latch 0.2 uA at the top code. After extraction the largest of the three states is 0.104 uA at tt and 0.137 uA at fast_hot, where the PMOS leak most, and the row is met with 31 % to spare at its worst corner (``signoff run signoff/zcd.toml`` at commit 9e0a071, under Measured after extraction). On the schematic the fit gives 0.107 uA at tt and 0.164 uA at fs, 85 C, its largest, of which about 20 nA is the tail sink's (``make fits`` at commit 9e0a071, under Fit).

Speed
-----

X carries the sense device's gate and the drains of M1 and M3. At the crossing the sense gate is 4.70 fF (``cd doc/latch && ngspice -b node_x.sp`` after ``make views``, at commit 567252e, 4.75 fF on the first bias line), well under its oxide capacitance of about 17 fF because the device sits in weak inversion, and with the drains' junctions X comes to about 6 fF. Near the crossing the amplifier integrates the pair's current into that node, and X must fall about 0.45 V, from VDD to the point where M10 outruns the limit stack. At the slow end of the range the pair works as a transconductor on a ramp, and the time to move X by dV is about sqrt(2 C dV / (gm a)): with C = 6 fF, gm = 1.24 uS and a = 0.481 V/us (the slow end at tt in the sign-off run of commit 98d3504) this is 95 ns. At the fast end the pair is steered at once and X slews at the tail current over C, 87 nA / 6 fF, and 0.45 V takes about 31 ns. The fit of commit 9e0a071 (``make fits``, under Fit), read with ``::bitsiz::latch::delay``, gives 147.6 ns at 0.481 V/us and 75.1 ns at 28.6 V/us at tt on the schematic (145.8 and 80.7 ns before the replica, in the fit of commit 98d3504). X therefore accounts for about two thirds of the delay at the slow end and about two fifths at the fast end. Most of the rest is Y, which must rise against the limit stack while M10's current is still growing, and which carries the NOR gate's 1 x 1 um PMOS input, in inversion while Y is low. The logic after Y adds a few nanoseconds.

The delay falls from the slow end of the range to the fast end, and that spread adds to the chain's dispersion. Stage 1 as now drawn has 21.5 to 24.8 dB of gain, so its gain cubed, which ``latch_fire`` takes for the slow end, lies above 60 dB at every sign-off corner (64.6 dB at fast_hot). Over the ends that stage 1 delivers at slow_cold in the sign-off run of commit 9e0a071 (1.79 to 27.6 V/us), the fit, read the same way at ss, -40 C, gives a spread of 9.8 ns on the schematic, and extraction gives 5.6 ns. At fast_cold (0.882 to 32.1 V/us) the fit gives 43.0 ns and extraction 46.1 ns, and at fast_hot (0.578 to 29.8 V/us) 66.5 and 68.8 ns, the widest of the run. Between the ends of the fit's whole range, 0.3393 and 100 V/us, the delay falls by 57.4 ns at ss, -40 C and by 82.3 ns at ff, 85 C, 1.05 V, so the chain must hand the latch slopes well above the range's slow end. With three stages near 4 MHz the chain's own dispersion is already close to the 60 ns row (``doc/delay_model.rst``), so the sizer has to count the latch's share through the fit, and may buy it back with chain gain, which raises the slow end of the latch's range. A shorter sense device would shrink X's capacitance, but it leaks (table above) at the fast hot corners, where the latch then fires late or not at all.

Layout
------

``layout/zcd_latch.tcl`` draws the cell over the package's primitives with the same ``check`` and ``draw`` procs as stage 1. From the bottom: the tail and limit units in one diffusion run with one BIAS bar over the VSS rail, the pair with a dummy at each end in a closed p-tap ring and the tail switch beside it, the hold device and the mirror under the VDD rail, the logic PMOS row with the sense device beside its switch, and the logic NMOS under a second VSS rail. X climbs in one column from the pair's drain through the mirror's shared drain to the sense gate, which has a single poly contact in place of the kit's full-length pad. The pair has one finger a side, so it cannot be placed in common centroid. Its offset divides by the chain's gain before it reaches the block's input.

The replica's devices fill gaps of that floorplan. One finger of the set-node sink M30 ends the stack row at its Y end and shares M13's Y column, and the other stands on the tail sink M31, which lies on its side over the stack's left end, in place of the BIAS bar's first part. The replica diode M29 sits past the stack's T end. The replica M28 is the same bare cell as the sense device and stands over it, between the clear device and the output inverter's NMOS, with its gate contact at the end away from the sense gate's. C runs on met4 along the upper VSS rail, down the right edge on met3 and along the lower rail on met2.

X carries 1.70 fF of wiring and Y 4.82 fF, of 45.5 fF in the whole cell, and C 8.40 fF (the coupling and ground capacitors on each net in the netlist that ``signoff run signoff/zcd.toml`` extracts at commit 9e0a071). Before the replica X carried 1.67 fF and Y 4.44 fF, of 36.0 fF (commit 05b9996). X is the sensitive node: a first floorplan that ran X 5.5 um along the mirror on met2 put 2.90 fF on it, and the delay at tt at 127.9 ns against 117.6 ns with the present floorplan (``signoff run signoff/zcd.toml`` at commits ad3a767 and 05b9996, both on the first bias line).

The cell measures 166.8 um2 in signoff's figure, its layout's bounding box (its LEF outline is 13.68 by 11.94 um, 163.3 um2), within the 170 um2 that the architecture budgets for the latch. The mirror's 2 um devices set the length of its row, and the logic row the cell's width. The architecture's budget for the whole block sums to 2320 um2 against the 2500 um2 row, and the bias DAC now runs 99.7 um2 over its share ("The ZCD's bias current DAC", Layout).

Benches
-------

Every bench runs at the seven sign-off corners on the netlist that Magic extracts. The latch's supply is a source of its own, so the bias reference does not count.

``benches/latch_fire.sp`` ramps INP minus INN about VCM at the two ends of the slope range that stage 3 delivers at that corner (finding R14). Stages 2 and 3 are not sized yet, so stage 1 stands in for both, and the deck measures it at the same corner. The slow end is the request's slowest slope, 0.3393 V/ms, times stage 1's DC gain cubed. The fast end is stage 1's differential slew on its 5 fF loads, read between 20 and 80 % of its swing after a step across its input range. The ramp starts at stage 1's clamp, after a reset, and the delay runs from the input's crossing to OUT at half supply. The rows hold OUT under 10 % of the supply up to the crossing and above 90 % one microsecond after it, at each end. The delays and the two slopes are stretch rows.

``benches/latch_reset.sp`` holds INP 0.25 V above INN, lets the latch fire, asserts RST for 1 us and releases it. The rows hold OUT under 10 % of the supply through the reset and above 90 % 500 ns after release, and the supply current during reset under the latch's 200 nA share.

``benches/latch_current.sp`` releases the latch with INP 10 mV below INN, holds the input at the crossing, then 10 mV above, and reads the supply current over the last 300 ns of each state (finding R7). ``idd_ua`` is the largest of the three and is printed only when OUT was low while tracking and high at the end.

``benches/low_code_latch.sp`` biases the latch from the drawn bias DAC (``zcd_bias``) with IREF 100 nA sunk and the code held as static logic levels. RST comes from an inverter and OUT drives 5 fF and an inverter, both drawn from kit devices in the deck. The code steps from 63 to the code under test 2 us after RST falls, INP is held 50 mV below INN through 100 kOhm on each input for 500 us, and then 50 mV above it for 20 us. ``early_frac`` is the largest OUT over the supply before the step of the input, and ``fire_frac`` OUT over the supply at the end. The rows ``low_code_latch_early`` (at most 0.1) and ``low_code_latch_fire`` (at least 0.9) run codes 1 to 4 at fs and ff at 85 C at 0.95 and 1.05 V (the corners slow_fast and fast_hot at 85 C), where the PMOS leak most, and a pair of rows runs 20 mismatch samples of codes 1 to 4 at fs, 85 C, 1.05 V.

``benches/latch_input.sp`` reads each input's capacitance with RST high. It is run by the fit only, and ``latch_fire`` takes its ends from the fit where the fit sets them (both under Fit).

Measured after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/zcd.toml`` at commit 9e0a071, on eight cores and on the netlist that Magic extracts from the layout, gives:

.. list-table::
   :header-rows: 1

   * - corner
     - slopes (V/us)
     - delay (ns), slow and fast end
     - largest current (uA)
     - current in reset (nA)
   * - tt
     - 1.08, 29.8
     - 136.2, 95.2
     - 0.104
     - 82.6
   * - slow_cold
     - 1.79, 27.6
     - 149.6, 144.0
     - 0.094
     - 49.2
   * - slow_hot
     - 1.16, 27.5
     - 149.2, 111.4
     - 0.101
     - 82.1
   * - fast_cold
     - 0.882, 32.1
     - 127.1, 81.0
     - 0.109
     - 82.4
   * - fast_hot
     - 0.578, 29.8
     - 143.9, 75.1
     - 0.137
     - 105.4
   * - slow_fast
     - 1.12, 27.6
     - 132.1, 81.3
     - 0.105
     - 75.1
   * - fast_slow
     - 1.02, 32.0
     - 146.4, 117.4
     - 0.112
     - 90.5

Every fire and reset row is met at every corner. ``latch_current`` is met with 0.137 uA at worst (fast_hot) against 0.2 uA, and ``latch_reset_current`` with 105.4 nA at worst (fast_hot) against 200 nA. OUT stays under 7e-6 of the supply before the crossing and under 2e-5 in reset, and ends within 4e-6 of the rail after the crossing and after release. In reset with INP 0.25 V above INN the latch draws between 49 nA (slow_cold) and 105 nA (fast_hot). The slopes come from stage 1 as now drawn, whose gain cubed is 6 to 13 dB above that of the stage 1 behind the run of commit 98d3504, so the slow ends lie higher and the delays there are shorter than that run's (169.8 ns at 0.481 V/us at tt), and the two runs cannot be compared slope for slope. The fit compares the latch before and after the replica at the same slopes (Speed, and Fit).

The low-code rows are met on the extracted cells in the same run: at codes 1 to 4, at fs and ff at 85 C, 0.95 and 1.05 V, OUT stays under 5.1e-5 of the supply for the 500 us with INP below INN, and then fires within 0.25 to 0.74 us (``fire_us``, read with the bench's 500 ns step cap), and in the 80 mismatch samples at fs, 85 C, 1.05 V it stays under 4.4e-5 and fires in every one. The same bench at the seven sign-off corners, each at its own temperature and supply, holds OUT under 7.9e-6 of the supply and fires at codes 1 to 4 (``signoff sim`` on the cells of commit 47b3f81, with a configuration not committed that gives the row every corner). On the latch before the replica (``signoff run signoff/zcd.toml --only spec`` at commit 45e43e6, which added these benches to the cells of commit 524c8bb) OUT rose with INP below INN at codes 1 to 3 at every one of those corners and supplies but ff, 85 C, and in 52 of the 80 mismatch samples.

In this run slow_fast runs the kit's ``fs`` section (slow NMOS, fast PMOS) and fast_slow runs ``sf`` (``signoff/zcd.limits.toml``, finding R29 of ``doc/design_review.rst``). The run of commit 05b9996 on the first bias line ran them the other way round, so its figures for those two corners cannot be compared with these.

The benches are held to a behavioural stand-in in ``tests/benches.test`` (benches-5.x to 7.x): a known decision and delay at both ends, a latch that fires early, one that never fires, one that ignores RST, and each of the three currents as the largest in turn. One weakness is listed in ``tests/misses``: a decision only slightly ahead of the crossing at the fast end does not reach OUT before the crossing, so the early row cannot see it (benches-5.6).

Fit
---

``bitsiz fit latch`` (``make fits``) writes ``build/fits/latch.tcl``, from which the sizer reads the latch's delay against input slope, its supply current and the input capacitance of each side. It runs on the schematic netlists at the 17 evaluation corners: tt, ss, ff, sf and fs at -40, 27 and 85 C, each at its process's sign-off supply (ss 0.95 V, ff 1.05 V, the others 1.0 V), then ff and fs at 85 C and 0.95 V. A corner is named by its process, temperature and supply, so ff at 85 C is two corners. Each corner has three ngspice processes, one a bench.

The slope range is the same at every corner, from 0.3393 V/us to 100 V/us. The slow end is the request's slowest slope (``slope_v_per_ms`` min, 0.3393 V/ms) times the least chain gain that a design may have (``gain_db`` min, 60 dB), both read from ``specs/zcd.tcl``. The fast end is ``greatest_slew`` in ``lib/bitsiz/latch.tcl``, the greatest stage 3 slew that the sizer will consider. The earlier fit took both ends from stage 1, its gain cubed and its slew, so at ff, 85 C it began at 1.08 V/us, and a chain of less gain handed the latch slopes outside the fit where its delay is longest (findings R14 and R15). The range no longer depends on any chain.

``latch_fire`` runs 11 slopes spread evenly in log slope, a ratio of 1.77 between neighbours. The fit sets ``.param slowest`` and ``.param fastest`` (V/s) in the deck, and ``.param start``, the level the ramp starts from, to 0.5 V (``start`` in ``lib/bitsiz/latch.tcl``). Where they are 0, as sign-off runs the bench, each is taken from stage 1 as described under Benches. The fit comes before the sizer, which may change stage 1, so its deck takes stage 1 as committed (``build/committed/netlist/zcd_stage1.spice``, from ``designs/zcd/sizes.tcl``), and the fixed start keeps stage 1's clamp out of the latch's ramps; stage 1 is still in the deck, on the shared bias line, and its gain cubed is still printed as ``chain_gain_db``. Each transient ends 1 us after the crossing, so at the slow end at tt, where the ramp takes 1.47 us from 0.5 V to the crossing, it runs for 2.87 us. The fit keeps the slopes it asked for, and fails on a wrong decision or a missing delay at any slope, and where a slope that the bench printed differs from the one asked for by more than 1e-5. ``latch_current`` is run as before.

``benches/latch_input.sp`` holds RST high, so the latch stays in one state through the operating point, and biases INP and INN at VCM (0.65 V). An AC run at 1 MHz drives both inputs in antiphase, 0.5 V each, as stage 3 drives them, and each side's capacitance is Im(I) / (2 pi f V) of its own source (``cin_inp_ff``, ``cin_inn_ff``). The bench prints ``rst_state`` (RST over the supply) and ``out_frac`` (OUT over the supply), and the fit fails a run that was not in reset. INP's figure is mostly the gate-drain capacitance of M1 multiplied by the gain to X, which follows the difference of the inputs. With INN held at VCM and INP driven alone, X moves half as far, and the bench's ``cin_inp_alone_ff`` and ``cin_inn_alone_ff`` gave 5.40 and 1.59 fF at tt with the code of commit 8fc0704, on the first bias line. The sizer takes the antiphase figures, 8.93 and 2.29 fF at tt in the fit of commit 9e0a071, against 9.9 and 2.3 fF in finding R18.

The file holds one entry a corner:

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - process, temp, vdd
     - the corner
   * - chain_gain_db
     - stage 1's gain cubed at the corner, as ``latch_fire`` prints it
   * - slopes, delays
     - the fitted points, V/s and s
   * - idd_ua
     - the largest supply current of ``latch_current``, uA
   * - cin_inp_f, cin_inn_f
     - each side's input capacitance in reset, F

The reader checks every key of every corner, and fails, naming the file, on a missing key, a repeated corner, a garbled number, slopes that do not rise or a count of slopes other than the file's ``points``, and when any of the 17 corners is missing. A corner is matched by its process and by the values of its temperature and supply. The sizer reads the fit through these procs of ``::bitsiz::latch``, each given the fit and a corner as a dict of process, temp and vdd:

.. list-table::
   :header-rows: 1

   * - proc
     - result
   * - ``entry FIT CORNER``
     - the corner's entry
   * - ``delay FIT CORNER SLOPE``
     - delay in s at a slope in V/s, linear in log slope between fitted points
   * - ``current FIT CORNER``
     - ``idd_ua``
   * - ``input FIT CORNER``
     - ``inp_f`` and ``inn_f``, F
   * - ``range FIT CORNER``
     - least and greatest slope, V/s

A slope outside the fit is refused with an error that names the slope, the corner and the range. It is never read at the nearer end. Only round-off of one part in 10^9 is read at the end, so both ends are accepted exactly. The delay model's latch term (``delay::latch_term``) takes a corner in the same form and reads the fit at the chain's output slope, and where no fit exists the chain keeps its flag.

The delay is convex in log slope, so linear interpolation reads high between points. ``tests/latch_sim.test`` runs ``latch_fire`` at tt at 21 slopes over the same range, every second one halfway in log slope between fitted points, and holds the fit within 1 ns of it (latch_sim-1.2). With the code of commit 8fc0704, on the first bias line, the fit read 0.82 ns high at 0.451 V/us, 0.41 ns at 4.38 V/us and at most 0.25 ns above 7 V/us. The same comparison at ff, 85 C, 0.95 V gave at most 0.85 ns. With 9 points, against runs at 17 slopes, it gave 1.33 ns at tt and 1.26 ns at ff, 85 C, 0.95 V, so 11 points are used. The latch with its leakage replica reads at most 0.82 ns high, at 13.7 V/us at tt (``tclsh tests/all.tcl -files latch_sim.test`` on the build of commit 9e0a071), against 0.94 ns before it (CI at commit 524c8bb).

``make fits`` (``tclsh bin/bitsiz fit latch``) at commit 9e0a071 took 53 s on eight cores and gives:

.. list-table::
   :header-rows: 1

   * - process
     - temp (C)
     - vdd (V)
     - delay at 0.3393 V/us (ns)
     - delay at 100 V/us (ns)
     - current (uA)
     - INP (fF)
     - INN (fF)
   * - tt
     - -40
     - 1.0
     - 157.3
     - 90.2
     - 0.104
     - 11.20
     - 2.27
   * - tt
     - 27
     - 1.0
     - 164.8
     - 85.5
     - 0.107
     - 8.93
     - 2.29
   * - tt
     - 85
     - 1.0
     - 167.5
     - 81.0
     - 0.114
     - 7.81
     - 2.26
   * - ss
     - -40
     - 0.95
     - 176.6
     - 119.2
     - 0.097
     - 10.56
     - 2.24
   * - ss
     - 27
     - 0.95
     - 181.2
     - 108.2
     - 0.099
     - 8.35
     - 2.27
   * - ss
     - 85
     - 0.95
     - 184.5
     - 99.9
     - 0.104
     - 6.99
     - 2.27
   * - ff
     - -40
     - 1.05
     - 143.8
     - 72.9
     - 0.112
     - 12.28
     - 2.28
   * - ff
     - 27
     - 1.05
     - 150.5
     - 71.7
     - 0.116
     - 9.86
     - 2.29
   * - ff
     - 85
     - 1.05
     - 149.2
     - 66.9
     - 0.137
     - 9.56
     - 2.24
   * - sf
     - -40
     - 1.0
     - 166.5
     - 107.7
     - 0.115
     - 14.22
     - 2.06
   * - sf
     - 27
     - 1.0
     - 167.8
     - 99.4
     - 0.115
     - 10.84
     - 2.18
   * - sf
     - 85
     - 1.0
     - 171.3
     - 92.7
     - 0.117
     - 8.89
     - 2.21
   * - fs
     - -40
     - 1.0
     - 158.7
     - 83.0
     - 0.096
     - 9.63
     - 2.35
   * - fs
     - 27
     - 1.0
     - 162.5
     - 80.0
     - 0.106
     - 8.43
     - 2.31
   * - fs
     - 85
     - 1.0
     - 150.4
     - 66.9
     - 0.164
     - 7.90
     - 2.27
   * - ff
     - 85
     - 0.95
     - 149.6
     - 68.5
     - 0.136
     - 9.64
     - 2.23
   * - fs
     - 85
     - 0.95
     - 151.0
     - 67.7
     - 0.163
     - 7.90
     - 2.27

The least delay lies at 18 V/us, 5 to 16 ns under the figure at 100 V/us. Over the whole range the delay spans 64 ns (sf, -40 C) to 98 ns (tt and ss at 85 C), more than the 60 ns dispersion row, so a chain near the 60 dB limit, which hands the latch slopes from 0.34 to 34 V/us, cannot meet the row with this latch. The two low-supply corners differ from the same processes at their sign-off supplies by at most 1.4 ns at either end.

Against the fit of commit 98d3504, before the replica, the delay at the ends of the range rises by 2 to 4 ns at the slow end and by up to 7.3 ns at the fast end (ss, -40 C). At fs, 85 C, where the tail sink carries about 20 nA, it falls by 12 ns at the slow end and 10 ns at the fast end (162.4 and 76.5 ns before), and the current rises from 0.140 to 0.164 uA. Between 10 and 60 V/us the delay is up to 6 ns shorter at every corner (73.4 against 80.7 ns at 18 V/us at tt): the tail sink's 5 um of diffusion on T lets the pair draw more than the tail current while the input moves fast. A trial with the tail sink 1 um wide put the delays at tt back within 1 ns of the latch before the replica.

The fit's own benches are held to it by ``tests/latch_sim.test``. Besides the interpolation check, fresh runs at four slopes over the fit's range put their second slope between fitted points. With the code of commit 8fc0704, on the first bias line, the fit read 107.81 ns against 107.21 ns at ss, -40 C (ratio 1.0056) and 84.72 ns against 84.27 ns at ff, 85 C, 0.95 V (1.0053), both at 2.258 V/us, and ``latch_input`` at tt gave 9.87 fF on INP and 2.26 fF on INN, with RST at the supply and OUT at 4.1e-8 of it.

The fit is made on the schematic, as the sizer needs it before any layout exists, so it leaves out the layout's wiring. At tt the fit of commit 9e0a071 gives 115.9 ns at 1.08 V/us where ``latch_fire`` on the extracted netlist gives 136.2 ns at the same slope in the sign-off run of the same commit, a ratio of 0.851, and 75.3 ns against 95.2 ns at 29.8 V/us (0.791); before the replica the same comparison at commit 98d3504 gave 0.859 and 0.796. The sizer must allow for that until the fit can read an extracted netlist.

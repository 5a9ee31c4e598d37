The ZCD's unidirectional latch
==============================

The latch (``zcd_latch``) follows stage 3 of the preamplifier and turns its crossing into a logic edge. It keeps the behaviour of the thesis's latch ("Design and Optimization of Low-power Level-crossing ADCs", section 4.3.1, figure 4.11): while INP is below INN, OUT is low and the latch tracks; OUT rises when INP passes INN and then stays high whatever the input does, until RST; once it has fired, its bias current is cut. The thesis's complementary self-biased cell is not used, because its PMOS pair sees only VDD minus VCM of gate drive (finding R1 of ``doc/design_review.rst``). Its inputs here are NMOS LVT devices at the stage 3 common mode, and its tail is mirrored from the bias line, so its current follows IREF at every corner. Its sizes in ``designs/zcd/sizes.tcl`` follow from the calculation below.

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
     - reset, active high, 1.0 V logic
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
     - hold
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

Every device is LVT. M1, M2 and the mirror form a five-transistor amplifier whose output X sits near VDD while INP is below INN. X drives the gate of the sense device M10, which feeds the set node Y against the limit stack, a current sink from the bias line. While INP is below INN, M10 is off and the limit stack holds Y low. When INP passes INN, X falls, M10 outruns the limit stack and Y rises. The NOR pair is a set-reset latch with reset winning: Y sets Q, RST clears it. Once Q is high, EN falls: the tail switch M8 opens, the limit stack loses its path to ground through M8, and the hold device M14 pulls Y to VDD, so the latch keeps its decision with no bias current. OUT is EN inverted, so the latch's own nodes do not carry the output load.

While RST is high, Q is held low, so EN is high and the tail runs. The sense switch M9 is open, so M10 cannot pull Y up, and the clear device M15 holds Y low. With INP above INN during reset the supply current is the tail's alone: no device pulls against another. When RST falls with INP still above INN, M9 closes onto an X that is already low, and OUT rises without waiting for a new crossing (finding S2): after extraction 16.8 ns after RST falls at tt and 29.7 ns at slow_cold, the slowest corner (``release_ns`` of ``latch_reset``, in the run of commit 05b9996 below).

Sizing
------

The bias line carries 630 nA into two units of 1 x 1 um at the top code, 315 nA a unit. The tail is three such units in series, so it follows the diode's unit at every corner, where a single longer device would follow it less closely. With 0.2 V across it, the decks ``doc/latch/mirror_*.sp`` (run as ``cd doc/latch && ngspice -b mirror_tt.sp`` and so on, at commit d27437a) give 94.9 nA at tt, 91.6 nA at ss, -40 C, 98.0 nA at ff, 85 C and 96.2 nA at fs, 85 C. The limit stack is the same three units and sinks about the same current.

At the crossing each side of the pair carries half the tail, about 47 nA, in weak inversion, so its gm is about 47 nA / (1.35 x 25.9 mV) = 1.35 uS at tt.

The PMOS devices are long because the LVT PMOS leaks heavily at short lengths. ``doc/latch/leakage.sp`` (``ngspice -b leakage.sp`` in the same folder and commit) at ff, 85 C, 1.05 V gives the off current of a 1 um wide ``pfet_01v8_lvt`` with its gate at its source:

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

A 1 x 0.15 um ``nfet_01v8_lvt`` leaks 0.14 nA there, so the logic NMOS stay short. The sense and hold devices sit on Y against a 95 nA limit and are 2 um long (0.9 nA each). The logic PMOS are 1 um long, which keeps the leakage of the fired latch to a few nanoamperes.

The mirror must stay saturated at the fast PMOS corners, where a diode at half the tail needs little VSG. From the same decks, at 52 nA, its VSG is:

.. list-table::
   :header-rows: 1

   * - mirror diode
     - tt, 27 C
     - ss, -40 C
     - ff, 85 C
     - fs, 85 C
   * - 1 x 1 um, 2 fingers
     - 0.328 V
     - 0.563 V
     - 0.125 V
     - 0.075 V
   * - 1 x 2 um, 2 fingers
     - 0.399 V
     - 0.622 V
     - 0.200 V
     - 0.142 V

A diode in weak inversion saturates from about four thermal voltages, 0.123 V at 85 C. With 1 um the fs, 85 C diode sits under that, the amplifier's gain collapses, and a trial of that size did not fire at 10 mV of input. With 2 um it sits above. At ss, -40 C, 0.95 V the diode leaves A at 0.33 V, above the pair's source.

The sense device is one finger of the mirror's size against the mirror's two, so at the crossing it carries half of one side's current, about 24 nA. The limit stack's 95 nA then holds Y low with a margin of four, and the latch fires once X has fallen far enough for M10 to carry four times that, a small fraction of a millivolt of input at the amplifier's gain. A sense device as wide as the mirror would leave a margin of two. At ff, 85 C leakage eats into that margin, and a trial at it sat at its threshold with the input held at the crossing, where Y stood half high and the NOR gate drew several times the latch's budget.

Current
-------

Tracking, the latch draws its tail current. Held at the crossing it draws the tail plus the sense current that the limit stack sinks, about 94.9 + 24 = 119 nA at tt from the figures above. Fired, it draws only leakage, and with RST high and INP above INN it draws the tail alone. The architecture gives the latch 0.2 uA at the top code. After extraction the largest of the three states is 0.114 uA at tt and 0.137 uA at fast_hot, where the PMOS leak most, so the row is met with 32 % to spare at its worst corner (table below). The fit's figure on the schematic at tt is 0.117 uA.

Speed
-----

X carries the sense device's gate and the drains of M1 and M3. At the crossing the sense gate is 4.75 fF (``cd doc/latch && ngspice -b node_x.sp`` after ``make views``, at commit 369fb63), well under its oxide capacitance of about 17 fF because the device sits in weak inversion, and with the drains' junctions X comes to about 6 fF. Near the crossing the amplifier integrates the pair's current into that node, and X must fall about 0.45 V, from VDD to the point where M10 outruns the limit stack. At the slow end of the range the pair works as a transconductor on a ramp, and the time to move X by dV is about sqrt(2 C dV / (gm a)): with C = 6 fF, gm = 1.35 uS and a = 1.65 V/us this is 49 ns at tt. At the fast end the pair is steered at once and X slews at the tail current over C, 95 nA / 6 fF, so 0.45 V takes about 28 ns. The fit below, read with ``::bitsiz::latch::delay``, gives 99.0 ns at 1.65 V/us and 76.6 ns at 36.9 V/us at tt on the schematic, so X accounts for about half of the delay. Most of the rest is Y, which must rise against the limit stack while M10's current is still growing, and which carries the NOR gate's 1 x 1 um PMOS input, in inversion while Y is low. The logic after Y adds a few nanoseconds.

The delay falls from the slow end of the range to the fast end, and that spread adds to the chain's dispersion. Over the ends that stage 1 delivers, the fit below, read the same way, gives 3.2 ns at ss, -40 C (2.69 to 34.4 V/us) and 36.5 ns at ff, 85 C (1.08 to 36 V/us) on the schematic, and extraction gives 2.3 ns at slow_cold and 38.1 ns at fast_hot. Between the ends of the fit's whole range, 0.3393 and 100 V/us, the delay falls by 59.2 ns at ss, -40 C and by 80.0 ns at ff, 85 C, 1.05 V, so the chain must hand the latch slopes well above the range's slow end. With three stages near 4 MHz the chain's own dispersion is already close to the 60 ns row (``doc/delay_model.rst``), so the sizer has to count the latch's share through the fit, and may buy it back with chain gain, which raises the slow end of the latch's range. A shorter sense device would shrink X's capacitance, but it leaks (table above) at the fast hot corners, where the latch then fires late or not at all.

Layout
------

``layout/zcd_latch.tcl`` draws the cell over the package's primitives with the same ``check`` and ``draw`` procs as stage 1. From the bottom: the tail and limit units in one diffusion run with one BIAS bar over the VSS rail, the pair with a dummy at each end in a closed p-tap ring and the tail switch beside it, the hold device and the mirror under the VDD rail, the logic PMOS row with the sense device beside its switch, and the logic NMOS under a second VSS rail. X climbs in one column from the pair's drain through the mirror's shared drain to the sense gate, which has a single poly contact in place of the kit's full-length pad. The pair has one finger a side, so it cannot be placed in common centroid. Its offset divides by the chain's gain before it reaches the block's input.

X carries 1.67 fF of wiring and Y 4.44 fF, of 36.0 fF in the whole cell (the coupling and ground capacitors on each net in the netlist that ``signoff run signoff/zcd.toml`` extracts at commit 05b9996). X is the sensitive node: a first floorplan that ran X 5.5 um along the mirror on met2 put 2.90 fF on it, and the delay at tt at 127.9 ns where it is now 117.6 ns (``signoff run signoff/zcd.toml`` at commits ad3a767 and 05b9996).

The cell measures 166.1 um2 (13.68 by 11.90 um), 16 um2 over the 150 um2 that the architecture budgets for the latch. The mirror's 2 um devices set the length of its row, and the logic row the cell's width. The block's budget sums to 2250 um2 against the 2500 um2 row, so the overrun leaves 234 um2 of the remaining margin.

Benches
-------

Every bench runs at the seven sign-off corners on the netlist that Magic extracts. The latch's supply is a source of its own, so the bias reference does not count.

``benches/latch_fire.sp`` ramps INP minus INN about VCM at the two ends of the slope range that stage 3 delivers at that corner (finding R14). Stages 2 and 3 are not sized yet, so stage 1 stands in for both, and the deck measures it at the same corner. The slow end is the request's slowest slope, 0.3393 V/ms, times stage 1's DC gain cubed. The fast end is stage 1's differential slew on its 5 fF loads, read between 20 and 80 % of its swing after a step across its input range. The ramp starts at stage 1's clamp, after a reset, and the delay runs from the input's crossing to OUT at half supply. The rows hold OUT under 10 % of the supply up to the crossing and above 90 % one microsecond after it, at each end. The delays and the two slopes are stretch rows.

``benches/latch_reset.sp`` holds INP 0.25 V above INN, lets the latch fire, asserts RST for 1 us and releases it. The rows hold OUT under 10 % of the supply through the reset and above 90 % 500 ns after release, and the supply current during reset under the latch's 200 nA share.

``benches/latch_current.sp`` releases the latch with INP 10 mV below INN, holds the input at the crossing, then 10 mV above, and reads the supply current over the last 300 ns of each state (finding R7). ``idd_ua`` is the largest of the three and is printed only when OUT was low while tracking and high at the end.

``benches/latch_input.sp`` reads each input's capacitance with RST high. It is run by the fit only, and ``latch_fire`` takes its ends from the fit where the fit sets them (both under Fit).

Measured after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/zcd.toml -j 8`` at commit 05b9996, on the netlist that Magic extracts from the layout:

.. list-table::
   :header-rows: 1

   * - corner
     - slopes (V/us)
     - delay (ns), slow and fast end
     - largest current (uA)
     - current in reset (nA)
   * - tt
     - 1.65, 36.9
     - 117.6, 96.1
     - 0.114
     - 89.4
   * - slow_cold
     - 2.69, 34.4
     - 133.2, 130.8
     - 0.106
     - 52.1
   * - slow_hot
     - 1.42, 34.3
     - 133.2, 106.8
     - 0.115
     - 91.6
   * - fast_cold
     - 1.56, 39.0
     - 109.1, 87.9
     - 0.113
     - 84.4
   * - fast_hot
     - 1.08, 37.0
     - 118.1, 80.0
     - 0.137
     - 108.1
   * - slow_fast
     - 1.56, 39.8
     - 129.7, 113.6
     - 0.116
     - 93.4
   * - fast_slow
     - 1.71, 34.1
     - 111.3, 85.7
     - 0.119
     - 83.0

Every fire and reset row is met at every corner. OUT stays under 7e-6 of the supply before the crossing and under 4e-5 in reset, and ends at the rail after the crossing and after release. In reset with INP 0.25 V above INN the latch draws between 52 nA (slow_cold) and 108 nA (fast_hot).

The benches are held to a behavioural stand-in in ``tests/benches.test`` (benches-5.x to 7.x): a known decision and delay at both ends, a latch that fires early, one that never fires, one that ignores RST, and each of the three currents as the largest in turn. One weakness is listed in ``tests/misses``: a decision only slightly ahead of the crossing at the fast end does not reach OUT before the crossing, so the early row cannot see it (benches-5.6).

Fit
---

``bitsiz fit latch`` (``make fits``) writes ``build/fits/latch.tcl``, from which the sizer reads the latch's delay against input slope, its supply current and the input capacitance of each side. It runs on the schematic netlists at the 17 evaluation corners: tt, ss, ff, sf and fs at -40, 27 and 85 C, each at its process's sign-off supply (ss 0.95 V, ff 1.05 V, the others 1.0 V), then ff and fs at 85 C and 0.95 V. A corner is named by its process, temperature and supply, so ff at 85 C is two corners. Each corner has three ngspice processes, one a bench.

The slope range is the same at every corner, from 0.3393 V/us to 100 V/us. The slow end is the request's slowest slope (``slope_v_per_ms`` min, 0.3393 V/ms) times the least chain gain that a design may have (``gain_db`` min, 60 dB), both read from ``specs/zcd.tcl``. The fast end is ``greatest_slew`` in ``lib/bitsiz/latch.tcl``, the greatest stage 3 slew that the sizer will consider. The earlier fit took both ends from stage 1, its gain cubed and its slew, so at ff, 85 C it began at 1.08 V/us, and a chain of less gain handed the latch slopes outside the fit where its delay is longest (findings R14 and R15). The range no longer depends on any chain.

``latch_fire`` runs 11 slopes spread evenly in log slope, a ratio of 1.77 between neighbours. The fit sets ``.param slowest`` and ``.param fastest`` (V/s) in the deck, and ``.param start``, the level the ramp starts from, to 0.5 V (``start`` in ``lib/bitsiz/latch.tcl``). Where they are 0, as sign-off runs the bench, each is taken from stage 1 as described under Benches. The fit comes before the sizer, which may change stage 1, so its deck takes stage 1 as committed (``build/committed/netlist/zcd_stage1.spice``, from ``designs/zcd/sizes.tcl``), and the fixed start keeps stage 1's clamp out of the latch's ramps; stage 1 is still in the deck, on the shared bias line, and its gain cubed is still printed as ``chain_gain_db``. Each transient ends 1 us after the crossing, so at the slow end at tt, where the ramp takes 1.47 us from 0.5 V to the crossing, it runs for 2.87 us. The fit keeps the slopes it asked for, and fails on a wrong decision or a missing delay at any slope, and where a slope that the bench printed differs from the one asked for by more than 1e-5. ``latch_current`` is run as before.

``benches/latch_input.sp`` holds RST high, so the latch stays in one state through the operating point, and biases INP and INN at VCM (0.65 V). An AC run at 1 MHz drives both inputs in antiphase, 0.5 V each, as stage 3 drives them, and each side's capacitance is Im(I) / (2 pi f V) of its own source (``cin_inp_ff``, ``cin_inn_ff``). The bench prints ``rst_state`` (RST over the supply) and ``out_frac`` (OUT over the supply), and the fit fails a run that was not in reset. INP's figure is mostly the gate-drain capacitance of M1 multiplied by the gain to X, which follows the difference of the inputs. With INN held at VCM and INP driven alone, X moves half as far, and the bench's ``cin_inp_alone_ff`` and ``cin_inn_alone_ff`` give 5.40 and 1.59 fF at tt. The sizer takes the antiphase figures, which agree with finding R18 (9.9 and 2.3 fF at tt).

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

The delay is convex in log slope, so linear interpolation reads high between points. ``tests/latch_sim.test`` runs ``latch_fire`` at tt at 21 slopes over the same range, every second one halfway in log slope between fitted points, and holds the fit within 1 ns of it (latch_sim-1.2). The fit reads 0.82 ns high at 0.451 V/us, 0.41 ns at 4.38 V/us and at most 0.25 ns above 7 V/us. The same comparison at ff, 85 C, 0.95 V gave at most 0.85 ns. With 9 points, against runs at 17 slopes, it gave 1.33 ns at tt and 1.26 ns at ff, 85 C, 0.95 V, so 11 points are used.

``tclsh bin/bitsiz fit latch --output build/runs/latchfit/latch.tcl --runs build/runs/latchfit/runs --workers 2``, with the code of commit 8fc0704, took 257 s on two workers and gives:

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
     - 150.2
     - 84.2
     - 0.112
     - 12.02
     - 2.24
   * - tt
     - 27
     - 1.0
     - 156.5
     - 79.2
     - 0.117
     - 9.87
     - 2.26
   * - tt
     - 85
     - 1.0
     - 159.8
     - 76.1
     - 0.123
     - 8.56
     - 2.24
   * - ss
     - -40
     - 0.95
     - 165.0
     - 105.8
     - 0.109
     - 11.76
     - 2.19
   * - ss
     - 27
     - 0.95
     - 169.1
     - 95.0
     - 0.113
     - 9.61
     - 2.23
   * - ss
     - 85
     - 0.95
     - 172.8
     - 88.8
     - 0.117
     - 8.07
     - 2.23
   * - ff
     - -40
     - 1.05
     - 140.2
     - 71.3
     - 0.116
     - 12.65
     - 2.27
   * - ff
     - 27
     - 1.05
     - 145.6
     - 69.4
     - 0.121
     - 10.42
     - 2.28
   * - ff
     - 85
     - 1.05
     - 147.4
     - 67.4
     - 0.137
     - 9.58
     - 2.23
   * - sf
     - -40
     - 1.0
     - 162.0
     - 103.4
     - 0.116
     - 14.30
     - 2.05
   * - sf
     - 27
     - 1.0
     - 163.0
     - 92.7
     - 0.119
     - 11.22
     - 2.16
   * - sf
     - 85
     - 1.0
     - 166.5
     - 86.2
     - 0.122
     - 9.31
     - 2.19
   * - fs
     - -40
     - 1.0
     - 147.2
     - 73.2
     - 0.110
     - 11.13
     - 2.31
   * - fs
     - 27
     - 1.0
     - 151.6
     - 72.2
     - 0.120
     - 9.64
     - 2.28
   * - fs
     - 85
     - 1.0
     - 154.4
     - 70.3
     - 0.155
     - 7.51
     - 2.27
   * - ff
     - 85
     - 0.95
     - 147.6
     - 68.4
     - 0.136
     - 9.66
     - 2.23
   * - fs
     - 85
     - 0.95
     - 154.8
     - 71.0
     - 0.154
     - 7.52
     - 2.27

The least delay lies at 18 or 32 V/us, about 2 to 4 ns under the figure at 100 V/us. Over the whole range the delay spans 61 ns (sf, -40 C) to 88 ns (fs, 85 C), more than the 60 ns dispersion row, so a chain near the 60 dB limit, which hands the latch slopes from 0.34 to 34 V/us, cannot meet the row with this latch. The two low-supply crossings differ from the same processes at their sign-off supplies by at most 1.0 ns at either end.

The fit's own benches are held to it by ``tests/latch_sim.test``. Besides the interpolation check, fresh runs at four slopes over the fit's range put their second slope between fitted points, where the fit reads 107.81 ns against 107.21 ns at ss, -40 C (ratio 1.0056) and 84.72 ns against 84.27 ns at ff, 85 C, 0.95 V (1.0053), both at 2.258 V/us. ``latch_input`` at tt gives 9.87 fF on INP and 2.26 fF on INN, with RST at the supply and OUT at 4.1e-8 of it.

The fit is made on the schematic, as the sizer needs it before any layout exists, so it leaves out the layout's wiring. At tt it gives 99.0 ns at 1.650 V/us where ``latch_fire`` on the extracted netlist gives 117.6 ns at the same slope, a ratio of 0.842, and 76.6 ns against 96.1 ns at 36.9 V/us (0.797). The sizer must allow for that until the fit can read an extracted netlist.

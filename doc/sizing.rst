Sizing the ZCD
==============

``bitsiz predict`` evaluates one sizes file of the whole ZCD at every evaluation corner and checks each constraint of the sizer against the request. It reads the three stages from the sizes file (``designs/zcd/sizes.tcl`` by default), the latch and the bias DAC from their own designed sizes in ``sizes/``, the gm/ID tables and mismatch coefficients (``doc/tables.rst``), the latch fit (``doc/latch.rst``) and the request (``doc/request.rst``). Nothing is simulated. The sizer's search, which will call the same procs (``lib/bitsiz/zcd.tcl``) for each candidate, is not built yet and stands in ``signoff/pending``.

Stages 2 and 3 are scaled copies of stage 1's circuit (``doc/stage1.rst``), so each stage has the same seven device roles. Until the sizer writes the sizes file, stage 1 keeps its drawn sizes and stages 2 and 3 are given a 5 x 0.5 um pair of one finger a side, a tail of four 1 x 2 um fingers and stage 1's loads and CMFB. These stages are not a design: the prediction below shows how far they are from the request.

Inputs
------

.. list-table::
   :header-rows: 1

   * - input
     - default
     - a missing or garbled file
   * - request
     - ``specs/zcd.tcl``
     - fails naming the key or the file (``bitsiz check``)
   * - stage sizes
     - ``designs/zcd/sizes.tcl``
     - fails naming the file, or the cell and device
   * - latch and DAC sizes
     - ``sizes/zcd_latch.tcl``, ``sizes/zcd_bias.tcl``, unless the sizes file holds them
     - fails naming the file
   * - gm/ID tables
     - ``build/tables/``
     - fails naming the table file (zcd_sim-4.5, 4.6)
   * - mismatch coefficients
     - ``build/tables/mismatch.tcl``
     - fails naming the file (zcd_sim-4.3, 4.4)
   * - latch fit
     - ``build/fits/latch.tcl``
     - fails naming the file, also when it lacks a corner (zcd_sim-4.1, 4.2)
   * - drawn cells
     - the LEFs in ``designs/zcd/``
     - fails naming the file

Evaluation corners
------------------

The 15 table corners (tt, ss, ff, sf and fs at -40, 27 and 85 C) are each evaluated at their process's sign-off supply: ss at 0.95 V, ff at 1.05 V, the others at 1.0 V. Two more, ff and fs at 85 C and 0.95 V, are the crossings, where the fast hot devices meet the low supply. The constraints are hard at the 15 table corners. At the crossings the worst figure of each constraint is reported apart, and a design is not refused for it. A corner that cannot be evaluated (a device pushed off the tables' grid, a node that does not settle, a latch slope outside the fit) is an error that names the corner and the stage, never a figure.

Bias
----

Each corner runs at the current that the DAC delivers there (finding R13). The reference diode carries IREF (``bias.iref_na`` of the request), every one of the 63 branch units sits at its VSG with the NMOS diode's VGS below it, and the diode's VGS is solved at the branches' total current. The switches' drop is left out, because 4 um units barely move with VSD. The stage tails and the latch are mirrored from that diode, so every tail current follows the DAC's corner.

Stages
------

``stage_point`` solves each stage's operating point from the tables, as ``doc/tables.rst`` describes for stage 1, at the bias line's VGS. The figures that the delay model needs follow from it:

.. list-table::
   :header-rows: 1

   * - figure
     - from
   * - AV
     - gm of the pair over the pair's and a load's gds
   * - BW
     - the output conductance against the load of each side (Loads, below)
   * - Vlin
     - the tail current over gm, as ``stage_transfer`` reads it
   * - VSW
     - VCM less the tail node, plus Vlin
   * - headroom
     - tail VDS, CMFB tail VDS and load VSD, each less four thermal voltages and 30 mV

Past its input range the pair's far side falls to the tail node while the CMFB, now steered by the higher output alone, holds that output near VCM. The DC transfer of stage 1's schematic shows both (``tclsh doc/sizing/transfer_nodes.tcl`` at commit 6dfb6fa, at tt, slow_cold, fast_hot, slow_fast and fast_slow): at 0.15 V of input the low output sits 0.8 to 3.5 mV above the tail node, the tail node 55 to 58 mV below its level at balance, and the high output 21 to 39 mV above VCM. VSW is therefore read as VCM less the tail node at balance, plus Vlin, which stands for the tail node's fall and the high side's rise together. The comparison with ``stage_transfer`` after extraction is in the last table.

Loads
-----

Each output carries its stage's own drains (pair and load drains, and the gate of one CMFB sense device), what the layout adds, and the next stage's input (finding R16). The tables' drain capacitance is that of a one-finger device with 0.29 um of diffusion on each side, as the schematic netlists draw it. Stage 1's layout shares the diffusion between the fingers of its pair and loads, so it saves part of that junction, and adds its wiring. Its extraction (``signoff extract signoff/zcd.toml zcd_stage1`` at commit 6dfb6fa) puts 3.48 fF of wiring on OUTP (0.533 fF to VDD, 1.023 fF to VSS, 0.181 fF to the CMFB tail, 0.186 fF to the tail, 0.407 fF to VP, and 0.576 fF to OUTN, counted twice for a differential signal) and 3.22 fF on OUTN, yet the extracted stage is faster than its schematic (5.00 against 4.87 MHz at tt). The net adder is read from the extracted stage's bandwidth at each sign-off corner, as gout / (2 pi BW) less the tables' drains and the bench's 5 fF. The table below is the measured output node of the comparison in the last section (signoff's runs at commit 4cd39cb) less the predicted one, plus the -0.45 fF that the prediction holds:

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - slow_fast
     - fast_slow
   * - net adder (fF)
     - -0.57
     - -0.54
     - -0.83
     - 0.09
     - -0.18
     - 0.19
     - -1.32

The predictor takes their mean, -0.45 fF a node (``layout_f``). Stage 1's predicted bandwidth is therefore fitted to these runs, not checked against them. Stages 2 and 3 will be drawn by the same generator, but a pair of one finger a side shares no diffusion, so for such a pair the adder is likely nearer the wiring alone, about 3.4 fF. The block's ac bench will show it.

The next pair's input is Cgs + Cgb, and Cgd with the next stage's gain across it. That gain is not the DC gain at the frequencies that matter. A stage 2 whose own pole lies near stage 1's bandwidth presents less Miller capacitance than (1 + AV) Cgd, and a conductance beside it. So each side's load is taken as an admittance, j w (Cgs + Cgb) + j w Cgd (1 + AV / (1 + j f / f2)), with f2 the next stage's own bandwidth, and a stage's bandwidth is the frequency where its differential response falls by 3 dB. The chain is evaluated from stage 3 back to stage 1, so that each stage's load knows the next stage's gain and pole.

Stage 3 drives the latch, whose input is taken per side from the fit with RST high (finding R18): 9.87 fF on INP and 2.26 fF on INN at tt, 27 C. Its two outputs then have their own poles, and the bandwidth is read on their difference.

The loads were checked against a schematic run of stage 1 driving a stage 2 (``tests/cases/zcd/two_stage.sp``, a copy of stage 1's netlist resized as stage 2, outputs on 5 fF). Both predictions take no layout adder, as on the schematic:

.. list-table::
   :header-rows: 1

   * - stage 2
     - corner
     - stage 1 measured (MHz)
     - predicted (MHz)
     - ratio
     - with a fixed Miller capacitance (MHz)
   * - pair 1 x 0.5 um, 2 fingers; tail four 1 x 2 um fingers (31 dB)
     - tt
     - 2.699
     - 2.726
     - 1.010
     - 3.004
   * - the same
     - ss, 85 C, 0.95 V
     - 2.650
     - 2.731
     - 1.031
     - 2.947
   * - a full copy of stage 1
     - tt
     - 0.721
     - 0.731
     - 1.013
     - 0.800

The figures are printed by ``tclsh tests/all.tcl -files zcd_sim.test`` at commits 9515463 and 6dfb6fa, alike. zcd_sim-1.1 holds the first two within 10 %, and zcd_sim-1.2 the third. Stage 1 alone into 5 fF has 4.87 MHz at tt on the schematic (``doc/stage1.rst``), so the small stage 2 costs it 45 % of its bandwidth. The last column takes the next stage's input as a fixed capacitance, Cgs + Cgb + (1 + AV) Cgd at its DC gain. It reads 11 % high with the small stage 2, whose own pole lies close to stage 1's, and 11 % high with the copy.

Dispersion
----------

At each corner the three stages are integrated by the two-limit cascade (``doc/delay_model.rst``) at five slopes spread evenly in log slope over the request's range, 0.3393 to 33.93 V/ms. The latch's delay is read from the fit at the slope that the cascade hands it, stage 3's output slope at its crossing (finding R15). A slope outside the fit's range is refused, never read at the nearer end, so a chain of too little gain or too fast a stage 3 cannot be evaluated (zcd_sim-2.2). The dispersion is the greatest total delay less the least. The chain's own spread and the latch's spread are printed beside it, each over its own five delays, so they need not add up to the total.

Less chain gain hands the latch slower slopes, where its delay is longest. With every other figure held, 5 dB less gain in stage 3 raises the predicted dispersion of the default sizes at ff, 85 C from 145.1 to 151.0 ns, and the latch's share from 6.5 to 13.5 ns (zcd_sim-2.1, at commit 9515463).

Current
-------

The supply current at the top code is the three tails and their CMFB tails, the DAC's output and IREF, and the latch's largest current from its fit. The fit's current was read with 630 nA on the bias line, so it is scaled by the DAC's current at the corner over 630 nA.

Offset
------

Each stage's input-referred offset is the pair's mismatch and the load's, referred through gm_load / gm. The coefficients come from the tables' single-device Monte Carlo (``doc/tables.rst``), and for each device the variance is

    sigma^2 = sigma_VT^2 + (sigma_beta / (gm/ID))^2 - 2 rho sigma_VT sigma_beta / (gm/ID)

at its own gm/ID, with rho the correlation of the two shares in the kit's models. The stages' offsets add in power, each divided by the gain before it, and the latch's pair by the whole chain's gain.

Stage 1 as drawn, with 630 nA on its bias line, is predicted at 4.43 to 4.65 mV over the seven sign-off corners, of which its pair gives 3.53 mV (7.93 mV um over the square root of 5.04 um2) and its loads most of the rest. Signoff's 40-sample Monte Carlo after extraction gives 3.62 to 3.86 mV (``stage1_alone_offset``, the last table). A sigma from 40 samples has a standard error of 11 %, so the measurement lies 1.5 to 1.6 standard errors under the prediction. The 40 samples are the same seeds at every corner, so the corners share one draw and move together. A larger draw settles it: 200 copies of stage 1's schematic netlist in one deck, each with its own mismatch draw (``tclsh doc/sizing/offset_copies.tcl 200 1 build/runs/offset/deck.sp``, then ``ngspice -b deck.sp`` in that folder with the kit's spinit as ``.spiceinit``, 10 CPU-minutes on the netlist of commit 8fc0704), give 4.545 mV with a standard error of 0.228 mV at tt, against 4.535 mV predicted for the schematic.

Area
----

A device's footprint is its fingers times (W + 0.58 um) by (L + 0.58 um), the 0.58 um being the 0.29 um of diffusion on each side of a gate. A stage's area is its footprint times a packing factor, the drawn stages' area over the footprints of the sizes they were drawn from, so that common centroid, dummies and guard ring carry over to every stage. Stage 1 alone is drawn: 241.9 um2 against 95.0 um2 of footprint, a factor of 2.547. The latch and the DAC keep their own designs, so their drawn areas are taken, 162.7 and 954.3 um2. The top level's routing and ring are an allowance of 400 um2 until the top cell is drawn. Stages 2 and 3 of a smaller footprint carry relatively more ring and dummies than stage 1, so their estimate is likely low.

Constraints
-----------

Each constraint is a check of the prediction, with a margin inside the request's limit from the sizer's settings (``margins`` in ``lib/bitsiz/zcd.tcl``). The slack is positive inside. The worst table corner is the one of least slack, the first of equals.

.. list-table::
   :header-rows: 1

   * - constraint
     - figure
     - bound
     - margin
   * - gain
     - the chain's AV1 AV2 AV3
     - at least ``gain_db.min``
     - 3 dB
   * - bandwidth
     - the least stage bandwidth
     - at least ``stage_bandwidth_mhz``
     - 0.35 MHz
   * - dispersion
     - chain and latch over five slopes
     - at most ``dispersion_ns``
     - 6 ns
   * - current
     - the block at the top code
     - at most ``current_ua``
     - 0.5 uA
   * - offset
     - the block's sigma
     - at most ``offset_sigma_mv``
     - 0.8 mV
   * - headroom
     - the least of every stage's tail, CMFB tail and load
     - at least 0
     - 10 mV
   * - area
     - the estimate
     - at most ``area_um2``
     - 250 um2

``tests/zcd.test`` holds every check just inside and just past its limit with the margins at zero (zcd-1.1 to 1.7), picks the worst of unequal corners in both orders (zcd-2.1 to 2.6) and keeps a crossing apart (zcd-2.7).

Commands
--------

``bitsiz predict [--sizes FILE] [--request FILE] [--output FILE] [--fit FILE] [--mismatch FILE] [--zero-margins 1]`` prints each corner's headline figures, the area estimate, and each constraint at its worst table corner and at its worst crossing, then writes every figure per corner to the output file. ``make predict`` runs it on the default sizes into ``build/predicted.tcl``, and CI runs it. ``bitsiz compare`` prints stage 1's prediction, as its own benches run it, beside signoff's last run at every sign-off corner (next section).

Stage 1 as drawn
----------------

``bitsiz compare`` predicts stage 1 alone as its own benches run it, 630 nA on the bias line and 5 fF a side with the layout's net adder, and prints it beside signoff's runs on the extracted cell. The DAC's top code is predicted at IREF beside ``bias_code``, and the measured output node is the predicted output conductance over 2 pi times the measured bandwidth. Each cell reads predicted / measured (ratio); the ratio of the gain is taken on the linear gain. The runs are those of ``signoff run signoff/zcd.toml`` in CI at commit 4cd39cb (a fresh clone on two cores), read with ``bitsiz compare --runs`` at the same commit.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_hot
     - slow_fast
     - fast_slow
   * - gain (dB)
     - 24.54 / 24.58 (0.996)
     - 25.86 / 25.99 (0.985)
     - 23.98 / 24.15 (0.981)
     - 24.4 / 24.41 (0.999)
     - 23.34 / 23.34 (1.001)
     - 24.38 / 24.42 (0.994)
     - 24.67 / 24.69 (0.998)
   * - bandwidth (MHz)
     - 4.978 / 5 (0.996)
     - 4.734 / 4.749 (0.997)
     - 4.327 / 4.384 (0.987)
     - 6.552 / 6.418 (1.021)
     - 5.357 / 5.302 (1.010)
     - 5.748 / 5.607 (1.025)
     - 4.377 / 4.507 (0.971)
   * - output node (fF)
     - 27.69 / 27.57 (1.004)
     - 29.03 / 28.94 (1.003)
     - 29.61 / 29.23 (1.013)
     - 25.63 / 26.17 (0.980)
     - 26.05 / 26.32 (0.990)
     - 25.22 / 25.85 (0.975)
     - 29.98 / 29.11 (1.030)
   * - VSW (mV)
     - 516 / 521.6 (0.989)
     - 592.6 / 607.8 (0.975)
     - 499.3 / 491.6 (1.016)
     - 544.9 / 565 (0.964)
     - 447.5 / 447.7 (0.999)
     - 474.3 / 474.5 (1.000)
     - 557.6 / 569 (0.980)
   * - Vlin (mV)
     - 77.83 / 80.98 (0.961)
     - 60.58 / 64.62 (0.937)
     - 91.61 / 94.47 (0.970)
     - 61.56 / 64.98 (0.947)
     - 93.66 / 96.36 (0.972)
     - 77.61 / 80.56 (0.963)
     - 78.09 / 81.58 (0.957)
   * - tail VDS (mV)
     - 211.8 / 211.5 (1.002)
     - 118 / 117.6 (1.004)
     - 242.3 / 241.9 (1.002)
     - 166.7 / 166.4 (1.002)
     - 296.2 / 296.2 (1.000)
     - 253.3 / 252.7 (1.002)
     - 170.5 / 170.4 (1.001)
   * - offset sigma (mV)
     - 4.535 / 3.729 (1.216)
     - 4.514 / 3.73 (1.210)
     - 4.648 / 3.862 (1.204)
     - 4.433 / 3.622 (1.224)
     - 4.606 / 3.777 (1.220)
     - 4.626 / 3.82 (1.211)
     - 4.429 / 3.644 (1.215)
   * - DAC top code (nA)
     - 638.4 / 633.1 (1.008)
     - 610.1 / 593.2 (1.028)
     - 636.8 / 631.9 (1.008)
     - 637.8 / 631.1 (1.011)
     - 666.7 / 665 (1.003)
     - 630.4 / 613.8 (1.027)
     - 649.8 / 648.4 (1.002)

The gain and the tail node agree within 2 % at every corner, and Vlin reads 3 to 6 % low, because the pair's current swing takes in the tail's rise at a high input (1.18 uA at tt against 1.14 uA at balance). VSW agrees within 4 %. The bandwidth rests on the layout's net adder, which these runs set. The DAC's top code agrees within 3 %. It reads 2.7 and 2.8 % high at slow_fast and slow_cold, where the slow NMOS diode's larger VGS leaves the branches least VSD, so the switches' drop, which the model leaves out, most likely costs them most there.

The offset reads 20 to 22 % above signoff's 40 samples at every corner. Those samples use the same 40 seeds at every corner, so their sigmas move together, and one draw of 40 sits 1.5 to 1.6 standard errors (11 % of the predicted sigma each) under the prediction. The 200-copy run of the Offset section agrees with the prediction within 0.2 %.

Stage 1 as drawn does not keep its tail's headroom at fs, -40 C, 1.0 V, a table corner and not a sign-off one. Its tail node sits 8.5 mV under four thermal voltages and 30 mV there.

The default sizes
-----------------

``make predict`` in the same CI run evaluated the default sizes file in 46.7 s. Each constraint at its worst table corner and at its worst crossing:

.. list-table::
   :header-rows: 1

   * - constraint
     - worst table corner
     - value
     - slack
     - worst crossing
     - value
   * - gain
     - ss 85 C 0.95 V
     - 80.98 dB
     - 17.98 dB
     - ff 85 C 0.95 V
     - 79.19 dB
   * - bandwidth
     - ff -40 C 1.05 V
     - 0.738 MHz (stage 2)
     - -3.11 MHz
     - ff 85 C 0.95 V
     - 1.114 MHz (stage 2)
   * - dispersion
     - ff -40 C 1.05 V
     - 154.2 ns (chain 151.8, latch 3.2)
     - -100.2 ns
     - ff 85 C 0.95 V
     - 89.4 ns (chain 77.7, latch 13.1)
   * - current
     - fs 85 C 1.0 V
     - 5.379 uA
     - -0.879 uA
     - fs 85 C 0.95 V
     - 5.355 uA
   * - offset
     - sf 85 C 1.0 V
     - 4.738 mV
     - 2.462 mV
     - ff 85 C 0.95 V
     - 4.578 mV
   * - headroom
     - fs -40 C 1.0 V
     - -8.5 mV (stage 1 tail)
     - -18.5 mV
     - fs 85 C 0.95 V
     - 31.5 mV (stage 2 tail)
   * - area
     - none
     - 2109 um2
     - 140.5 um2
     - none
     -

Stage 2 carries stage 3's Miller input, 55 fF at tt, on 1.0 uA of tail, so it has about 0.86 MHz at tt and sets both the bandwidth and, through its 190 ns time constant, most of the chain's dispersion. The block draws about 1.3 uA a stage, too much for three stages, the DAC and the latch under 5 uA at the fast hot corners. These are the sizer's problems: smaller input pairs and less gain in stages 2 and 3 at a smaller tail, and a stage 1 whose tail keeps its headroom at fs, -40 C.


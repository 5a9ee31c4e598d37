Sizing the ZCD
==============

``bitsiz predict`` evaluates one sizes file of the whole ZCD at every evaluation corner and checks each constraint of the sizer against the request. It reads the three stages from the sizes file (``designs/zcd/sizes.tcl`` by default), the latch and the bias DAC from their own designed sizes in ``sizes/`` where the file does not hold them, the gm/ID tables and mismatch coefficients (``doc/tables.rst``), the latch fit (``doc/latch.rst``) and the request (``doc/request.rst``). Nothing is simulated. ``bitsiz size`` searches over the same procs (``lib/bitsiz/zcd.tcl``) for the three stages of least area within every constraint (``lib/bitsiz/size.tcl``, the section The search).

Stages 2 and 3 are scaled copies of stage 1's circuit (``doc/stage1.rst``), so each stage has the same seven device roles.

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
   * - recomputation (``bitsiz size`` only)
     - ``build/recompute.tcl``
     - fails naming the file (size_sim-3.2)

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

A device's footprint is its fingers times (W + 0.58 um) by (L + 0.58 um), the 0.58 um being the 0.29 um of diffusion on each side of a gate. A stage's area is its footprint times a packing factor, the drawn stages' area over the footprints of the sizes they were drawn from, so that common centroid, dummies and guard ring carry over to every stage. Stage 1 as first drawn (commit ac0d0fc) took 241.9 um2 against 95.0 um2 of footprint, a factor of 2.547. ``bitsiz predict`` calibrates the factor on the committed stage 1 and its sizes; ``bitsiz size`` keeps the first drawing's factor, 2.5466, so that its output never feeds back into its input. The stage 1 drawn from the sizer's choice takes 290.7 um2 against 93.9 um2, a factor of 3.09 (The chosen sizes). The latch and the DAC keep their own designs, so their drawn areas are taken, 162.7 and 954.3 um2. The top level's routing and ring are an allowance of 400 um2 until the top cell is drawn. Stages 2 and 3 of a smaller footprint carry relatively more ring and dummies than stage 1, so their estimate is likely low.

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

The sizes before the sizer
--------------------------

``make predict`` in the same CI run evaluated the sizes file of that commit, stage 1 as drawn and stages 2 and 3 of a 5 x 0.5 um pair of one finger a side and a tail of four 1 x 2 um fingers, in 46.7 s. Each constraint at its worst table corner and at its worst crossing:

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

The search
----------

``bitsiz size [--request FILE] [--seed N] [--output DIR] [--best 1]`` reads the request, the tables, ``build/recompute.tcl``, the latch fit and the mismatch coefficients, fails naming any that is missing (size_sim-3.1 to 3.5, finding R5), and chooses each stage from six variables:

.. list-table::
   :header-rows: 1

   * - variable
     - range
   * - tail fingers
     - 2, 4, 6 or 8 fingers of the bias line's 1 um unit; stage 2 four or eight, so that the tail-quarter fault keeps whole fingers (R17)
   * - tail length
     - 1, 1.5 or 2 um, the unit's length or longer
   * - pair finger width
     - 1, 5 or 7 um, the tables' widths
   * - pair length
     - 0.15 to 2 um, the tables' seven nfet lengths
   * - pair fingers
     - 2, 4, 6 or 8, even for common centroid
   * - load length
     - 0.35 to 4 um, the tables' six pfet lengths

Stage 1 is drawn, so its ranges are those that ``layout/zcd_stage1.tcl`` draws clean in DRC and LVS: tails of 4 or 8 fingers, pair fingers of 5 or 7 um at 0.15 to 0.5 um, loads of 1 to 2 um (``drawn`` in ``lib/bitsiz/size.tcl``). Outside them the generator refuses (two or six load fingers a side, a 1 um pair finger, 0.35 um loads) or shorts nets (a 2 um pair, 4 um loads), as its runs on each shape showed. The generator was mended in this step for two shapes that the chosen stage 1 needs: a tail row longer than the load rows, whose VP riser then lies past the load rows' VP bar, and a ring side that falls short of its wall by less than the tap spacing. Stages 2 and 3 are not drawn yet, so their ranges are the tables', and their generator (``layout/zcd_stage.tcl``) has to draw what the sizer chose, or narrow the ranges as stage 1's are.

The rest follows. The CMFB tail is a quarter of the tail's fingers, rounded down and at least one finger, at the tail's length (finding R21). Each load finger carries the CMFB diode's current, so a load has as many 1 um fingers as the tail has CMFB tails, which is how the load's W follows from its current density. The CMFB's sense and reference devices keep stage 1's 1 x 0.5 um. The latch and the DAC keep their own sizes. Stage 1 as drawn (4 tail fingers of 1 x 1 um, a 7 x 0.18 um pair of 4 fingers a side, 1 x 1.5 um loads) is a point of this space, and the search starts from it.

Candidates are ranked by what they miss, in four parts and then by area. The first part is the circuit's own constraints at the 15 table corners: gain, current, offset, headroom, area, and stage 1's own bandwidth row into its bench's 5 fF (``stage1_alone_bandwidth``, which the stage 1 cell must keep after the sizer changes it). The second is the chain's bandwidth, the third the dispersion, and the last the two crossings. Each part is the sum over its constraints of what the worst corner misses, counted in units of 1 dB, 0.1 MHz, 2 ns, 0.1 uA, 0.2 mV, 5 mV and 50 um2. A candidate that meets every constraint at every table corner has nothing in the first three parts, so among those the crossings and then the least area decide, as the plan asks. A candidate that cannot be evaluated, with a device off the tables' grid, a node that does not settle or a latch slope outside the fit, ranks after all others. tests/size.test holds the ranking with unequal candidates in both orders (size-3.1 to 3.7) and each part of the shortfall just inside and just past its bound (size-4.1 to 4.7).

The search is seeded and bounded by counts, never by time. Its own generator, a linear congruential one, draws the starts and the moves, so the same seed gives the same candidates whatever else uses ``rand()`` (size-5.1). It climbs from the present chain, stage 1 as drawn in all three places, and from ``starts`` random chains (4), each by ``moves`` single-variable moves to a neighbouring value (60). A move is kept when it ranks better. Each move is first screened at the table corners that decide the present candidate's constraints, and screened at all 15 only when it wins there: a candidate's shortfall over some corners cannot exceed its shortfall over all, so a move that loses the quick screen loses (size_sim-4.1 holds this on the present chain, the committed choice and a neighbour of it). A screen leaves out the delays, which cost most of the time, and takes the dispersion at the corners that decide the present chain's bandwidth and gain once the rest is met; a screen that did not take it counts the dispersion as unmet (size_sim-4.2). The ``finalists`` best screened candidates (2) get the full evaluation, every figure at all 17 corners with the dispersion, and the tail-quarter fault's operating points at every corner, which must lie inside the tables (R17). Up to ``rounds`` more climbs (1) start from the best finalist with the corners where its dispersion is greatest added to the screen. A candidate met twice is evaluated once, and every stage's operating point is kept by its devices, corner and bias, so a move pays only for the stage it changes.

A request that no candidate meets is refused: ``bitsiz size`` exits 1, names the constraint, the request's key, the corner and the best figure found, and writes nothing (size_sim-2.1, a request for 1 uA). With ``--best 1`` it writes the candidate of least shortfall instead, prints the same line, and records it in ``predicted.tcl`` (``met 0`` and the line). ``make`` passes ``--best 1``, because the default request is out of reach of the stage circuit (next section), so that the block can be drawn and measured, and the rows it misses stay in ``signoff/pending``.

``bitsiz size`` writes two files into the output folder (``build/views/zcd/`` by default). ``sizes.tcl`` holds every device of every ZCD cell, the latch's and the DAC's copied from ``sizes/``. ``predicted.tcl`` holds the search's counts, the chosen variables, each constraint at its worst table corner and crossing, the area estimate, every figure at every evaluation corner, and the same design with stage 2's tail quartered at every corner (stage 2's tail current and bandwidth, the gain and the dispersion), predicted on the patched geometry. Both name their generator and are committed in ``designs/zcd/``, where signoff's ``[[rebuilt]]`` compares them with the build (R6). Two runs of the same request and seed side by side give the same bytes (size_sim-1.1). No input of the sizer is a file that it writes: the packing factor is fixed at stage 1's first drawn value (2.5466, the ``packing`` setting), and the latch fit's ramps start at a fixed 0.5 V rather than at stage 1's clamp, so that the fit does not follow stage 1's sizes. The fit's deck still holds stage 1 as committed, on the bias line that it shares with the latch. After the chosen sizes were committed (commit 3b4a6e4), ``make fits size`` refitted the latch with the new stage 1 in its deck and wrote the same two files again, byte for byte.

The flow runs in this order: the latch and DAC views from ``sizes/``, stage 1 as committed (for the latch fit's deck and the recomputation), the tables, the fit, the recomputation, the sizer, then the stages' views and layouts from the sizer's ``sizes.tcl``.

Reach
-----

The default request is out of reach of this stage circuit at the table corners. Three attempts, recorded here, show it.

The first is the search itself, at CI's counts (The chosen sizes): its best candidate keeps the headroom rule in every stage, stage 2's tail by 3.5 mV where the sizer asks for 10, keeps stage 1's own row, the gain and the offset, draws 4.71 uA where the sizer asks for 4.5, and misses every stage's bandwidth (stage 2 at 0.53 MHz at ff, -40 C, against 3.85 MHz) and so the dispersion (210 ns at fs, -40 C).

The second asks whether any chain of the stage circuit does better than the search found. ``doc/sizing/reach.tcl`` evaluates every stage of a grid over the sizer's variables (tails of 2, 4, 6 and 8 fingers at 1 and 2 um, pairs of 1, 5 and 7 um fingers at 0.15, 0.18, 0.25, 0.5 and 1 um, 2, 4 and 6 fingers a side, loads of 0.5, 1, 1.5 and 2 um) at the 15 table corners, as the sizer's chain sees each one, and then every chain of three of them. Its stage step was run at commit 3761696 as ``tclsh doc/sizing/reach.tcl stages K 6 FOLDER`` for K from 0 to 5 side by side, with FOLDER outside the checkout (about 20 minutes on six cores shared with the sizer), and its chain step at commit 444a27f, which changed only that step, as ``tclsh doc/sizing/reach.tcl chains FOLDER``:

.. list-table::
   :header-rows: 1

   * - step
     - count
   * - stages on the grid
     - 1440
   * - that keep the tail's headroom (four thermal voltages and 30 mV) and the CMFB tail's (four thermal voltages), each with the 10 mV margin, at every table corner
     - 300
   * - of those, that keep stage 1's own bandwidth row (3.85 MHz into 5 fF) and the offset limit on their own, as stage 1 must
     - 20
   * - chains of them that meet the gain (63 dB), the current (4.5 uA) and the offset at every table corner, whatever their bandwidth
     - 0

So no chain meets even the circuit's own constraints together, before its bandwidth is asked. The chain step takes no area and no dispersion, and refers only stages 1 and 2 to the offset, so it admits more chains than the sizer would.

The third drops the sizer's 0.5 uA margin on the current and holds the 5 uA row itself, ``tclsh doc/sizing/reach.tcl chains FOLDER 0`` at commit 444a27f. Then 46951 chains meet the gain, the current, the offset and stage 1's own row at every table corner, and the best of them keeps 0.744 MHz in its slowest stage at its worst corner, against 3.85 MHz: stage 1 a 7 x 0.15 um pair of six fingers a side on four 1 x 1 um tail fingers, stage 2 a 7 x 0.5 um pair of two fingers on four, stage 3 six 1 x 1 um fingers a side on two 1 x 2 um tail fingers, every load 1 um long. Leaving out stage 1's own row as well (``tclsh doc/sizing/reach.tcl chains FOLDER 0 0`` at commit 444a27f), 3749637 chains meet the rest, and the best keeps 0.745 MHz. Neither the current's margin nor stage 1's own row is what keeps the bandwidth out of reach.

The cause is the headroom at fs, -40 C, 1.0 V. A pair must sit at a low current density for its source to stay four thermal voltages and 30 mV above its tail's ground, so the pairs that keep it are wide (5 or 7 um fingers, or many 1 um ones). A wide pair's gate-drain capacitance, times one plus its stage's gain, is the load of the stage before it: in the chosen design at tt, stage 2's input is 117 fF at its DC gain and stage 3's 80 fF. Stage 2's tail is at least four bias-line fingers, about 1 uA, so its pair must be among the widest of the three, and stage 1 drives it. Each stage's bandwidth is its output conductance over that capacitance, and at about 0.5 uA a side, with the gain that the chain needs, that is 0.5 to 3 MHz, not 3.85. More current per stage would raise it, but the chosen design, two stages at four tail fingers and one at two, already draws 4.71 uA at fs, 85 C with the DAC, IREF and the latch. The 3.5 MHz row and the 5 uA row cannot both be met by this circuit with the headroom that its cold corners need, fs and ss at -40 C.

The dispersion follows from the bandwidth. The chain's own spread is 103 to 201 ns at the evaluation corners, and the latch adds 2 to 32 ns. Even a latch that added nothing would leave the chain at two to three times the 60 ns row, so no revision of the latch (a smaller integrating node, more tail units, an earlier trip of the sense device) can meet it, and none was made. The limit is never revised: the rows stay in ``signoff/pending`` with their predicted figures, and a circuit that reaches them is a change of the plan (a cascoded stage, or a pair whose body follows its source), not of the sizer.

The chosen sizes
----------------

``make size`` at commit 3761696 ran ``bitsiz size --best 1`` with seed 1 and the counts above (4 starts, 60 moves, 2 finalists, 1 round). It made 357 quick screens, 28 screens and 2 full evaluations in 232.8 s of search, and took 6 min 48 s in all with the recomputation, the tables' loading and the fault's prediction, on eight cores shared with other runs. ``designs/zcd/sizes.tcl`` and ``designs/zcd/predicted.tcl`` at commit 3b4a6e4 are its output, and every figure below is read from that ``predicted.tcl``. CI at commit 92df360, on a fresh clone and two cores, wrote the same two files again (signoff's ``rebuilt`` check).

.. list-table::
   :header-rows: 1

   * - device
     - stage 1
     - stage 2
     - stage 3
   * - pair (W x L um, fingers a side)
     - 7 x 0.15, 4
     - 1 x 1.5, 8
     - 5 x 0.25, 2
   * - tail
     - 1 x 2, 4
     - 1 x 2, 4
     - 1 x 2, 2
   * - loads
     - 1 x 1, 4
     - 1 x 1, 4
     - 1 x 1.5, 2
   * - CMFB diode load
     - 1 x 1, 1
     - 1 x 1, 1
     - 1 x 1.5, 1
   * - CMFB tail
     - 1 x 2, 1
     - 1 x 2, 1
     - 1 x 2, 1
   * - CMFB sense and reference
     - 1 x 0.5, 1 and 2
     - 1 x 0.5, 1 and 2
     - 1 x 0.5, 1 and 2

Stage 1 keeps the drawn pair's width and fingers at 0.15 um, with longer tail fingers and shorter loads. Stage 2 has a long, narrow pair: eight 1 x 1.5 um fingers a side keep its source up on its four-finger tail, and its narrow fingers keep the gate-drain share of its input lower than a wide pair's would.

Each constraint at its worst table corner and at its worst crossing, with its margin:

.. list-table::
   :header-rows: 1

   * - constraint
     - worst table corner
     - value
     - slack with the margin
     - worst crossing
     - value
   * - gain (63 dB)
     - ff 85 C 1.05 V
     - 75.40 dB
     - 12.40 dB
     - ff 85 C 0.95 V
     - 71.75 dB
   * - bandwidth (3.85 MHz)
     - ff -40 C 1.05 V
     - 0.534 MHz (stage 2)
     - -3.32 MHz
     - ff 85 C 0.95 V
     - 0.792 MHz (stage 2)
   * - stage 1's own row (3.85 MHz)
     - ss 85 C 0.95 V
     - 4.960 MHz
     - 1.11 MHz
     - fs 85 C 0.95 V
     - 5.719 MHz
   * - dispersion (54 ns)
     - fs -40 C 1.0 V
     - 210.1 ns (chain 200.6, latch 9.5)
     - -156.1 ns
     - fs 85 C 0.95 V
     - 139.4 ns (chain 116.2, latch 23.7)
   * - current (4.5 uA)
     - fs 85 C 1.0 V
     - 4.711 uA
     - -0.211 uA
     - fs 85 C 0.95 V
     - 4.690 uA
   * - offset (7.2 mV)
     - sf 85 C 1.0 V
     - 5.949 mV
     - 1.25 mV
     - ff 85 C 0.95 V
     - 5.804 mV
   * - headroom (10 mV)
     - fs -40 C 1.0 V
     - 3.5 mV (stage 2 tail)
     - -6.5 mV
     - fs 85 C 0.95 V
     - 39.6 mV (stage 2 tail)
   * - area (2250 um2)
     - none
     - 2154 um2
     - 95.8 um2
     - none
     -

Every stage's bandwidth and the dispersion fall far short, the current and stage 2's headroom by little: the current is inside the 5 uA row and stage 2's tail keeps four thermal voltages and 30 mV, but not the sizer's margins on them.

The dispersion at each corner, split into the chain's own spread and the latch's, each over its own five delays, and the slowest slope the chain hands the latch:

.. list-table::
   :header-rows: 1

   * - corner
     - dispersion ns
     - chain ns
     - latch ns
     - latch's slowest slope V/us
     - least stage bandwidth MHz
   * - tt -40 C 1.0 V
     - 198.9
     - 193.0
     - 5.9
     - 3.68
     - 0.56
   * - tt 27 C 1.0 V
     - 193.0
     - 182.2
     - 10.8
     - 3.13
     - 0.59
   * - tt 85 C 1.0 V
     - 185.5
     - 168.9
     - 16.9
     - 2.57
     - 0.62
   * - ss -40 C 0.95 V
     - 172.8
     - 169.9
     - 3.0
     - 3.83
     - 0.63
   * - ss 27 C 0.95 V
     - 162.0
     - 154.4
     - 7.6
     - 3.11
     - 0.69
   * - ss 85 C 0.95 V
     - 152.1
     - 137.3
     - 15.0
     - 2.45
     - 0.74
   * - ff -40 C 1.05 V
     - 199.8
     - 187.7
     - 12.1
     - 2.75
     - 0.53
   * - ff 27 C 1.05 V
     - 196.0
     - 179.2
     - 16.9
     - 2.38
     - 0.56
   * - ff 85 C 1.05 V
     - 189.6
     - 167.6
     - 22.2
     - 1.99
     - 0.59
   * - sf -40 C 1.0 V
     - 189.5
     - 187.9
     - 1.8
     - 3.34
     - 0.58
   * - sf 27 C 1.0 V
     - 184.5
     - 178.0
     - 6.5
     - 2.89
     - 0.61
   * - sf 85 C 1.0 V
     - 177.9
     - 165.1
     - 12.9
     - 2.38
     - 0.64
   * - fs -40 C 1.0 V
     - 210.1
     - 200.6
     - 9.5
     - 4.01
     - 0.54
   * - fs 27 C 1.0 V
     - 198.7
     - 186.0
     - 12.8
     - 3.35
     - 0.58
   * - fs 85 C 1.0 V
     - 180.7
     - 163.2
     - 17.9
     - 2.73
     - 0.64
   * - ff 85 C 0.95 V (crossing)
     - 134.2
     - 102.8
     - 31.5
     - 1.31
     - 0.79
   * - fs 85 C 0.95 V (crossing)
     - 139.4
     - 116.2
     - 23.7
     - 2.01
     - 0.79

The chain's gain of 72 to 82 dB hands the latch 1.3 to 4.0 V/us at the slowest input slope, where the fit puts the latch's delay within 2 to 32 ns of its least. The chain's spread is that of a 0.5 to 0.8 MHz stage 2, whose time constant of about 270 ns sets most of each delay.

The current at the top code, as predicted at tt, 27 C and at the worst corner, fs, 85 C, 1.0 V:

.. list-table::
   :header-rows: 1

   * - part
     - tt 27 C uA
     - fs 85 C uA
   * - stage 1, tail and CMFB tail
     - 1.038 + 0.256
     - 1.169 + 0.288
   * - stage 2, tail and CMFB tail
     - 1.023 + 0.256
     - 1.151 + 0.288
   * - stage 3, tail and CMFB tail
     - 0.515 + 0.256
     - 0.579 + 0.288
   * - DAC output
     - 0.638
     - 0.681
   * - IREF
     - 0.100
     - 0.100
   * - latch, from its fit
     - 0.118
     - 0.168
   * - total
     - 4.202
     - 4.711

The area as estimated: stage footprints times stage 1's packing factor of 2.5466, the latch's and DAC's drawn areas, and 400 um2 for the top level.

.. list-table::
   :header-rows: 1

   * - cell
     - footprint um2
     - estimate um2
   * - zcd_stage1
     - 93.9
     - 239.2
   * - zcd_stage2
     - 102.3
     - 260.4
   * - zcd_stage3
     - 54.0
     - 137.6
   * - zcd_latch
     - 69.6
     - 162.7 (drawn)
   * - zcd_bias
     - 613.9
     - 954.3 (drawn)
   * - top level
     -
     - 400
   * - total
     -
     - 2154.2

Stage 1 drawn from these sizes takes 15.84 by 18.35 um, 290.7 um2 (``designs/zcd/zcd_stage1.lef``), 22 % over its estimate: its four 2 um tail fingers widen the tail row beyond the pair's ring, and the packing factor is stage 1's first drawing, not this one.

At the crossings, ff and fs at 85 C and 0.95 V, the choice misses what it misses at the table corners, by less: stage 2 at 0.79 MHz, 134.2 and 139.4 ns of dispersion, 4.40 and 4.69 uA. They stand in ``signoff/pending`` under ``bitsiz:crossings`` with these figures.

The tail-quarter fault, stage 2's tail cut from four fingers to one of the same 1 x 2 um, predicted on that geometry at every corner (``faults stage2_tail`` in ``predicted.tcl``): stage 2's tail falls to 0.23 to 0.29 uA, its bandwidth to 0.18 to 0.25 MHz (from 0.53 to 0.79), the gain stays within 1 dB of the design's, and the dispersion rises to 453 to 632 ns. Both would fail their rows, but so does the design itself, so the two fault entries, which come with the ac and delay benches, cannot be caught against these rows until the design meets them.

Stage 1 as drawn from the choice, from ``signoff run signoff/zcd.toml`` on the build whose views commit 3b4a6e4 holds: DRC, LVS, extraction, LEF and rebuilt pass. ``stage1_alone_bandwidth`` after extraction is 4.38 MHz at slow_hot to 9.61 MHz at fast_cold, against 3.5 MHz, and the predictor gave 4.96 MHz at ss, 85 C, 0.95 V, 13 % high there; the layout adder was fitted on the stage 1 drawn before. ``stage1_alone_offset`` is 5.60 to 6.18 mV over 40 samples, against 8 mV, and the predictor gave 5.58 mV at tt for the stage alone.

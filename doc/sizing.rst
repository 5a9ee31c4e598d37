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

Each corner runs at the current that the DAC delivers there (finding R13). The DAC's PMOS reference diode of 25 units carries IREF (``bias.iref_na`` of the request), so a branch unit carries IREF/25, 4 nA at 100 nA, and the 63 units of the top code put 252 nA into the NMOS diode. Every branch unit sits at the reference's VSG with the NMOS diode's VGS below it, and the diode's VGS is solved at the branches' total current. The switches' drop is left out, because units 4 um long barely move with VSD. The NMOS diode is one 1 x 2 um ``nfet_01v8_lvt`` finger, the unit of every stage tail and CMFB tail, so a tail mirrors the diode finger for finger. The latch is mirrored from the same diode, and every tail current follows the DAC's corner.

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

Past its input range the pair's far side falls to the tail node while the CMFB, now steered by the higher output alone, holds that output near VCM. The DC transfer of stage 1's schematic shows both (``tclsh doc/sizing/transfer_nodes.tcl`` at commit 6dfb6fa, at tt, slow_cold, fast_hot, slow_fast and fast_slow): at 0.15 V of input the low output sits 0.8 to 3.5 mV above the tail node, the tail node 55 to 58 mV below its level at balance, and the high output 21 to 39 mV above VCM. In that run slow_fast took the kit's ``sf`` section and fast_slow ``fs``. The script maps slow_fast to ``fs`` from commit 98d3504 on (design review R29). VSW is therefore read as VCM less the tail node at balance, plus Vlin, which stands for the tail node's fall and the high side's rise together. The comparison with ``stage_transfer`` after extraction is in the last table.

Loads
-----

Each output carries its stage's own drains (pair and load drains, and the gate of one CMFB sense device), what the layout adds, and the next stage's input (finding R16). The tables' drain capacitance is that of a one-finger device with 0.29 um of diffusion on each side, as the schematic netlists draw it. Stage 1's layout shares the diffusion between the fingers of its pair and loads, so it saves part of that junction, and adds its wiring. Its extraction (``signoff extract signoff/zcd.toml zcd_stage1`` at commit 6dfb6fa) puts 3.48 fF of wiring on OUTP (0.533 fF to VDD, 1.023 fF to VSS, 0.181 fF to the CMFB tail, 0.186 fF to the tail, 0.407 fF to VP, and 0.576 fF to OUTN, counted twice for a differential signal) and 3.22 fF on OUTN, yet the extracted stage is faster than its schematic (5.00 against 4.87 MHz at tt). The net adder is read from the extracted stage's bandwidth at each sign-off corner, as gout / (2 pi BW) less the tables' drains and the bench's 5 fF. The table below is the measured output node of ``bitsiz compare`` on signoff's runs at commit 4cd39cb, on stage 1 as first drawn, less the predicted one, plus the -0.45 fF that the prediction holds. In those runs slow_fast took the kit's ``sf`` section and fast_slow ``fs``, the reverse of the present corners (design review R29).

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

The predictor takes their mean, -0.45 fF a node (``layout_f``). Stage 1's predicted bandwidth is therefore fitted to these runs, not checked against them. Stage 1 as redrawn from the sizer's present choice measures 4.3 to 4.9 fF a node above the prediction in signoff's runs at commit 7c899fb (Stage 1 as drawn), a net adder of 3.8 to 4.4 fF a node on the definition above, so the first drawing's adder does not carry over to it. Stages 2 and 3 will be drawn by the same generator, but a pair of one finger a side shares no diffusion, so for such a pair the adder is likely nearer the wiring alone, about 3.4 fF. The block's ac bench will show it.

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

The supply current at the top code is the three tails and their CMFB tails, the DAC's output and IREF, and the latch's largest current from its fit. The fit's current was read with 252 nA on the bias line (``bench_reference`` in ``lib/bitsiz/zcd.tcl``), so it is scaled by the DAC's current at the corner over 252 nA.

Offset
------

Each stage's input-referred offset is the pair's mismatch and the load's, referred through gm_load / gm. The coefficients come from the tables' single-device Monte Carlo (``doc/tables.rst``), and for each device the variance is

    sigma^2 = sigma_VT^2 + (sigma_beta / (gm/ID))^2 - 2 rho sigma_VT sigma_beta / (gm/ID)

at its own gm/ID, with rho the correlation of the two shares in the kit's models. The stages' offsets add in power, each divided by the gain before it, and the latch's pair by the whole chain's gain.

Stage 1 as first drawn (a 7 x 0.18 um pair of four fingers a side), with 630 nA on its bias line, is predicted at 4.43 to 4.65 mV over the seven sign-off corners, of which its pair gives 3.53 mV (7.93 mV um over the square root of 5.04 um2) and its loads most of the rest. Signoff's 40-sample Monte Carlo after extraction at commit 4cd39cb gives 3.62 to 3.86 mV (``stage1_alone_offset``). A sigma from 40 samples has a standard error of 11 %, so the measurement lies 1.5 to 1.6 standard errors under the prediction. The 40 samples are the same seeds at every corner, so the corners share one draw and move together. A larger draw settles it: 200 copies of stage 1's schematic netlist in one deck, each with its own mismatch draw (``tclsh doc/sizing/offset_copies.tcl 200 1 build/runs/offset/deck.sp``, then ``ngspice -b deck.sp`` in that folder with the kit's spinit as ``.spiceinit``, 10 CPU-minutes on the netlist of commit 8fc0704), give 4.545 mV with a standard error of 0.228 mV at tt, against 4.535 mV predicted for the schematic. Stage 1 as redrawn from the sizer's present choice is predicted 9 to 10 % under signoff's 40 samples at commit 7c899fb (Stage 1 as drawn).

Area
----

A device's footprint is its fingers times (W + 0.58 um) by (L + 0.58 um), the 0.58 um being the 0.29 um of diffusion on each side of a gate. A stage's area is its footprint times a packing factor, the drawn stages' area over the footprints of the sizes they were drawn from, so that common centroid, dummies and guard ring carry over to every stage. Stage 1 as first drawn (commit ac0d0fc) took 241.9 um2 against 95.0 um2 of footprint, a factor of 2.547. ``bitsiz predict`` calibrates the factor on the committed stage 1 and its sizes; ``bitsiz size`` keeps the first drawing's factor, 2.5466, so that its output never feeds back into its input. Stage 1 as redrawn at commit 7c899fb from the sizer's present choice takes 271.7 um2 in its LEF against 98.6 um2 of footprint, a factor of 2.76 (The chosen sizes). The latch and the DAC keep their own designs, so their drawn areas are taken from their committed LEFs in ``designs/zcd/``, on which the sizer's files depend in ``make``. At commit 7c899fb these are 162.7 um2 for the latch and 1094.0 um2 (44.93 by 24.35 um) for the DAC with its 25-unit reference. The top level's routing and ring are an allowance of 400 um2 until the top cell is drawn. Stages 2 and 3 of a smaller footprint carry relatively more ring and dummies than stage 1, so their estimate is likely low.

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

``bitsiz compare`` predicts stage 1 alone as its own benches run it, 252 nA on the bias line into the DAC's diode finger and 5 fF a side with the layout's net adder, and prints it beside signoff's runs on the extracted cell. The DAC's top code is predicted at IREF beside ``bias_code``, and the measured output node is the predicted output conductance over 2 pi times the measured bandwidth. Each cell reads predicted / measured (ratio). The ratio of the gain is taken on the linear gain. The runs are those of ``signoff run signoff/zcd.toml`` at commit 7c899fb on eight cores, read with ``bitsiz compare`` at the same commit, on stage 1 as redrawn from the sizer's present choice (The chosen sizes). In these runs slow_fast takes the kit's ``fs`` section (slow NMOS, fast PMOS) and fast_slow ``sf`` (design review R29).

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
     - 21.98 / 21.99 (0.999)
     - 23.14 / 23.23 (0.990)
     - 21.9 / 21.98 (0.991)
     - 21.68 / 21.68 (1.000)
     - 20.4 / 20.4 (0.999)
     - 22.16 / 22.15 (1.001)
     - 21.78 / 21.79 (0.999)
   * - bandwidth (MHz)
     - 5.255 / 4.569 (1.150)
     - 5.16 / 4.448 (1.160)
     - 4.255 / 3.71 (1.147)
     - 7.192 / 6.18 (1.164)
     - 5.891 / 5.085 (1.159)
     - 4.622 / 4.06 (1.138)
     - 6.07 / 5.222 (1.162)
   * - output node (fF)
     - 28.94 / 33.29 (0.869)
     - 30.37 / 35.23 (0.862)
     - 30.97 / 35.52 (0.872)
     - 26.77 / 31.15 (0.859)
     - 27.19 / 31.5 (0.863)
     - 31.41 / 35.77 (0.878)
     - 26.27 / 30.53 (0.860)
   * - VSW (mV)
     - 498 / 503.3 (0.989)
     - 590.6 / 604.2 (0.977)
     - 492.2 / 483.9 (1.017)
     - 507 / 526 (0.964)
     - 410.2 / 412.7 (0.994)
     - 545.6 / 557.4 (0.979)
     - 450.4 / 449.8 (1.001)
   * - Vlin (mV)
     - 78.61 / 80.78 (0.973)
     - 61.8 / 64.89 (0.952)
     - 92.88 / 94.84 (0.979)
     - 62.58 / 64.84 (0.965)
     - 93.66 / 95.4 (0.982)
     - 78.89 / 81.35 (0.970)
     - 78.38 / 80.41 (0.975)
   * - tail VDS (mV)
     - 230.6 / 230.2 (1.002)
     - 121.2 / 120.6 (1.005)
     - 250.7 / 250.2 (1.002)
     - 205.6 / 205.2 (1.002)
     - 333.5 / 333.7 (0.999)
     - 183.3 / 183.3 (1.000)
     - 278 / 277.2 (1.003)
   * - offset sigma (mV)
     - 5.433 / 5.998 (0.906)
     - 5.359 / 5.902 (0.908)
     - 5.659 / 6.308 (0.897)
     - 5.254 / 5.751 (0.914)
     - 5.592 / 6.21 (0.900)
     - 5.302 / 5.858 (0.905)
     - 5.541 / 6.142 (0.902)
   * - DAC top code (nA)
     - 258.1 / 256.7 (1.006)
     - 244.3 / 238.5 (1.024)
     - 257.4 / 256.1 (1.005)
     - 257.7 / 255.7 (1.008)
     - 274.6 / 275.4 (0.997)
     - 264.8 / 264.6 (1.001)
     - 254 / 247.9 (1.024)

The gain agrees within 0.1 dB and the tail VDS within 0.5 % at every corner. VSW agrees within 3.6 %, and Vlin reads 2 to 5 % low. The bandwidth reads 14 to 16 % high at every corner, and the measured output node is 4.3 to 4.9 fF a node above the predicted one. The layout's net adder of -0.45 fF was fitted on the first stage 1 drawing (Loads), and this cell is the drawing of the sizer's present choice. In signoff's runs at commit 98d3504 the stage 1 drawn from the choice made then (a 7 x 0.15 um pair of four fingers a side) read 12 to 15 % high.

The sizer holds ``stage1_alone_bandwidth`` with a margin of 0.35 MHz, 10 % of the 3.5 MHz row, which is smaller than the predictor's present bandwidth error of 14 to 16 %. The chosen stage 1 was predicted at 4.255 MHz at slow_hot (ss, 85 C, 0.95 V) and measures 3.71 MHz there, so the row is met after extraction with 0.21 MHz, 6 %, to spare. A choice that kept the margin by less could fail the row after extraction.

The DAC's top code agrees within 2.4 %. It reads 2.4 % high at slow_cold and fast_slow, the corners that run the kit's slow PMOS (``ss`` and ``sf``). The branches' switches are PMOS, so their drop, which the model leaves out, most likely costs the branches most there. The run at commit 4cd39cb, whose slow_fast took ``sf``, read highest at the same two sections, 2.8 % at slow_cold and 2.7 % at slow_fast.

The offset reads 9 to 10 % under signoff's 40 samples at every corner, within the 11 % standard error of a sigma from 40 samples. Those samples use the same 40 seeds at every corner, so their sigmas move together.

At fs, -40 C, 1.0 V, a table corner and not a sign-off one, stage 1's tail is predicted to keep its headroom rule by 3.2 mV, short of the sizer's 10 mV margin (The chosen sizes).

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

``bitsiz size [--request FILE] [--seed N] [--output DIR] [--best 1]`` reads the request, the tables, ``build/recompute.tcl``, the latch fit and the mismatch coefficients, fails naming any that is missing (size_sim-3.1 to 3.5, finding R5), and chooses each stage from five variables:

.. list-table::
   :header-rows: 1

   * - variable
     - range
   * - tail fingers
     - 2, 4, 6 or 8 fingers of the bias diode's 1 x 2 um unit, stage 2 four or eight, so that the tail-quarter fault keeps whole fingers (R17)
   * - pair finger width
     - 1, 5 or 7 um, the tables' widths
   * - pair length
     - 0.15 to 2 um, the tables' seven nfet lengths
   * - pair fingers
     - 2, 4, 6 or 8, even for common centroid
   * - load length
     - 0.35 to 4 um, the tables' six pfet lengths

Stage 1 is drawn, so its ranges are those that ``layout/zcd_stage1.tcl`` draws clean in DRC and LVS: tails of 4 or 8 fingers, pair fingers of 5 or 7 um at 0.15 to 0.5 um, loads of 1 to 2 um (``drawn`` in ``lib/bitsiz/size.tcl``). Outside them the generator refuses (two or six load fingers a side, a 1 um pair finger, 0.35 um loads) or shorts nets (a 2 um pair, 4 um loads), as its runs on each shape showed. The generator was mended in this step for two shapes that the chosen stage 1 needs: a tail row longer than the load rows, whose VP riser then lies past the load rows' VP bar, and a ring side that falls short of its wall by less than the tap spacing. Stages 2 and 3 are not drawn yet, so their ranges are the tables', and their generator (``layout/zcd_stage.tcl``) has to draw what the sizer chose, or narrow the ranges as stage 1's are.

The rest follows. Both tails are fingers of the bias diode's own unit (``stage_devices CHOICE UNIT``), so each mirrors the diode finger for finger. The CMFB tail is a quarter of the tail's fingers, rounded down and at least one finger (finding R21). Each load finger carries the CMFB diode's current, so a load has as many 1 um fingers as the tail has CMFB tails, which is how the load's W follows from its current density. The CMFB's sense and reference devices keep stage 1's 1 x 0.5 um. The latch and the DAC keep their own sizes. The search starts from the present chain, stage 1 as first drawn in the search's variables (``{tail_fingers 4 pair_w 7 pair_l 0.18 pair_fingers 4 load_l 1.5}``), whose tail is now four fingers of the diode's unit.

Candidates are ranked by what they miss, in four parts and then by area. The first part is the circuit's own constraints at the 15 table corners: gain, current, offset, headroom, area, and stage 1's own bandwidth row into its bench's 5 fF (``stage1_alone_bandwidth``, which the stage 1 cell must keep after the sizer changes it). The second is the chain's bandwidth, the third the dispersion, and the last the two crossings. Each part is the sum over its constraints of what the worst corner misses, counted in units of 1 dB, 0.1 MHz, 2 ns, 0.1 uA, 0.2 mV, 5 mV and 50 um2. A candidate that meets every constraint at every table corner has nothing in the first three parts, so among those the crossings and then the least area decide, as the plan asks. A candidate that cannot be evaluated, with a device off the tables' grid, a node that does not settle or a latch slope outside the fit, ranks after all others. tests/size.test holds the ranking with unequal candidates in both orders (size-3.1 to 3.7) and each part of the shortfall just inside and just past its bound (size-4.1 to 4.7).

The search is seeded and bounded by counts, never by time. Its own generator, a linear congruential one, draws the starts and the moves, so the same seed gives the same candidates whatever else uses ``rand()`` (size-5.1). It climbs from the present chain, in all three places, and from ``starts`` random chains (4), each by ``moves`` single-variable moves to a neighbouring value (60). A move is kept when it ranks better. Each move is first screened at the table corners that decide the present candidate's constraints, and screened at all 15 only when it wins there: a candidate's shortfall over some corners cannot exceed its shortfall over all, so a move that loses the quick screen loses (size_sim-4.1 holds this on the present chain, the committed choice and a neighbour of it). A screen leaves out the delays, which cost most of the time, and takes the dispersion at the corners that decide the present chain's bandwidth and gain once the rest is met; a screen that did not take it counts the dispersion as unmet (size_sim-4.2). The ``finalists`` best screened candidates (2) get the full evaluation, every figure at all 17 corners with the dispersion, and the tail-quarter fault's operating points at every corner, which must lie inside the tables (R17). Up to ``rounds`` more climbs (1) start from the best finalist with the corners where its dispersion is greatest added to the screen. A candidate met twice is evaluated once, and every stage's operating point is kept by its devices, corner and bias, so a move pays only for the stage it changes.

A request that no candidate meets is refused: ``bitsiz size`` exits 1, names the constraint, the request's key, the corner and the best figure found, and writes nothing (size_sim-2.1, a request for 1 uA). With ``--best 1`` it writes the candidate of least shortfall instead, prints the same line, and records it in ``predicted.tcl`` (``met 0`` and the line). ``make`` passes ``--best 1``, because the default request is out of reach of the stage circuit (next section), so that the block can be drawn and measured, and the rows it misses stay in ``signoff/pending``.

``bitsiz size`` writes two files into the output folder (``build/views/zcd/`` by default). ``sizes.tcl`` holds every device of every ZCD cell, the latch's and the DAC's copied from ``sizes/``. ``predicted.tcl`` holds the search's counts, the chosen variables, each constraint at its worst table corner and crossing, the area estimate, every figure at every evaluation corner, and the same design with stage 2's tail quartered at every corner (stage 2's tail current and bandwidth, the gain and the dispersion), predicted on the patched geometry. Both name their generator and are committed in ``designs/zcd/``, where signoff's ``[[rebuilt]]`` compares them with the build (R6). Two runs of the same request and seed side by side give the same bytes (size_sim-1.1). No input of the sizer is a file that it writes: the packing factor is fixed at stage 1's first drawn value (2.5466, the ``packing`` setting), and the latch fit's ramps start at a fixed 0.5 V rather than at stage 1's clamp, so that the fit does not follow stage 1's sizes. The fit's deck still holds stage 1 as committed, on the bias line that it shares with the latch. After the chosen sizes were committed (commit 3b4a6e4), ``make fits size`` refitted the latch with the new stage 1 in its deck and wrote the same two files again, byte for byte.

The flow runs in this order: the latch and DAC views from ``sizes/``, stage 1 as committed (for the latch fit's deck and the recomputation), the tables, the fit, the recomputation, the sizer, then the stages' views and layouts from the sizer's ``sizes.tcl``.

Reach
-----

The default request is out of reach of this stage circuit at the table corners. Three attempts, recorded here, show it.

The first is the search itself, at its default counts (The chosen sizes). Its best candidate at commit 7c899fb keeps stage 1's own row, the gain, the current and the offset. It keeps the headroom rule in every stage, but stage 1's tail by 3.2 mV where the sizer asks for 10, and its area estimate of 2258.9 um2 lies 8.9 um2 past the sizer's margin. It misses every stage's bandwidth (stage 2 at 0.563 MHz at fs, -40 C, against 3.85 MHz) and so the dispersion (206.3 ns at fs, 27 C).

The second asks whether any chain of the stage circuit does better than the search found. ``doc/sizing/reach.tcl`` evaluates every stage of a grid over the sizer's variables (tails of 2, 4, 6 and 8 fingers at 1 and 2 um, pairs of 1, 5 and 7 um fingers at 0.15, 0.18, 0.25, 0.5 and 1 um, 2, 4 and 6 fingers a side, loads of 0.5, 1, 1.5 and 2 um) at the 15 table corners, as the sizer's chain sees each one, and then every chain of three of them. Its stage step was run at commit 3761696 as ``tclsh doc/sizing/reach.tcl stages K 6 FOLDER`` for K from 0 to 5 side by side, with FOLDER outside the checkout (about 20 minutes on six cores shared with the sizer), and its chain step at commit 444a27f, which changed only that step, as ``tclsh doc/sizing/reach.tcl chains FOLDER``. These runs, and the third attempt's, were made on the first bias line (630 nA into two 1 x 1 um diode units, tails of 1 um wide fingers at 1 or 2 um), and ``reach.tcl``, whose grid at commit 98d3504 has no tail length and holds 720 stages in place of 1440, has not been run on the present one.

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

The cause is the headroom at fs, -40 C, 1.0 V. A pair must sit at a low current density for its source to stay four thermal voltages and 30 mV above its tail's ground, so the pairs that keep it are wide (5 or 7 um fingers, or many 1 um ones). A wide pair's gate-drain capacitance, times one plus its stage's gain, is the load of the stage before it. In the chosen design at tt, 27 C, stage 2's input is 107 fF at its DC gain and stage 3's 81 fF. Stage 2's tail is at least four bias-line fingers, about 1 uA, and its pair, the largest of the three in gate area (two 5 x 0.5 um fingers a side) and in gain (30.2 dB at tt, 27 C), is the load of stage 1. Each stage's bandwidth is its output conductance over its load, and at about 0.5 uA a side, with the gain that the chain needs, the chosen design keeps 1.44 to 2.12 MHz in stage 1, 0.56 to 0.65 MHz in stage 2 and 3.07 to 4.50 MHz in stage 3, which drives only the latch, at the table corners. More current per stage would raise them, but the chosen design, two stages at four tail fingers and one at two, already draws 4.30 uA at fs, 85 C with the DAC, IREF and the latch. The 3.5 MHz row and the 5 uA row cannot both be met by this circuit with the headroom that its cold corners need, fs and ss at -40 C.

The dispersion follows from the bandwidth. In the chosen design the chain's own spread is 102 to 184 ns at the evaluation corners, and the latch adds 7 to 45 ns. Even a latch that added nothing would leave the chain at 1.7 to 3.1 times the 60 ns row, so no revision of the latch (a smaller integrating node, more tail units, an earlier trip of the sense device) can meet it, and none was made. The limit is never revised: the rows stay in ``signoff/pending`` with their predicted figures, and a circuit that reaches them is a change of the plan (a cascoded stage, or a pair whose body follows its source), not of the sizer.

The chosen sizes
----------------

``make size`` at commit 7c899fb ran ``bitsiz size --best 1`` with seed 1 and the counts above (4 starts, 60 moves, 2 finalists, 1 round). It made 350 quick screens, 23 screens and 3 full evaluations in 162.3 s of search. ``designs/zcd/sizes.tcl`` at commit 7c899fb is its output. That run fitted the latch with the stage 1 committed before it in the fit's deck, and the next build, with the chosen stage 1 there, wrote the same sizes and a ``predicted.tcl`` whose dispersions moved by up to 0.06 ns. That file, committed at 415f11f, is the build's fixed point, which CI's rebuilt check compares, and every predicted figure below is read from it.

.. list-table::
   :header-rows: 1

   * - device
     - stage 1
     - stage 2
     - stage 3
   * - pair (W x L um, fingers a side)
     - 5 x 0.15, 6
     - 5 x 0.5, 2
     - 5 x 0.15, 4
   * - tail
     - 1 x 2, 4
     - 1 x 2, 4
     - 1 x 2, 2
   * - loads
     - 1 x 1, 4
     - 1 x 1, 4
     - 1 x 1, 2
   * - CMFB diode load
     - 1 x 1, 1
     - 1 x 1, 1
     - 1 x 1, 1
   * - CMFB tail
     - 1 x 2, 1
     - 1 x 2, 1
     - 1 x 2, 1
   * - CMFB sense and reference
     - 1 x 0.5, 1 and 2
     - 1 x 0.5, 1 and 2
     - 1 x 0.5, 1 and 2

In the search's variables the choice is ``{tail_fingers 4 pair_w 5 pair_l 0.15 pair_fingers 6 load_l 1}`` for stage 1, ``{tail_fingers 4 pair_w 5 pair_l 0.5 pair_fingers 2 load_l 1}`` for stage 2 and ``{tail_fingers 2 pair_w 5 pair_l 0.15 pair_fingers 4 load_l 1}`` for stage 3. Stage 1 was redrawn from it at the same commit by ``layout/zcd_stage1.tcl``.

At commit 98d3504, on the DAC's old drawn area of 954.3 um2, the search chose pairs of four 7 um fingers a side in every stage (7 x 0.15, 7 x 0.25 and 7 x 0.18 um) on the same tails and loads, estimated at 2208.6 um2. The choice changed because the DAC's drawn area of 1094.0 um2 entered the area constraint, and with it that choice would be estimated at 2348.3 um2, 98.3 um2 past the sizer's margin. The present choice has 5 um pair fingers and only two a side in stage 2, so the three stages' footprints fall from 271.6 to 236.5 um2. Its smaller pairs in stages 2 and 3 also load the stage before less. Stage 3's input, which stage 2 drives, falls at tt, 27 C from 146 to 81 fF, and stage 2's bandwidth at fs, -40 C rises from 0.379 to 0.563 MHz. Stage 1's tail keeps less headroom at fs, -40 C, 3.2 mV over the rule against 6.9 mV. The choice before that (``make size`` at commit 3761696, on the first bias line) gave stage 2 a long, narrow pair of eight 1 x 1.5 um fingers a side and stage 3 a 5 x 0.25 um pair of two fingers on 1.5 um loads, and as predicted at commit 3b4a6e4 it missed the current margin by 0.211 uA and the headroom margin by 6.5 mV in stage 2's tail.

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
     - 70.92 dB
     - 7.92 dB
     - ff 85 C 0.95 V
     - 68.01 dB
   * - bandwidth (3.85 MHz)
     - fs -40 C 1.0 V
     - 0.563 MHz (stage 2)
     - -3.29 MHz
     - fs 85 C 0.95 V
     - 0.761 MHz (stage 2)
   * - stage 1's own row (3.85 MHz)
     - ss 85 C 0.95 V
     - 4.255 MHz
     - 0.40 MHz
     - fs 85 C 0.95 V
     - 4.498 MHz
   * - dispersion (54 ns)
     - fs 27 C 1.0 V
     - 206.3 ns (chain 182.8, latch 23.5)
     - -152.3 ns
     - fs 85 C 0.95 V
     - 153.9 ns (chain 115.8, latch 38.4)
   * - current (4.5 uA)
     - fs 85 C 1.0 V
     - 4.295 uA
     - 0.205 uA
     - fs 85 C 0.95 V
     - 4.271 uA
   * - offset (7.2 mV)
     - sf 85 C 1.0 V
     - 5.753 mV
     - 1.45 mV
     - ff 85 C 0.95 V
     - 5.554 mV
   * - headroom (10 mV)
     - fs -40 C 1.0 V
     - 3.2 mV (stage 1 tail)
     - -6.8 mV
     - fs 85 C 0.95 V
     - 59.0 mV (stage 2 tail)
   * - area (2250 um2)
     - none
     - 2258.9 um2
     - -8.9 um2
     - none
     -

Every stage's bandwidth and the dispersion fall far short. Stage 1's tail keeps four thermal voltages and 30 mV at fs, -40 C, but not the sizer's 10 mV margin on it, and no candidate of the search met that margin. The area estimate is inside the 2500 um2 row but 8.9 um2 past the sizer's margin. The gain, the current, the offset and stage 1's own row are met with their margins. The search ranks the circuit's own constraints ahead of the bandwidth (The search), and among them this choice misses only the headroom and area margins.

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
     - 183.1
     - 170.4
     - 12.6
     - 2.13
     - 0.599
   * - tt 27 C 1.0 V
     - 193.5
     - 172.1
     - 21.4
     - 1.74
     - 0.596
   * - tt 85 C 1.0 V
     - 196.0
     - 164.8
     - 31.2
     - 1.39
     - 0.609
   * - ss -40 C 0.95 V
     - 179.0
     - 171.7
     - 7.3
     - 2.24
     - 0.597
   * - ss 27 C 0.95 V
     - 184.8
     - 168.4
     - 16.4
     - 1.79
     - 0.608
   * - ss 85 C 0.95 V
     - 186.3
     - 158.1
     - 28.3
     - 1.41
     - 0.630
   * - ff -40 C 1.05 V
     - 174.7
     - 156.8
     - 17.9
     - 1.84
     - 0.630
   * - ff 27 C 1.05 V
     - 185.4
     - 159.0
     - 26.4
     - 1.50
     - 0.622
   * - ff 85 C 1.05 V
     - 184.2
     - 149.3
     - 34.9
     - 1.19
     - 0.644
   * - sf -40 C 1.0 V
     - 165.1
     - 158.0
     - 7.1
     - 1.96
     - 0.638
   * - sf 27 C 1.0 V
     - 176.0
     - 159.9
     - 16.1
     - 1.61
     - 0.632
   * - sf 85 C 1.0 V
     - 179.8
     - 152.4
     - 27.3
     - 1.27
     - 0.645
   * - fs -40 C 1.0 V
     - 201.4
     - 184.0
     - 17.4
     - 2.29
     - 0.563
   * - fs 27 C 1.0 V
     - 206.3
     - 182.8
     - 23.5
     - 1.86
     - 0.568
   * - fs 85 C 1.0 V
     - 182.6
     - 151.3
     - 31.5
     - 1.51
     - 0.649
   * - ff 85 C 0.95 V (crossing)
     - 147.1
     - 102.4
     - 44.7
     - 0.85
     - 0.800
   * - fs 85 C 0.95 V (crossing)
     - 153.9
     - 115.8
     - 38.4
     - 1.18
     - 0.761

The chain's gain of 68 to 77 dB hands the latch 0.85 to 2.29 V/us at the slowest input slope, where the fit puts the latch's delay within 7 to 45 ns of its least. The chain's spread is that of stage 2, the slowest stage at every corner at 0.56 to 0.80 MHz, whose time constant is about 267 ns at tt, 27 C. Stage 2's input, 89 to 123 fF at its DC gain, loads stage 1, which runs at 1.44 to 2.12 MHz in the chain.

The current at the top code, as predicted at tt, 27 C and at the worst corner, fs, 85 C, 1.0 V:

.. list-table::
   :header-rows: 1

   * - part
     - tt 27 C uA
     - fs 85 C uA
   * - stage 1, tail and CMFB tail
     - 0.967 + 0.239
     - 1.150 + 0.284
   * - stage 2, tail and CMFB tail
     - 0.959 + 0.239
     - 1.143 + 0.284
   * - stage 3, tail and CMFB tail
     - 0.485 + 0.239
     - 0.577 + 0.284
   * - DAC output
     - 0.258
     - 0.304
   * - IREF
     - 0.100
     - 0.100
   * - latch, from its fit
     - 0.109
     - 0.169
   * - total
     - 3.594
     - 4.295

The DAC puts 304 nA into the bias line at fs, 85 C, 21 % over its 252 nA at the top code, and every tail and the latch's share follow it.

The area as estimated, stage footprints times stage 1's packing factor of 2.5466, the latch's and DAC's drawn areas from their committed LEFs, and 400 um2 for the top level:

.. list-table::
   :header-rows: 1

   * - cell
     - footprint um2
     - estimate um2
   * - zcd_stage1
     - 98.6
     - 251.0
   * - zcd_stage2
     - 73.8
     - 187.9
   * - zcd_stage3
     - 64.1
     - 163.3
   * - zcd_latch
     - 69.6
     - 162.7 (drawn)
   * - zcd_bias
     - 721.5
     - 1094.0 (drawn)
   * - top level
     -
     - 400
   * - total
     -
     - 2258.9

Stage 1 as redrawn at commit 7c899fb is 16.62 by 16.35 um, 271.7 um2 (``designs/zcd/zcd_stage1.lef``), 8 % over its estimate. The packing factor is that of stage 1's first drawing, not of this one.

At the crossings, ff and fs at 85 C and 0.95 V, the choice misses the bandwidth and the dispersion by less than at the table corners and keeps the headroom margin. Stage 2 runs at 0.80 and 0.76 MHz, with 147.1 and 153.9 ns of dispersion, and the block draws 3.94 and 4.27 uA. The crossings stand in ``signoff/pending`` under ``bitsiz:crossings`` with the figures at fs.

The tail-quarter fault cuts stage 2's tail from four fingers to one of the same 1 x 2 um unit, and ``predicted.tcl`` predicts it on that geometry at every corner (``faults stage2_tail``). Stage 2's tail falls to 0.22 to 0.29 uA and its bandwidth to 0.18 to 0.24 MHz (from 0.56 to 0.80). The gain falls by 0.19 to 0.92 dB, and the dispersion rises to 504 to 685 ns. Both would fail their rows, but so does the design itself, so the two fault entries, which come with the ac and delay benches, cannot be caught against these rows until the design meets them.

``signoff run signoff/zcd.toml`` at commit 7c899fb on eight cores checks stage 1 as redrawn, on the 252 nA bias line. The lock, rebuilt, extraction, LVS, DRC, LEF and faults checks pass. The spec check stays open on the rows whose benches and top-level layout are not built yet (``signoff/pending``). ``stage1_alone_bandwidth`` after extraction is 3.710 MHz at slow_hot to 6.18 MHz at fast_cold, against 3.5 MHz, and the predictor gives 4.255 MHz at ss, 85 C, 0.95 V, 15 % high there (Stage 1 as drawn). ``stage1_alone_offset`` is 5.75 to 6.31 mV over 40 samples, greatest at slow_hot, against 8 mV, and the predictor gives 5.43 mV at tt for the stage alone. Signoff gives the cell 277.93 um2 (``zcd_stage1.area_um2``). The same command at commit 98d3504 gave the stage 1 drawn then 3.925 to 9.37 MHz, 5.62 to 6.22 mV and 297.26 um2. On the first bias line, the run on the build whose views commit 3b4a6e4 holds gave that cell 4.38 to 9.61 MHz and 5.60 to 6.18 mV.

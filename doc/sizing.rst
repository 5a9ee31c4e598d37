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

The predictor takes their mean, -0.45 fF a node (``layout_f``). Stage 1's predicted bandwidth is therefore fitted to these runs, not checked against them. Stage 1 as drawn from the sizer's present choice, with its 4 um loads in four rows, measures 5.4 to 5.8 fF a node above the prediction in signoff's runs at commit 9e0a071 (Stage 1 as drawn), a net adder of 5.0 to 5.3 fF a node on the definition above, and the drawing before it, at commit 7c899fb, 4.3 to 4.9 fF, so the first drawing's adder does not carry over. Stages 2 and 3 will be drawn by the same generator, but a pair of one finger a side shares no diffusion, so for such a pair the adder is likely nearer the wiring alone, about 3.4 fF. The block's ac bench will show it.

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

Stage 1 as first drawn (a 7 x 0.18 um pair of four fingers a side), with 630 nA on its bias line, is predicted at 4.43 to 4.65 mV over the seven sign-off corners, of which its pair gives 3.53 mV (7.93 mV um over the square root of 5.04 um2) and its loads most of the rest. Signoff's 40-sample Monte Carlo after extraction at commit 4cd39cb gives 3.62 to 3.86 mV (``stage1_alone_offset``). A sigma from 40 samples has a standard error of 11 %, so the measurement lies 1.5 to 1.6 standard errors under the prediction. The 40 samples are the same seeds at every corner, so the corners share one draw and move together. A larger draw settles it: 200 copies of stage 1's schematic netlist in one deck, each with its own mismatch draw (``tclsh doc/sizing/offset_copies.tcl 200 1 build/runs/offset/deck.sp``, then ``ngspice -b deck.sp`` in that folder with the kit's spinit as ``.spiceinit``, 10 CPU-minutes on the netlist of commit 8fc0704), give 4.545 mV with a standard error of 0.228 mV at tt, against 4.535 mV predicted for the schematic. Stage 1 as drawn from the sizer's present choice is predicted within 1.5 % of signoff's 40 samples at commit e50a428, and 12 to 14 % under those of commit 9e0a071, before its compensation capacitor brought a mismatch draw of its own into the netlist, so that the samples are other draws (Stage 1 as drawn).

Area
----

A device's footprint is its fingers times (W + 0.58 um) by (L + 0.58 um), the 0.58 um being the 0.29 um of diffusion on each side of a gate. A stage's area is its footprint times a packing factor, the drawn stages' area over the footprints of the sizes they were drawn from, so that common centroid, dummies and guard ring carry over to every stage. Stage 1 as first drawn (commit ac0d0fc) took 241.9 um2 against 95.0 um2 of footprint, a factor of 2.547. ``bitsiz predict`` calibrates the factor on the committed stage 1 and its sizes; ``bitsiz size`` keeps the first drawing's factor, 2.5466, so that its output never feeds back into its input. Stage 1 as drawn from the sizer's present choice takes 334.2 um2 in its LEF against 124.9 um2 of footprint, a factor of 2.68 (The chosen sizes, commit 9e0a071). The latch and the DAC keep their own designs, so their drawn areas are taken from their committed LEFs in ``designs/zcd/``, on which the sizer's files depend in ``make``. At commit 9e0a071 these are 163.3 um2 for the latch with its leakage replica and 1094.0 um2 (44.93 by 24.35 um) for the DAC with its 25-unit reference. The top level's routing and ring are an allowance of 400 um2 until the top cell is drawn. A stage's MIM compensation lies over its devices in metal 4 and 5, so it adds no footprint; a stage is taken as at least as large as its capacitor's bottom plate, which for the present sizes is smaller than every stage's estimate. Stages 2 and 3 of a smaller footprint carry relatively more ring and dummies than stage 1, so their estimate is likely low.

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
   * - low_code, one row a stage
     - the loads' current at zero gate drive over their share of the tail at code 1
     - at most 1
     - 0.3
   * - cm_margin
     - the least phase margin of a common-mode loop: each stage's in the chain, and stage 1's into its bench's load
     - at least 30 degrees
     - 5 degrees
   * - area
     - the estimate
     - at most ``area_um2``
     - 250 um2

The low-code row follows finding R26. At code 1 the DAC puts one unit, IREF/25, into the bias diode, and a stage's tail mirrors it finger for finger, so each load finger's share is a sixty-third of its top-code current. The ratio is a load finger's current from the tables at VGS of zero, with its output at VCM, over that share. At 1 the loads pass the tail's whole current with VP at VDD, and the CMFB has lost the outputs. Stage 1's loads 1 um long give 4.60 at fs, 85 C, 1.0 V, 1.5 um 2.70, 2 um 1.06 and 4 um 0.475 (``tclsh doc/sizing/low_code_lengths.tcl`` after ``make tables``, at the commit that adds it), so only 4 um loads pass, and since every load finger carries the same share in every stage, in every stage. Each stage is a row of its own, so that a search sees each stage it mends, and the rank counts a hundredth of the ratio as a unit of shortfall, because no figure at the top code makes up for a detector that fails at the low codes. zcd_sim-6.1 holds the ratio of stage 1's loads to a simulation of the drawn DAC at code 1 at fs, 85 C (0.475 predicted, 0.471 simulated at commit 9e0a071). With 4 um loads the CMFB reference device's VDS falls to about 22 mV at sf, -40 C in the prediction; its table point is no longer looked up, because no figure used it and it lay under the tables' least VDS, and the predictor prints the VDS as ``cmfb_ref_vds_mv`` instead (zcd-6.6, a listed miss).

The common-mode row follows finding R27 and the request that stage 1 hold still when driven past balance (``doc/stage1.rst``, Common-mode loop). Each stage's CMFB loop at balance is solved as three nodes, the outputs together, VP and the CMFB tail node, with the conductances and capacitances of its devices from the operating point, the loads' Cgd from the outputs to VP, the sense devices' Cgs from the outputs to the CMFB tail node, and the compensation capacitor from VP to that node (``cm_network`` in ``lib/bitsiz/zcd.tcl``). The loop is broken at the sense devices' transconductance and swept from 1 kHz to 1 GHz, and the margin is read where its gain falls through 1 (``cm_loop``). Each output carries the next stage's pair as a common-mode load, its Cgd and Cgb, since its sources follow the common mode, and stage 3 the lesser of the latch's two inputs; stage 1 into its bench's load carries 5 fF with the layout's adder. At tt and slow_hot the prediction for stage 1 on the benches' bias line reads the loop gain within 0.7 dB and the crossover within 1 % of an ngspice loop-gain run of the schematic, and the margin 6.4 and 6.5 degrees high: 38.8 and 41.6 degrees against 32.4 and 35.1 (zcd_sim-7.1, ``tclsh tests/all.tcl -files zcd_sim.test`` at commit e50a428). The model leaves out what lags past its three nodes, such as the loads' transcapacitance from gate to drain. The bound of 30 degrees, about 24 in ngspice, stands between the extracted stage 1 without its compensation, which had at most 12.9 degrees and rang past balance, and the compensated one, which has at least 32.2 and holds still (``doc/stage1.rst``, Common-mode loop). It is short of the 45 degrees that R27 asked for, which no sizing of this circuit reached within the low-code row and the headroom at ss, -40 C (design review R31). zcd-8.1 holds the solver to three known poles within 0.3 degrees.

``tests/zcd.test`` holds every check just inside and just past its limit with the margins at zero (zcd-1.1 to 1.7, zcd-1.10 and zcd-1.11), picks the worst of unequal corners in both orders (zcd-2.1 to 2.6, zcd-2.8 and zcd-1.12) and keeps a crossing apart (zcd-2.7).

Commands
--------

``bitsiz predict [--sizes FILE] [--request FILE] [--output FILE] [--fit FILE] [--mismatch FILE] [--zero-margins 1]`` prints each corner's headline figures, the area estimate, and each constraint at its worst table corner and at its worst crossing, then writes every figure per corner to the output file. ``make predict`` runs it on the default sizes into ``build/predicted.tcl``, and CI runs it. ``bitsiz compare`` prints stage 1's prediction, as its own benches run it, beside signoff's last run at every sign-off corner (next section).

Stage 1 as drawn
----------------

``bitsiz compare`` predicts stage 1 alone as its own benches run it, 252 nA on the bias line into the DAC's diode finger and 5 fF a side with the layout's net adder, and prints it beside signoff's runs on the extracted cell. The DAC's top code is predicted at IREF beside ``bias_code``, and the measured output node is the predicted output conductance over 2 pi times the measured bandwidth. Each cell reads predicted / measured (ratio). The ratio of the gain is taken on the linear gain. The runs are those of ``signoff run signoff/zcd.toml`` at commit e50a428 on eight cores, read with ``bitsiz compare`` at the same commit, on stage 1 as drawn from the sizer's present choice with its CMFB compensation (The chosen sizes). In these runs slow_fast takes the kit's ``fs`` section (slow NMOS, fast PMOS) and fast_slow ``sf`` (design review R29).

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
     - 23.35 / 23.36 (0.999)
     - 24.76 / 24.81 (0.995)
     - 23.48 / 23.57 (0.990)
     - 22.78 / 22.77 (1.001)
     - 21.56 / 21.54 (1.002)
     - 23.44 / 23.46 (0.998)
     - 23.2 / 23.2 (1.001)
   * - bandwidth (MHz)
     - 5.741 / 4.551 (1.262)
     - 5.462 / 4.332 (1.261)
     - 4.55 / 3.621 (1.257)
     - 8.036 / 6.286 (1.278)
     - 6.555 / 5.155 (1.272)
     - 5.157 / 4.14 (1.246)
     - 6.482 / 5.058 (1.281)
   * - output node (fF)
     - 22.34 / 28.18 (0.793)
     - 23.34 / 29.43 (0.793)
     - 23.85 / 29.97 (0.796)
     - 20.79 / 26.58 (0.782)
     - 21.12 / 26.85 (0.786)
     - 23.94 / 29.82 (0.803)
     - 20.61 / 26.4 (0.780)
   * - VSW (mV)
     - 512.1 / 513.8 (0.997)
     - 601.5 / 617.9 (0.973)
     - 508.7 / 497.2 (1.023)
     - 518.4 / 533.7 (0.971)
     - 427 / 418.8 (1.020)
     - 559.6 / 564.2 (0.992)
     - 464.5 / 462 (1.005)
   * - Vlin (mV)
     - 79.33 / 81.57 (0.973)
     - 62.45 / 65.88 (0.948)
     - 93.72 / 95.76 (0.979)
     - 63.3 / 65.63 (0.965)
     - 94.43 / 96.21 (0.982)
     - 79.61 / 82.21 (0.968)
     - 79.11 / 81.18 (0.974)
   * - tail VDS (mV)
     - 217.3 / 216.8 (1.002)
     - 111 / 110.5 (1.004)
     - 235 / 234.5 (1.002)
     - 194.9 / 194.4 (1.003)
     - 317.4 / 317 (1.001)
     - 170 / 169.7 (1.002)
     - 264.6 / 263.8 (1.003)
   * - offset sigma (mV)
     - 4.676 / 4.711 (0.993)
     - 4.695 / 4.768 (0.985)
     - 4.692 / 4.741 (0.990)
     - 4.663 / 4.693 (0.994)
     - 4.669 / 4.684 (0.997)
     - 4.646 / 4.689 (0.991)
     - 4.703 / 4.738 (0.993)
   * - DAC top code (nA)
     - 258.1 / 256.7 (1.006)
     - 244.3 / 238.5 (1.024)
     - 257.4 / 256.1 (1.005)
     - 257.7 / 255.7 (1.008)
     - 274.6 / 275.4 (0.997)
     - 264.8 / 264.6 (1.001)
     - 254 / 247.9 (1.024)

The gain agrees within 0.1 dB and the tail VDS within 0.5 % at every corner. VSW agrees within 2.9 %, and Vlin reads 2 to 5 % low. The bandwidth reads 25 to 28 % high at every corner, and the measured output node is 5.7 to 6.1 fF a node above the predicted one. The layout's net adder of -0.45 fF was fitted on the first stage 1 drawing (Loads), and this cell folds its 4 um loads into four rows, where each load finger has a drain of its own, sets its sense devices beside the pair's ring, and lays the compensation's plates over the pair, which add about 0.5 fF to each output. The same cell without the compensation, at commit 9e0a071, read 23 to 26 % high and its output node 5.4 to 5.8 fF above the prediction; the stage 1 drawn before that, at commit 7c899fb, with 1 um loads in two rows, 14 to 16 % high and 4.3 to 4.9 fF. The offset sigma now reads within 1.5 % of signoff's 40 samples. These are other draws than at commit 9e0a071, since the capacitor brings a mismatch draw of its own into the netlist; those gave 5.34 to 5.45 mV, the prediction 12 to 14 % under them.

The sizer holds ``stage1_alone_bandwidth`` with a margin of 0.35 MHz, 10 % of the 3.5 MHz row, which is smaller than the predictor's present bandwidth error of 25 to 28 %. The chosen stage 1 was predicted at 4.550 MHz at slow_hot (ss, 85 C, 0.95 V) and measures 3.621 MHz there, so the row is met after extraction with 0.12 MHz, 3.4 %, to spare. A choice that kept the margin by less could fail the row after extraction (``tests/misses``, zcd_sim-3.2).

The DAC's top code agrees within 2.4 %. It reads 2.4 % high at slow_cold and fast_slow, the corners that run the kit's slow PMOS (``ss`` and ``sf``). The branches' switches are PMOS, so their drop, which the model leaves out, most likely costs the branches most there. The run at commit 4cd39cb, whose slow_fast took ``sf``, read highest at the same two sections, 2.8 % at slow_cold and 2.7 % at slow_fast.

The offset reads 12 to 14 % under signoff's 40 samples at every corner, a little more than the 11 % standard error of a sigma from 40 samples. Those samples use the same 40 seeds at every corner, so their sigmas move together.

At fs, -40 C, 1.0 V, a table corner and not a sign-off one, stage 1's tail is predicted 7.1 mV under its headroom rule (The chosen sizes).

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

Stage 1 is drawn, so its ranges are those that ``layout/zcd_stage1.tcl`` draws clean in DRC and LVS: tails of 4 or 8 fingers, pair fingers of 5 or 7 um at 0.15 to 0.5 um, loads of 1, 1.5, 2 or 4 um (``drawn`` in ``lib/bitsiz/size.tcl``). Outside them the generator refuses (two or six load fingers a side, a 1 um pair finger, 0.35 um loads) or shorts nets (a 2 um pair), as its runs on each shape showed. The generator of commit 0f57e48 folds loads that would make the load rows wider than the pair's ring into four rows; it was run clean on ten shapes, among them the chosen stage 1, the stage 1 drawn before, a 7 um pair with 4 um loads, and tails of eight fingers with eight 4 um load fingers. The generator was mended in this step for two shapes that the chosen stage 1 needs: a tail row longer than the load rows, whose VP riser then lies past the load rows' VP bar, and a ring side that falls short of its wall by less than the tap spacing. Stages 2 and 3 are not drawn yet, so their ranges are the tables', and their generator (``layout/zcd_stage.tcl``) has to draw what the sizer chose, or narrow the ranges as stage 1's are.

The rest follows. Both tails are fingers of the bias diode's own unit (``stage_devices CHOICE UNIT``), so each mirrors the diode finger for finger. The CMFB tail is a quarter of the tail's fingers, rounded down and at least one finger (finding R21). Each load finger carries the CMFB diode's current, so a load has as many 1 um fingers as the tail has CMFB tails, which is how the load's W follows from its current density. The CMFB's sense and reference devices keep stage 1's 1 x 0.5 um. The latch and the DAC keep their own sizes. The search starts from the present chain, stage 1 as first drawn in the search's variables, whose tail is now four fingers of the diode's unit, with its loads 4 um long, as the low-code row needs (``{tail_fingers 4 pair_w 7 pair_l 0.18 pair_fingers 4 load_l 4}``). With the first drawing's 1.5 um loads the start failed the low-code row in all three stages, and the search, whose moves change one variable at a time, settled on a stage 1 of eight tail fingers with 2 um loads (``make size`` on the tree of commit 3f04f88 with the low-code row added, not committed in that state), which passes the row by the doubled share of each load finger at 5.76 uA, past the current limit; from the start with 4 um loads it finds the choice below.

Candidates are ranked by what they miss, in four parts and then by area. The first part is the circuit's own constraints at the 15 table corners: gain, current, offset, headroom, the low-code rows, area, and stage 1's own bandwidth row into its bench's 5 fF (``stage1_alone_bandwidth``, which the stage 1 cell must keep after the sizer changes it). The second is the chain's bandwidth, the third the dispersion, and the last the two crossings. Each part is the sum over its constraints of what the worst corner misses, counted in units of 1 dB, 0.1 MHz, 2 ns, 0.1 uA, 0.2 mV, 5 mV, 0.01 of the low-code ratio and 50 um2. A candidate that meets every constraint at every table corner has nothing in the first three parts, so among those the crossings and then the least area decide, as the plan asks. A candidate that cannot be evaluated, with a device off the tables' grid, a node that does not settle or a latch slope outside the fit, ranks after all others. tests/size.test holds the ranking with unequal candidates in both orders (size-3.1 to 3.7) and each part of the shortfall just inside and just past its bound (size-4.1 to 4.7).

The search is seeded and bounded by counts, never by time. Its own generator, a linear congruential one, draws the starts and the moves, so the same seed gives the same candidates whatever else uses ``rand()`` (size-5.1). It climbs from the present chain, in all three places, and from ``starts`` random chains (4), each by ``moves`` single-variable moves to a neighbouring value (60). A move is kept when it ranks better. Each move is first screened at the table corners that decide the present candidate's constraints, and screened at all 15 only when it wins there: a candidate's shortfall over some corners cannot exceed its shortfall over all, so a move that loses the quick screen loses (size_sim-4.1 holds this on the present chain, the committed choice and a neighbour of it). A screen leaves out the delays, which cost most of the time, and takes the dispersion at the corners that decide the present chain's bandwidth and gain once the rest is met; a screen that did not take it counts the dispersion as unmet (size_sim-4.2). The ``finalists`` best screened candidates (2) get the full evaluation, every figure at all 17 corners with the dispersion, and the tail-quarter fault's operating points at every corner, which must lie inside the tables (R17). Up to ``rounds`` more climbs (1) start from the best finalist with the corners where its dispersion is greatest added to the screen. A candidate met twice is evaluated once, and every stage's operating point is kept by its devices, corner and bias, so a move pays only for the stage it changes.

A request that no candidate meets is refused: ``bitsiz size`` exits 1, names the constraint, the request's key, the corner and the best figure found, and writes nothing (size_sim-2.1, a request for 1 uA). With ``--best 1`` it writes the candidate of least shortfall instead, prints the same line, and records it in ``predicted.tcl`` (``met 0`` and the line). ``make`` passes ``--best 1``, because the default request is out of reach of the stage circuit (next section), so that the block can be drawn and measured, and the rows it misses stay in ``signoff/pending``.

``bitsiz size`` writes two files into the output folder (``build/views/zcd/`` by default). ``sizes.tcl`` holds every device of every ZCD cell, the latch's and the DAC's copied from ``sizes/``. ``predicted.tcl`` holds the search's counts, the chosen variables, each constraint at its worst table corner and crossing, the area estimate, every figure at every evaluation corner, and the same design with stage 2's tail quartered at every corner (stage 2's tail current and bandwidth, the gain and the dispersion), predicted on the patched geometry. Both name their generator and are committed in ``designs/zcd/``, where signoff's ``[[rebuilt]]`` compares them with the build (R6). Two runs of the same request and seed side by side give the same bytes (size_sim-1.1). No input of the sizer is a file that it writes: the packing factor is fixed at stage 1's first drawn value (2.5466, the ``packing`` setting), and the latch fit's ramps start at a fixed 0.5 V rather than at stage 1's clamp, so that the fit does not follow stage 1's sizes. The fit's deck still holds stage 1 as committed, on the bias line that it shares with the latch. After the chosen sizes were committed (commit 3b4a6e4), ``make fits size`` refitted the latch with the new stage 1 in its deck and wrote the same two files again, byte for byte.

The flow runs in this order: the latch and DAC views from ``sizes/``, stage 1 as committed (for the latch fit's deck and the recomputation), the tables, the fit, the recomputation, the sizer, then the stages' views and layouts from the sizer's ``sizes.tcl``.

Reach
-----

The default request is out of reach of this stage circuit at the table corners. Three attempts, recorded here, show it.

The first is the search itself, at its default counts (The chosen sizes). Its best candidate at commit 9e0a071 keeps stage 1's own row, the gain, the current, the offset and the low-code rows. It misses the headroom rule by 7.1 mV in stage 1's tail at fs, -40 C, and its area estimate of 2510.2 um2 lies past the limit. It misses every stage's bandwidth (stage 1 at 0.459 MHz at ss, -40 C, against 3.85 MHz) and so the dispersion (114.4 ns at ss, 85 C). At commit 7c899fb, before the low-code row, its best candidate kept the headroom rule and an area 8.9 um2 past the sizer's margin, with stage 2 at 0.563 MHz and 206.3 ns of dispersion.

The second asks whether any chain of the stage circuit does better than the search found. ``doc/sizing/reach.tcl`` evaluates every stage of a grid over the sizer's variables (tails of 2, 4, 6 and 8 fingers at 1 and 2 um, pairs of 1, 5 and 7 um fingers at 0.15, 0.18, 0.25, 0.5 and 1 um, 2, 4 and 6 fingers a side, loads of 0.5, 1, 1.5 and 2 um) at the 15 table corners, as the sizer's chain sees each one, and then every chain of three of them. Its stage step was run at commit 3761696 as ``tclsh doc/sizing/reach.tcl stages K 6 FOLDER`` for K from 0 to 5 side by side, with FOLDER outside the checkout (about 20 minutes on six cores shared with the sizer), and its chain step at commit 444a27f, which changed only that step, as ``tclsh doc/sizing/reach.tcl chains FOLDER``. These runs, and the third attempt's, were made on the first bias line (630 nA into two 1 x 1 um diode units, tails of 1 um wide fingers at 1 or 2 um), and ``reach.tcl``, whose grid at commit 98d3504 has no tail length and holds 720 stages in place of 1440, has not been run on the present one. Its loads stop at 2 um, so its grid holds no stage that passes the low-code row.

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

``make designs`` at commit e50a428 ran ``bitsiz size --best 1`` with seed 1 and the counts above (4 starts, 60 moves, 2 finalists, 1 round). It made 354 quick screens, 42 screens and 2 full evaluations; a second run of ``tclsh bin/bitsiz size --best 1`` on the build of that commit took 157.3 s of search on eight cores shared with other runs and wrote the same ``sizes.tcl`` and ``predicted.tcl`` again, byte for byte. ``designs/zcd/`` at commit e50a428 is the build's fixed point, which CI's rebuilt check compares, and every predicted figure below is read from it.

.. list-table::
   :header-rows: 1

   * - device
     - stage 1
     - stage 2
     - stage 3
   * - pair (W x L um, fingers a side)
     - 5 x 0.15, 4
     - 7 x 0.18, 4
     - 5 x 0.15, 2
   * - tail
     - 1 x 2, 4
     - 1 x 2, 4
     - 1 x 2, 2
   * - loads
     - 1 x 4, 4
     - 1 x 4, 4
     - 1 x 4, 2
   * - CMFB diode load
     - 1 x 4, 1
     - 1 x 4, 1
     - 1 x 4, 1
   * - CMFB tail
     - 1 x 2, 1
     - 1 x 2, 1
     - 1 x 2, 1
   * - CMFB sense and reference
     - 1 x 0.5, 1 and 2
     - 1 x 0.5, 1 and 2
     - 1 x 0.5, 1 and 2
   * - CMFB compensation, MIM from VP to the CMFB tail node
     - 9.4 x 7.9, 153.8 fF
     - 9.4 x 7.9, 153.8 fF
     - 9.4 x 7.9, 153.8 fF

In the search's variables the choice is ``{tail_fingers 4 pair_w 5 pair_l 0.15 pair_fingers 4 load_l 4}`` for stage 1, ``{tail_fingers 4 pair_w 7 pair_l 0.18 pair_fingers 4 load_l 4}`` for stage 2 and ``{tail_fingers 2 pair_w 5 pair_l 0.15 pair_fingers 2 load_l 4}`` for stage 3. Stage 1 is drawn from it by the generator of commit e50a428. The compensation is not a search variable: like the sense and reference devices it is kept at stage 1's size in every stage, the size that fits over stage 1's pair, and the common-mode row checks each stage with it. The choice of commit 9e0a071, the same sizes without the capacitor, had 3 to 10 degrees of margin in ngspice on stage 1's schematic and rang when driven past balance.

Every stage's loads are 4 um long, the only length in the tables that passes the low-code row (Constraints). The choice before it (commit 7c899fb, fixed point 415f11f) had 1 um loads in every stage, a stage 1 pair of six 5 um fingers a side and a stage 2 pair of two 5 x 0.5 um fingers, and its loads stood at 4.6 times their code-1 share at fs, 85 C. The longer loads lower each stage's output conductance, which raises a stage's gain and lowers its bandwidth for the same capacitance. Stage 1 answers with fewer pair fingers, which keep its own row at 4.55 MHz predicted against 4.26 before and lower the offset, but leave its tail 7.1 mV under the headroom rule at fs, -40 C, where the earlier choice kept 3.2 mV over it. Stage 2's wider pair loads stage 1 with 154 to 198 fF at the table corners, and stage 1 is now the slowest stage in the chain.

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
     - 67.77 dB
     - 4.77 dB
     - ff 85 C 0.95 V
     - 65.55 dB
   * - bandwidth (3.85 MHz)
     - ss -40 C 0.95 V
     - 0.459 MHz (stage 1)
     - -3.39 MHz
     - fs 85 C 0.95 V
     - 0.722 MHz (stage 1)
   * - stage 1's own row (3.85 MHz)
     - ss 85 C 0.95 V
     - 4.550 MHz
     - 0.70 MHz
     - fs 85 C 0.95 V
     - 5.047 MHz
   * - dispersion (54 ns)
     - ss 85 C 0.95 V
     - 114.25 ns (chain 84.3, latch 32.1)
     - -60.3 ns
     - ff 85 C 0.95 V
     - 91.0 ns (chain 30.0, latch 61.0)
   * - current (4.5 uA)
     - fs 85 C 1.0 V
     - 4.321 uA
     - 0.180 uA
     - fs 85 C 0.95 V
     - 4.296 uA
   * - offset (7.2 mV)
     - sf -40 C 1.0 V
     - 4.717 mV
     - 2.48 mV
     - ff 85 C 0.95 V
     - 4.665 mV
   * - headroom (10 mV)
     - fs -40 C 1.0 V
     - -7.1 mV (stage 1 tail)
     - -17.1 mV
     - fs 85 C 0.95 V
     - 66.4 mV (stage 1 tail)
   * - low code, each stage (0.7)
     - fs 85 C 1.0 V
     - 0.475
     - 0.225
     - fs 85 C 0.95 V
     - 0.473
   * - common-mode margin (35 degrees)
     - ff -40 C 1.05 V
     - 37.3 degrees (stage 1 into its bench's load)
     - 2.3 degrees
     - ff 85 C 0.95 V
     - 41.7 degrees (stage 1 into its bench's load)
   * - area (2250 um2)
     - none
     - 2510.2 um2
     - -260.2 um2
     - none
     - 

Every stage's bandwidth and the dispersion fall far short, and the area estimate is 10.2 um2 past the 2500 um2 row. The gain, the current, the offset, the low-code rows, the common-mode margin and stage 1's own row are met with their margins. In the chain, where each output carries the next pair, the stages' loops are predicted at 38.5 to 45.7 degrees over the table corners and the crossings, and stage 1 into its bench's 5 fF at 37.3 to 42.6 (``designs/zcd/predicted.tcl``). Stage 1's tail misses the headroom rule at fs, -40 C itself, not only its margin. The search ranks the circuit's own constraints ahead of the bandwidth (The search), and among them this choice misses the headroom and the area.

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
     - 80.5
     - 61.1
     - 20.2
     - 1.82
     - 0.576
   * - tt 27 C 1.0 V
     - 96.7
     - 65.7
     - 31.8
     - 1.48
     - 0.560
   * - tt 85 C 1.0 V
     - 106.2
     - 65.0
     - 43.2
     - 1.19
     - 0.566
   * - ss -40 C 0.95 V
     - 97.8
     - 91.8
     - 7.6
     - 2.50
     - 0.459
   * - ss 27 C 0.95 V
     - 107.5
     - 91.0
     - 18.7
     - 1.94
     - 0.468
   * - ss 85 C 0.95 V
     - 114.2
     - 84.3
     - 32.1
     - 1.49
     - 0.491
   * - ff -40 C 1.05 V
     - 70.5
     - 36.9
     - 33.9
     - 1.22
     - 0.749
   * - ff 27 C 1.05 V
     - 84.4
     - 41.2
     - 44.2
     - 1.02
     - 0.711
   * - ff 85 C 1.05 V
     - 94.3
     - 41.3
     - 53.7
     - 0.83
     - 0.717
   * - sf -40 C 1.0 V
     - 68.7
     - 59.6
     - 9.5
     - 1.75
     - 0.603
   * - sf 27 C 1.0 V
     - 84.0
     - 63.4
     - 21.0
     - 1.41
     - 0.585
   * - sf 85 C 1.0 V
     - 94.8
     - 61.7
     - 34.2
     - 1.12
     - 0.592
   * - fs -40 C 1.0 V
     - 91.8
     - 64.0
     - 29.8
     - 1.87
     - 0.547
   * - fs 27 C 1.0 V
     - 103.1
     - 67.2
     - 37.2
     - 1.52
     - 0.545
   * - fs 85 C 1.0 V
     - 96.8
     - 54.2
     - 44.3
     - 1.21
     - 0.627
   * - ff 85 C 0.95 V
     - 91.0
     - 30.0
     - 61.0
     - 0.64
     - 0.828
   * - fs 85 C 0.95 V
     - 90.5
     - 40.5
     - 51.7
     - 0.95
     - 0.722

The chain's gain of 66 to 77 dB hands the latch 0.64 to 2.50 V/us at the slowest input slope. The chain's spread is that of stage 1, the slowest stage at every corner at 0.46 to 0.83 MHz, and stage 2 runs at 1.07 to 1.78 MHz. The dispersion, 68.7 to 114.2 ns at the table corners, is about half the earlier choice's (up to 206.3 ns, at fs, 27 C).

The current at the top code, as predicted at tt, 27 C and at the worst corner, fs, 85 C, 1.0 V:

.. list-table::
   :header-rows: 1

   * - part
     - tt 27 C uA
     - fs 85 C uA
   * - stage 1, tail and CMFB tail
     - 0.963 + 0.239
     - 1.145 + 0.284
   * - stage 2, tail and CMFB tail
     - 0.963 + 0.239
     - 1.148 + 0.284
   * - stage 3, tail and CMFB tail
     - 0.481 + 0.239
     - 0.573 + 0.284
   * - DAC output
     - 0.258
     - 0.304
   * - IREF
     - 0.100
     - 0.100
   * - latch, from its fit
     - 0.109
     - 0.198
   * - total
     - 3.590
     - 4.321

The DAC puts 304 nA into the bias line at fs, 85 C, 21 % over its 252 nA at the top code, and every tail and the latch's share follow it. The latch's fit gives 0.164 uA there with 252 nA on its line, of which about 20 nA is its leakage replica's tail sink (``doc/latch.rst``).

The area as estimated, stage footprints times stage 1's packing factor of 2.5466, the latch's and DAC's drawn areas from their committed LEFs, and 400 um2 for the top level:

.. list-table::
   :header-rows: 1

   * - cell
     - footprint um2
     - estimate um2
   * - zcd_stage1
     - 124.9
     - 318.1
   * - zcd_stage2
     - 138.4
     - 352.5
   * - zcd_stage3
     - 71.5
     - 182.2
   * - zcd_latch
     - 89.9
     - 163.3 (drawn)
   * - zcd_bias
     - 721.5
     - 1094.0 (drawn)
   * - top level
     - 
     - 400
   * - total
     - 
     - 2510.2

Stage 1 as drawn from this choice is 18.38 by 18.19 um, 334.2 um2 (``designs/zcd/zcd_stage1.lef``), 5 % over its estimate. The packing factor is that of stage 1's first drawing, not of this one. The three stages' footprints rise from 236.5 to 334.8 um2, and the estimate from 2258.9 to 2510.2 um2: the 4 um loads add about 109 um2 of footprint, and the pairs take less.

At the crossings, ff and fs at 85 C and 0.95 V, the choice misses the bandwidth and the dispersion by less than at the table corners and keeps the headroom margin. Stage 1 runs at 0.83 and 0.72 MHz, with 91.1 and 90.2 ns of dispersion, and the block draws 3.95 and 4.30 uA. The crossings stand in ``signoff/pending`` under ``bitsiz:crossings``.

The tail-quarter fault cuts stage 2's tail from four fingers to one of the same 1 x 2 um unit, and ``predicted.tcl`` predicts it on that geometry at every corner (``faults stage2_tail``). Stage 2's tail falls to 0.22 to 0.29 uA and its bandwidth to 0.30 to 0.49 MHz (from 1.07 to 1.78). The gain moves by at most 0.4 dB, and the dispersion rises to 210 to 393 ns. Both would fail their rows, but so does the design itself, so the two fault entries, which come with the ac and delay benches, cannot be caught against these rows until the design meets them.

``signoff run signoff/zcd.toml`` at commit e50a428 on eight cores checks stage 1 as drawn from this choice, with its compensation, and the latch with its leakage replica, on the 252 nA bias line. The lock, rebuilt, extraction, LVS, DRC, LEF and faults checks pass, and so do every row of the drawn cells, the low-code rows among them. The spec check stays open on the rows whose benches and top-level layout are not built yet (``signoff/pending``). ``stage1_alone_bandwidth`` after extraction is 3.621 MHz at slow_hot to 6.286 MHz at fast_cold, against 3.5 MHz, and the predictor gives 4.550 MHz at ss, 85 C, 0.95 V, 26 % high there (Stage 1 as drawn). ``stage1_alone_offset`` is 4.68 to 4.77 mV over 40 samples, greatest at slow_cold, against 8 mV. ``overdrive_stage1`` and ``overdrive_stage1_hot`` read 0 mV at all 44 points. The same command at commit 9e0a071, before the compensation, gave 3.667 to 6.375 MHz and 5.34 to 5.45 mV, and at commit f78bbd4 the overdrive rows up to 213.9 mV. Signoff gives the cell 336.54 um2 (``zcd_stage1.area_um2``). The same command at commit 7c899fb gave the stage 1 drawn then 3.710 to 6.180 MHz, 5.75 to 6.31 mV and 277.93 um2.

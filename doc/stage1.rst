Stage 1 of the ZCD preamplifier
===============================

Stage 1 (``zcd_stage1``) is an NMOS LVT differential pair with an NMOS tail mirrored from the bias line, PMOS LVT current-source loads, and a local common-mode feedback (CMFB) that holds both outputs at VCM at balance. Driven past balance, the CMFB holds the higher output near VCM while the lower one falls towards the tail node, and its loop stays still there too (Common-mode loop). The calculation below derived the sizes that stage 1 was first drawn with. The sizer has since written ``designs/zcd/sizes.tcl``, and stage 1 as committed has a pair of four 5 x 0.15 um fingers a side, a tail of four 1 x 2 um fingers, 1 x 4 um loads and a 9.4 x 7.9 um MIM capacitor of 153.8 fF that compensates the CMFB loop (``doc/sizing.rst``, section The chosen sizes). The later stages are scaled copies, so the same derivation applies to them with their own load.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - role
     - drain, gate, source, bulk
     - W x L (um), fingers
   * - M1, M2
     - input pair
     - OUTN, INP, TAIL, VSS and OUTP, INN, TAIL, VSS
     - 7 x 0.18, 4 each
   * - M3
     - tail
     - TAIL, BIAS, VSS, VSS
     - 1 x 1, 4
   * - M4, M5
     - current-source loads
     - OUTN or OUTP, VP, VDD, VDD
     - 1 x 1.5, 4 each
   * - M6
     - CMFB load, diode
     - VP, VP, VDD, VDD
     - 1 x 1.5, 1
   * - M7, M8
     - CMFB sense pair
     - VDD, OUTP or OUTN, CTAIL, VSS
     - 1 x 0.5, 1 each
   * - M9
     - CMFB reference side
     - VP, VCM, CTAIL, VSS
     - 1 x 0.5, 2
   * - M10
     - CMFB tail
     - CTAIL, BIAS, VSS, VSS
     - 1 x 1, 1
   * - C1
     - CMFB compensation, added with the 4 um loads
     - VP (top plate), CTAIL (bottom plate)
     - 9.4 x 7.9 MIM, 1

M1, M2 and M9 are ``nfet_01v8_lvt``, M4 to M6 ``pfet_01v8_lvt``, and the mirrors ``nfet_01v8_lvt``. C1 is the kit's ``cap_mim_m3_2``, between metal 4 and metal 5. The bias line is the gate of the bias DAC's NMOS diode, one 1 x 2 um ``nfet_01v8_lvt`` finger. That finger is the unit of every stage tail and CMFB tail, so a tail mirrors the diode finger for finger. The DAC's reference side is 25 units, so at the top code it sinks 63 units of IREF/25, 4 nA each, 252 nA, into the diode (commit 98d3504). Stage 1's tail is four units and its CMFB tail one, a quarter of the main tail. The derivation below was made on the earlier bias line, 630 nA (63 units of 10 nA) into a diode of two 1 x 1 um units, with the 1 x 1 um tail fingers of the table above.

The CMFB compares the mean of OUTP and OUTN with VCM. M7 and M8 share one side of a pair whose other side is M9, so the current of M9 falls as the output common mode rises. M6 turns that current into VP, the gate voltage of the loads, which are four times M6. A rise of the output common mode raises VP and lowers the load current, which pulls the outputs back. Balanced, each CMFB side carries an eighth of the main tail, and each load half of it. No load is diode-connected, because VDD minus VCM (0.30 V at ss, 0.95 V) is smaller than a PMOS VSG at the slow cold corner.

The outputs see only the pair's and the loads' own output conductance. Both scale with the tail current in weak and moderate inversion, so the gain holds at every bias code and the bandwidth follows the current. No fixed conductance is placed on an output.

That holds only while the loads pass less than their share of the tail with VP at VDD. At code 1 the tail carries a sixty-third of its top-code current, 8 nA a side, and the LVT loads leak at zero gate drive, most at 85 C with a fast PMOS. Loads 1 um long leak more than the side's current there, so the CMFB, which can only turn them off, loses the outputs: on the drawn bias DAC at fs, 85 C, 1.05 V, stage 1 as drawn before lost 30.2 dB of gain at code 1 and its outputs stood 374 mV above their top-code level (``low_code_stage``, ``signoff run signoff/zcd.toml --only spec`` at commit 45e43e6). The loads and the CMFB diode are therefore 4 um long, the longest in the tables, which brings their leakage to 0.475 of the side's current at code 1 at fs, 85 C (the sizer's ``low_code_ratio`` in ``designs/zcd/predicted.tcl``; 0.471 in a simulation of the drawn DAC, zcd_sim-6.1). The sizer holds that ratio under 0.7 in every stage (``doc/sizing.rst``, Constraints). After extraction, at codes 1 to 4 at fs and ff at 85 C, 0.95 and 1.05 V, the gain stays within 1.95 dB of the top code's and the output common mode within 30.9 mV of it (``low_code_stage1_gain`` and ``low_code_stage1_common_mode``, ``signoff run signoff/zcd.toml`` at commit 9e0a071). At the seven sign-off corners, each at its own temperature and supply, the gain stays within 1.95 dB and the common mode within 11 mV at codes 1 to 4 (``signoff sim`` on the cells of commit 47b3f81, with a configuration not committed that gives the rows every corner).

The long loads cost headroom at the slow PMOS corners. The CMFB diode needs more VSG, so VP falls towards the CMFB tail node, and at sf, -40 C, 1.0 V the reference device M9 keeps 35.0 mV of VDS on the schematic, out of saturation, and the output common mode sits at 0.628 V (``cd doc/stage1 && ngspice -b cmfb_sf_cold.sp`` after ``make views``, at commit 9e0a071). The same deck on stage 1 as drawn before, with 1 um loads (the build of commit 524c8bb), gives 0.631 V, so the common mode moves by 2 mV (``tests/misses``, zcd-6.6).

Common-mode loop
----------------

The CMFB is a loop of three nodes: the outputs, VP and the CMFB tail node. An output common-mode rise lifts the CMFB tail node through the sense devices, the reference device M9 passes less current, M6 lets VP rise, and the loads pass less. At balance its gain is 33 to 43 dB, set by the loads' own output conductance, because the pair reaches the outputs only through its tail. The loads 4 um long that the low codes need (Circuit) put about four times the gate capacitance of 1 um loads on VP, and their Cgd across to the outputs splits the loop's poles: in the predictor's network (``cm_network`` in ``lib/bitsiz/zcd.tcl``) M6's conductance over the capacitance on VP puts VP's pole at 1.47 MHz at tt and 1.36 MHz at slow_hot (printed by zcd_sim-7.1), under a loop that crosses unity gain at 5.25 to 7.85 MHz without compensation (``tclsh doc/stage1/cm_loop.tcl`` on the extracted netlist of commit f78bbd4, as below). Without compensation the extracted cell of commit f78bbd4 keeps 7.0 to 12.9 degrees of phase margin at balance over the seven sign-off corners and fs and ff at 85 C (``tclsh doc/stage1/cm_loop.tcl`` on that commit's extracted netlist). Driven past balance, the lower output falls close to the tail node, where its pair device leaves saturation, so a change of VP moves the current of both loads into the higher output, the lower load's through the pair's tail; the loop then drives that one node with both loads, and it rang, at 6 to 8 MHz as the request reports: up to 213.9 mV of common-mode swing at slow_fast, 85 C, 1.05 V, 50 mV past balance (``overdrive_stage1_hot``, ``signoff sim signoff/zcd.toml overdrive`` at commit f78bbd4).

C1 puts a zero beside VP's pole: the CMFB tail node moves with VP in this loop, so a capacitor between them feeds VP ahead of M9. It is a MIM capacitor of 9.4 x 7.9 um, 153.8 fF in the kit's model (zcd_sim-7.2), drawn in metal 4 and 5 over the tail and the pair, so the cell keeps its outline. Its bottom plate, metal 4, is on the CMFB tail node, whose own pole lies above 100 MHz and takes the plate's parasitic capacitance, and its top plate on VP. Smaller loads at the same W/L, a doubled CMFB current, unequal CMFB sides, degenerated loads and smaller capacitors were tried first on schematic copies of the stage, with scripts that are not committed; each rang or broke the low-code rows or the headroom at ss, -40 C, and commit e50a428's message records them.

.. list-table::
   :header-rows: 1

   * - netlist
     - phase margin at balance (degrees)
     - least at
   * - extracted, without C1 (commit f78bbd4)
     - 7.0 to 12.9
     - fast_cold
   * - schematic, with C1
     - 30.4 to 37.6
     - fast_hot
   * - extracted, with C1 (commit e50a428)
     - 32.2 to 38.3
     - fast_hot

The runs are ``tclsh doc/stage1/cm_loop.tcl NETLIST`` at commit e50a428, on the benches' ideal bias line with 5 fF on each output, at the seven sign-off corners and at fs and ff at 85 C, 0.95 and 1.05 V (fs at 1.05 V and ff at 0.95 V beside the sign-off corners' fast_hot). After extraction the loop gain is 32.7 to 42.6 dB and it crosses unity gain at 5.5 to 8.4 MHz. The predictor's margin for the same stage reads 6.4 to 6.5 degrees above ngspice's on the schematic (zcd_sim-7.1), and the sizer holds every stage at 30 degrees or more as it predicts them, with a margin of 5 (``doc/sizing.rst``, Constraints). Past balance the extracted stage holds still: ``overdrive_stage1`` and ``overdrive_stage1_hot`` read 0 mV of swing at 50 and 300 mV past balance in either sense at every corner they run (``signoff run signoff/zcd.toml`` at commit e50a428). So does a chain of stage 1's schematic with copies sized as stages 2 and 3 and the latch's input capacitance, after a 10 nA, 50 ns common-mode kick into stage 1's outputs and with stage 1 held 50 mV past balance, at tt, fast_hot and slow_fast (zcd_sim-7.4). Held past balance in the chain, stages 2 and 3 still drift by up to 7.5 mV over the last 5 us of 20 as their outputs settle, which zcd_sim-7.4 prints and does not judge.

Operating point
---------------

The small-signal figures of each device are read from an ngspice operating point of the schematic netlist. These figures stand in for the gm/ID tables, which are not built yet. The decks are ``doc/stage1/tt.sp``, ``doc/stage1/ss_cold.sp`` and ``doc/stage1/tt_unloaded.sp``, run as ``ngspice -b doc/stage1/tt.sp`` after ``make views`` at commit 2ee9a70. Each carries the bias diode and the 630 nA reference of the top code, and holds both inputs at vcm_v = 0.65 V.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, 27 C, 1.0 V
     - ss, -40 C, 0.95 V
   * - bias line
     - 0.499 V
     - 0.571 V
   * - tail current (M3)
     - 1.136 uA
     - 1.020 uA
   * - CMFB tail current (M10)
     - 0.280 uA
     - 0.252 uA
   * - pair ID, each side
     - 568 nA
     - 510 nA
   * - pair gm, gm/ID
     - 14.6 uS, 25.7 per V
     - 16.9 uS, 33.2 per V
   * - pair gds
     - 0.660 uS
     - 0.645 uS
   * - load gm, gm/ID
     - 7.55 uS, 13.3 per V
     - 8.39 uS, 16.5 per V
   * - load gds
     - 0.202 uS
     - 0.228 uS
   * - stage supply current, reference excluded
     - 1.42 uA
     - 1.27 uA

The mirror gives 1.80 rather than 2 times the reference, because the diode sits at 0.50 V of VDS and the tail at 0.21 V. The gm/ID of 25.7 per volt at tt puts the pair in weak inversion, where its VGS (0.44 V) is well under its threshold (0.60 V).

Gain
----

The differential gain is the pair's gm over the output conductance, the sum of the pair's and the load's gds:

    A = gm1 / (gds1 + gds4) = 14.6 / (0.660 + 0.202) = 16.9, or 24.6 dB, at tt

and 16.9 / (0.645 + 0.228) = 19.4, or 25.7 dB, at ss, -40 C. Three stages of this kind give about 74 dB, above the 60 dB of the gain row. The 80 dB stretch row needs 26.7 dB a stage, which this stage misses by about 2 dB. Longer channels would raise the gain and lower the bandwidth in the same ratio, because the gain-bandwidth product gm / (2 pi C) is fixed by the current.

Load and bandwidth
------------------

Each output is loaded by the input capacitance of one side of stage 2's pair. Stage 2's pair is taken as a quarter of stage 1's (7 um in all, L of 0.18 um), since its offset is divided by stage 1's gain and it needs no large area. From stage 1's own pair at tt, Cgs plus Cgb is 16.5 fF, so a quarter is 4.1 fF. Cgd is 0.20 fF, so a quarter is 0.05 fF, and Miller multiplication by stage 2's gain (about 17) adds 0.9 fF. The load is therefore 5.0 fF a side, and the benches place 5 fF on each output. That basis was derived for a stage 2 of a quarter of stage 1's pair. Loaded by stage 2 as committed, stage 1 misses the 3.5 MHz row (predicted 0.46 to 0.75 MHz, ``signoff/pending``).

The stage's own capacitance at each output, C_self, comes from the unloaded run: its -3 dB frequency of 5.92 MHz with 0.862 uS of output conductance gives C_self = 0.862 uS / (2 pi x 5.92 MHz) = 23.2 fF. Most of it is the drain junction of the 28 um wide pair. With the load,

    BW = (gds1 + gds4) / (2 pi (C_self + C_load)) = 0.862 uS / (2 pi x 28.2 fF) = 4.86 MHz

at tt, against the 3.5 MHz row. The loaded schematic run gives 4.87 MHz, as it must, since C_self was taken from the same netlist. Layout adds wiring and its own junction shapes, so the measured bandwidth after extraction is lower. On the schematic, ``signoff sim signoff/zcd.toml stage_ac --schematic`` gives its least bandwidth at slow_hot (4.18 MHz) and fast_slow (4.30 MHz), where the pair's gm/ID falls with temperature or the NMOS is slow.

Offset
------

The kit models mismatch as a threshold shift of sigma A_VT / sqrt(W L m), with A_VT of 5.456 mV um for ``nfet_01v8_lvt`` and 10.89 mV um for ``pfet_01v8_lvt`` (``sw_mm_vth0`` in the kit's ``models_global.spice``). It has no current-factor term. For the pair, sqrt(7 x 0.18 x 4) = 2.245 um, so sigma VT is 2.43 mV. For a load, sqrt(1 x 1.5 x 4) = 2.449 um, so sigma VT is 4.45 mV. Referred to the input, a load's shift is scaled by gm4 / gm1 = 0.517. The two sides add:

    sigma VOS = sqrt(2) x sqrt(2.43^2 + (0.517 x 4.45)^2) = 4.73 mV

against the 8 mV limit of the block. The CMFB and the mirrors do not move the differential trip point to first order.

Headroom at ss, -40 C, 0.95 V
-----------------------------

With both inputs at 0.65 V the pair's source sits at 114 mV, so the tail keeps 114 mV of VDS against the 110 mV that four thermal voltages (4 x 20.1 mV) plus 30 mV call for. The loads keep 0.95 - 0.632 = 0.32 V of VSD with 0.68 V of VSG and 0.62 V of threshold, so they sit 0.06 V above threshold and stay saturated. The CMFB reference device M9 keeps 172 mV and the CMFB tail 102 mV, both above four thermal voltages. At the 0.8 V stretch supply the loads keep only 0.15 V.

Measured after extraction
-------------------------

The figures below are signoff's, from ``signoff run signoff/zcd.toml`` at commit 19461ff in a fresh clone after ``make all``. Every run is on the netlist that Magic extracts from the layout, with its wiring capacitance, and the bench is ``benches/stage_ac.sp`` or ``benches/stage_offset.sp``. The cell measures 244.7 um2 and carries 37 fF of wiring in all, of which 3.7 fF sits on OUTP and 3.5 fF on OUTN.

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - bandwidth (MHz)
     - tail VDS (mV)
     - offset sigma, 40 samples (mV)
   * - tt
     - 24.58
     - 5.00
     - 211.5
     - 3.73
   * - slow_cold
     - 25.99
     - 4.75
     - 117.6
     - 3.73
   * - slow_hot
     - 24.15
     - 4.38
     - 241.9
     - 3.86
   * - fast_cold
     - 24.41
     - 6.42
     - 166.4
     - 3.62
   * - fast_hot
     - 23.34
     - 5.30
     - 296.2
     - 3.78
   * - slow_fast
     - 24.42
     - 5.61
     - 252.7
     - 3.82
   * - fast_slow
     - 24.69
     - 4.51
     - 170.4
     - 3.64

Both of the cell's own rows, with 5 fF on each output, are met at every corner: the least bandwidth is 4.38 MHz at slow_hot against 3.5 MHz, and the greatest offset sigma 3.86 mV against 8 mV. The slow_cold tail VDS is 117.6 mV in signoff's corner and 114 mV in ``doc/stage1/ss_cold.sp``, which loads the plain ss models.

Hand calculation against measurement, at tt:

.. list-table::
   :header-rows: 1

   * - figure
     - hand calculation
     - measured
     - hand / measured
   * - gain
     - 24.6 dB (16.9)
     - 24.58 dB
     - 1.00
   * - bandwidth
     - 4.86 MHz
     - 5.00 MHz
     - 0.97
   * - offset sigma
     - 4.73 mV
     - 3.73 mV
     - 1.27

The layout's bandwidth is a little above the schematic's, because neighbouring pair fingers share their diffusion, which halves most drain junctions, and that saves more than the 3.5 fF of wiring adds. A first layout (commit 547b1d4, ``signoff run signoff/zcd.toml``) ran the output buses side by side over the pair, carried 16 to 19 fF of wiring on each output and gave 2.95 MHz at slow_hot.

The offset of 40 samples has a spread of its own of about 11 % (one over the square root of 80), and the seven corners draw the same 40 seeds, so they lie low or high together. A run of 300 samples on the schematic, ``signoff sim signoff/zcd.toml stage_offset --schematic --samples 300`` at commit 19461ff, gives 4.37 mV at tt (4.27 to 4.50 mV over the seven corners), 8 % under the hand figure.

The cell as committed now is the sizer's present stage 1, drawn by the generator of commit e50a428 with four 5 x 0.15 um pair fingers a side, a tail of four 1 x 2 um fingers on the 252 nA bias line, 1 x 4 um loads and C1. The loads are folded into four rows, each a dummy, one finger of each load and a dummy, in an A B B A order about the pair's axis, and the sense devices stand beside the pair's ring, level with the output buses. C1's plates lie over the tail and the pair; its bottom plate reaches CTAIL through the left sense device's riser and its top plate VP through VP's riser at the right. ``signoff run signoff/zcd.toml`` at commit e50a428 on eight cores gives its ``stage1_alone`` rows below, on the extracted netlist and the same benches. The tail VDS is ``tail_vds_mv`` of the ``stage_ac`` log. In this run slow_fast runs the kit's ``fs`` section (slow NMOS, fast PMOS) and fast_slow runs ``sf`` (design review R29). The run at commit 19461ff above ran them the other way round.

.. list-table::
   :header-rows: 1

   * - corner
     - bandwidth (MHz)
     - offset sigma, 40 samples (mV)
     - tail VDS (mV)
   * - tt
     - 4.551
     - 4.71
     - 216.8
   * - slow_cold
     - 4.332
     - 4.77
     - 110.5
   * - slow_hot
     - 3.621
     - 4.74
     - 234.5
   * - fast_cold
     - 6.286
     - 4.69
     - 194.4
   * - fast_hot
     - 5.155
     - 4.68
     - 317.0
   * - slow_fast
     - 4.140
     - 4.69
     - 169.7
   * - fast_slow
     - 5.058
     - 4.74
     - 263.8

Both of the cell's own rows, with 5 fF on each output, are met at every corner. The least bandwidth is 3.621 MHz at slow_hot against 3.5 MHz, 3.4 % to spare, and the greatest offset sigma 4.77 mV at slow_cold against 8 mV. The LEF outline is 18.38 by 18.19 um (334.2 um2), and signoff gives the cell 336.54 um2 (``zcd_stage1.area_um2``). The extracted netlist carries 62.7 fF of wiring in all, of which 4.49 fF sits on OUTP and 4.38 fF on OUTN, each counting the 0.92 fF between them. The same cell without C1 (commit 9e0a071, the same command) carried 3.98 and 4.14 fF there and gave 3.667 to 6.375 MHz, 3.667 at slow_hot, and 5.34 to 5.45 mV: C1's plates and straps add about 0.5 fF to each output, mostly to the CMFB tail node and VP, and cost 1.3 % of bandwidth at slow_hot. Its 40 offset samples are not the same draws as before, since C1 brings a mismatch draw of its own into the netlist; the prediction did not move (4.65 to 4.70 mV), and the two runs differ by about the spread of two sets of 40 samples, each about 11 %. Stage 1 drawn before with 1 x 1 um loads and six pair fingers a side (commit 7c899fb, the same command) gave 3.710 to 6.180 MHz, 3.710 at slow_hot, and 5.75 to 6.31 mV: the 4 um loads of commit 9e0a071 left the bandwidth within 3.3 % of that cell's at every corner, and the offset lower with the smaller pair and the longer loads. The predictor's figures beside the present run are in ``doc/sizing.rst``, section Stage 1 as drawn.

gm/ID tables
============

The sizer picks devices from tables of ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` built with ngspice from the kit's own models, and every corner of a design is evaluated from the same tables. ``bitsiz tables`` (or ``make tables``) builds them into ``build/tables/``, which is not committed. ``lib/bitsiz/gmid.tcl`` builds and reads them, and ``lib/bitsiz/zcd.tcl`` turns them into stage 1's operating point at any corner.

The figures on this page were printed by ``tclsh tests/all.tcl -files 'gmid*.test'`` at commit 5039108, on tables that ``make tables`` built at the same commit.

Contents
--------

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - process
     - tt, ss, ff, sf, fs
   * - temperature
     - -40, 27 and 85 C
   * - L of ``nfet_01v8_lvt``
     - 0.15, 0.18, 0.25, 0.5, 1, 1.5 and 2 um
   * - L of ``pfet_01v8_lvt``
     - 0.35, 0.5, 1, 1.5, 2 and 4 um
   * - finger width
     - 1, 5 and 7 um
   * - VGS
     - 0 to 1.05 V in 10 mV steps
   * - VDS
     - 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, then 0.1 V steps to 1.0, and 1.05 V
   * - VSB
     - 0 to 0.5 V in 0.1 V steps

The finger widths are the only ones the layout may draw (``finger_widths`` in ``lib/bitsiz/cells.tcl``), and a size of any other width is refused. Each width has its own table, because the kit's models are binned by width: the bins of ``nfet_01v8_lvt`` change at 1, 3, 5 and 7 um. Every length of ``designs/zcd/sizes.tcl`` is on the length axis (gmid-6.2), so the 4 um units of the bias DAC (``doc/bias.rst``) have tables of their own. A pfet's figures are taken with its terminals mirrored about its source, so VGS, VDS and VSB stand for VSG, VSD and VBS, and currents and voltages are kept as magnitudes.

Each point holds, for one finger:

.. list-table::
   :header-rows: 1

   * - column
     - meaning
   * - id, gm, gds, gmb
     - drain current (A) and conductances (S)
   * - vth
     - threshold voltage as the model reports it (V)
   * - cgg
     - gate capacitance, intrinsic plus the three overlaps (F)
   * - cgs, cgd
     - gate to source and gate to drain, intrinsic plus overlap (F)
   * - cdd
     - drain capacitance, intrinsic plus the gate overlap and the drain junction (F)

The model reports its overlap capacitances apart from the intrinsic ones, and the junction as ``capbd``, so the table adds them. The drain and source are drawn as Magic's generator draws one finger, 0.29 um of diffusion beyond the gate: AD = AS = 0.29 W and PD = PS = 2 (W + 0.29). The schematic netlists use the same expressions for one finger.

Build
-----

One ngspice process is run for each process corner, and the five run side by side with one thread each. Each process loads its corner's section of ``libs.tech/combined/sky130.lib.spice`` once, places all 39 geometries in parallel across the same gate, drain and bulk nodes, and at each temperature and VDS runs one DC sweep of VGS within VSB. It writes binary rawfiles, and Bitsiz turns them into one tab-separated file a geometry and temperature, ``build/tables/PROCESS/TEMP/DEVICE_lL_wW.tsv``. The first line of a file names its generator, the header lines give the device, the corner, the drawn geometry and the three axes, and each row holds VSB, VDS, VGS and the nine columns, in the axes' order. ``build/tables/index.tcl`` records what was built and how long it took. The 585 files take 537 MB (``du -sh build/tables`` after ``make tables`` at commit bd4953f, which added the 4 um pfet length).

A file that is garbled, truncated, out of order or off its own grid fails the reader with its line number (``tests/gmid.test``, gmid-1.x). A binary rawfile whose variables are not the expected figures in the expected order, or with the wrong count of points or too few bytes, fails the conversion (gmid-6.5 to 6.10), and a kit that is not installed (``nokit``) fails before ngspice starts (gmid-6.3).

Lookup
------

A point is asked for at one VDS and VSB and one of three figures: VGS, the current density ID/W in A/um, or gm/ID. Between grid points each column is interpolated by a cubic through the four nearest points of each axis, in its logarithm for ID, gm, gds and gmb, which are nearly exponential in VGS. A current density is turned into VGS on each of the grid's nearby curves by the same cubic, inverted, and gm/ID by bisection to a fixed count. Only the part of a curve over which the figure is monotonic from the top of the sweep down is searched, which leaves out the leakage floor of a current curve and the rising side of a gm/ID curve.

Nothing is extrapolated. A VGS, VDS or VSB off the grid, a current density above or below what a nearby curve holds, a gm/ID above a curve's greatest, a length or width without a table, and a pfet length under 0.35 um are errors that name the value and the table's range (gmid-2.x and gmid-3.x).

A design point is chosen at one corner by gm/ID, which fixes the current density at the chosen L, VDS and VSB. At every other corner the circuit sets the bias, and the tables follow it: the bias diode's VGS at the DAC's current (VDS equal to VGS), each mirror at that VGS with its own VDS, and the pair and the CMFB devices at their share of their tail's current, looked up by current density. gm/ID is never carried to another corner, because the greatest gm/ID falls with temperature. A stage 1 pair point at 25 per volt at tt, 27 C has no gm/ID entry at 85 C at either ss or ff (greatest 22.8 and 22.2 per volt for 0.18/7), and the same current density there gives 21.2 and 20.6 per volt with finite gm, gds and capacitances (gmid_sim-3.1).

Accuracy
--------

The grid steps were chosen so that interpolation stays well under 2 % in gm and gds at stage 1's operating points. Every device of the schematic, the bias diode included, was looked up at the VGS, VDS and VSB of an ngspice operating point at tt and at slow_cold, both by VGS and by its current density, and compared with the device's own figures. The greatest error is 0.93 %, the gds of the CMFB tail at tt (VDS 0.181 V), looked up by density (gmid_sim-2.1). Against a fresh operating point of a single device off the grid in all three axes, at the bias of stage 1's pair and load at tt, every column agrees within 0.5 % and ID, gm and gds within 0.2 % (gmid_sim-1.2). The fresh point forms the capacitances in ngspice itself, so the check covers the conversion's order and signs as well as the interpolation.

The grid is coarsest for its curvature just above the edge of saturation in moderate inversion. A 1/1 ``nfet_01v8_lvt`` at tt, 27 C with VGS 0.572 V and VDS 0.118 V, between the VDS steps at 0.1 and 0.15 V, reads gds 2.4 % high. This case is kept as gmid_sim-1.3 and listed in ``tests/misses``. Stage 1 has no device there: its tails sit at 0.21 V at tt and in weak inversion at slow_cold.

The greatest gm/ID of a weak-inversion curve is 1/(n UT), with n read off the same curve's steepest decade of current (the least swing S = n UT ln 10). At tt, 27 C, VDS 0.3 V and VSB 0, the committed slice gives:

.. list-table::
   :header-rows: 1

   * - nfet_01v8_lvt, W 1 um
     - n
     - 1/(n UT)
     - greatest gm/ID
   * - L 1 um
     - 1.307
     - 29.58 per V
     - 29.60 per V
   * - L 0.18 um
     - 1.508
     - 25.64 per V
     - 25.64 per V

These are printed by gmid-5.1, which holds them within 5 %.

Reach
-----

Stage 1 is evaluated at all 15 process and temperature pairs of the tables, each at 0.95 and at 1.05 V, with its tail whole and quartered as in the planted stage 2 fault, and every device stays inside the tables (gmid_sim-4.1). The greatest VDS any device sees is 0.946 V (a CMFB sense device at fs, -40 C, 1.05 V) and the greatest VSB 0.364 V (the pair with its tail quartered at sf, 85 C, 0.95 V). At ff, 85 C and 1.05 V the tail node sits at 0.296 V, and at 0.349 V with the tail quartered (gmid_sim-4.2). Finding R12 of the design review quotes 0.303 V and 0.361 V for the same nodes, and the schematic's own operating point here gives 0.296 V.

Stage 1 predicted from the tables
---------------------------------

From the tables alone, ``bitsiz::zcd::stage_point`` solves a stage's bias at a corner: the diode at the reference current it is given (the stage benches' ideal source, 630 nA into two 1 x 1 um units in the comparisons below at commit 10f4f05 and 252 nA into one 1 x 2 um finger since the bias branch of ``doc/bias.rst``, and the DAC's predicted top code in the block, ``doc/sizing.rst``), the tail node by iteration between the tail's current and the pair's VGS at half of it (with the pair's VSB at the tail node), the loads at the pair's current, and the CMFB's tail, sense pair, reference device and diode load. It takes both outputs at VCM. The output conductance is the pair's and a load's gds, and the output capacitance their drain capacitances, the gate of one CMFB sense device and the 5 fF load.

The measured figures are an operating point of the schematic netlist (``benches/stage_op.sp``) and ``benches/stage_ac.sp``, both on the netlist that ``bitsiz views`` writes. CI printed the same table at commit 10f4f05. The ratio of the gain is taken on the linear gain.

.. list-table::
   :header-rows: 1

   * - figure
     - tt predicted
     - tt measured
     - ratio
     - slow_cold predicted
     - slow_cold measured
     - ratio
   * - bias line
     - 0.4987 V
     - 0.4987 V
     - 1.000
     - 0.5721 V
     - 0.5721 V
     - 1.000
   * - tail current
     - 1.137 uA
     - 1.136 uA
     - 1.001
     - 1.027 uA
     - 1.022 uA
     - 1.005
   * - tail node
     - 211.8 mV
     - 211.5 mV
     - 1.002
     - 118.0 mV
     - 117.6 mV
     - 1.004
   * - pair gm
     - 14.61 uS
     - 14.59 uS
     - 1.001
     - 16.96 uS
     - 16.87 uS
     - 1.006
   * - output conductance
     - 0.8661 uS
     - 0.8617 uS
     - 1.005
     - 0.8636 uS
     - 0.8462 uS
     - 1.021
   * - DC gain
     - 24.54 dB
     - 24.58 dB
     - 0.996
     - 25.86 dB
     - 25.99 dB
     - 0.985
   * - bandwidth
     - 4.898 MHz
     - 4.870 MHz
     - 1.006
     - 4.662 MHz
     - 4.560 MHz
     - 1.022

Tail current and gm are within 5 % and the gain within 1 dB at both corners (gmid_sim-5.1 and 5.2). The bandwidth, which rests on the tables' drain and gate capacitances, is held within 5 % by the same tests. The output conductance at slow_cold is 2.1 % high, and with it the bandwidth, because of the CMFB. The model holds both outputs at VCM and splits the CMFB's tail evenly, but the circuit settles with its outputs 9 mV under VCM at tt and 18 mV under it at slow_cold. Its reference device and its sense pair sit at different VDS, and the loads mirror the CMFB's diode at a different VSD, so the loop balances the load current against the pair's a little lower. The loads then keep 18 mV more VSD than the model gives them, and their gds is lower.

Held at tt's current instead, the slow_cold pair would be looked up at 568 nA a side and give 18.72 uS, 10 % above the 16.96 uS of its own tail and the 16.87 uS measured (gmid_sim-5.4). This is finding R13's case.

Committed slice
---------------

The lookup tests run on a slice of the tables, ``tests/cases/gmid/tt/27/``: ``nfet_01v8_lvt`` at tt, 27 C, W 1 um, L 0.18 and 1 um, every VGS, VDS 0.2 to 0.5 V and VSB 0 to 0.3 V. ``tests/cases/gmid/slice.tcl`` cuts it from a build of the tables and names itself in the first line of each file.

Mismatch coefficients
---------------------

The sizer predicts each stage's offset from Pelgrom coefficients, A_VT and A_beta, of ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` at every table length. ``bitsiz tables`` builds them into ``build/tables/mismatch.tcl`` with ``lib/bitsiz/mismatch.tcl``, in one ngspice process of its own. That process runs beside the five table processes when the worker count leaves room for a sixth, and after them otherwise, and ``build/tables/index.tcl`` is written only when both have succeeded. The option ``--mismatch 0`` leaves the file out. The command prints each coefficient with its standard error, one line per device and length.

The run is made at tt and 27 C with the kit's mismatch models switched on (``MC_MM_SWITCH=1`` and ``MC_PR_SWITCH=0``, as signoff runs its offset samples) and ``.option seed=1``. It holds 300 instances of each length, 1 um wide with one finger, and the kit draws a threshold shift for each instance separately. Every instance is biased at VDS 0.6 V and VSB 0 V, with its gate 0.3 V above the nominal threshold of its length. The nominal threshold is read at a first operating point from one more instance of the length, placed with ``mult=1e12``. The kit divides its draw by sqrt(l w mult) and uses ``mult`` for nothing else, so that instance is nominal to within nanovolts. At the second operating point ``show`` lists the threshold (``vth``), ID and gm of every instance. Saving the same figures as vectors would make the run several times slower. A pfet is biased with its source and bulk at ground and its gate and drain below it, and its figures are taken as magnitudes.

For each instance i, the beta share is what is left of its current once its threshold's share is taken out, about the sample means:

.. code-block:: text

   dbeta_i / beta = (ID_i - mean ID) / mean ID + (mean gm / mean ID) x (VT_i - mean VT)

The coefficients follow Pelgrom's convention for a pair, sigma(dVT) = A_VT / sqrt(W L) and sigma(dbeta/beta) = A_beta / sqrt(W L), so each is sqrt(2) times the sample sigma of a single device times sqrt(W L). A_VT is given in mV um and A_beta in % um. The standard error of either from N instances is A / sqrt(2 (N - 1)), 4.1 % at N = 300.

A geometry whose thresholds or beta shares spread by less than 1e-9 (V, or a fraction of beta) fails the build, so a run with the draw switched off can never write a zero coefficient. With ``MC_MM_SWITCH=0`` every instance is equal, and the build fails (mismatch_sim-2.1). A gate that does not sit within 10 mV of the overdrive above the reference's threshold also fails the build. The reader ``::bitsiz::mismatch::read`` fails on a missing file, a file of another kind, a missing device or length, and a coefficient that is not a positive number, naming the file (mismatch-1.x).

The file holds the kit, the corner, the seed, the count, the width and the bias, and for each device and length:

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - avt_mv_um, avt_se
     - A_VT and its standard error (mV um)
   * - abeta_pct_um, abeta_se
     - A_beta and its standard error (% um)
   * - sigma_vt_mv
     - sigma of a single instance's threshold (mV)
   * - vt_mv
     - mean threshold (mV)
   * - correlation
     - correlation of the threshold and beta shares

The figures below are those of ``tclsh bin/bitsiz tables --processes '' --directory build/runs/mismatch/full`` with the code of commit 8fc0704, which builds the coefficient file alone, as the command's own worker does. ``make tables`` in CI at that commit wrote the same figures. ``tclsh bin/bitsiz tables --processes 'tt ss' --workers 2 --directory build/runs/mismatch/cmd2``, which runs it after two table processes, wrote the same file byte for byte. The run took 22.1 s of one core (20.4 s user and 1.7 s system, three runs between 21 and 24 s) and 1.5 GB of memory, measured with ``/usr/bin/time``. Its cost grows with the square of the instance count, because the kit's model cards are copied into every instance, and 400 instances a length (``::bitsiz::mismatch::build -count 400``) took 39 s.

.. list-table::
   :header-rows: 1

   * - device
     - L (um)
     - A_VT (mV um)
     - A_beta (% um)
     - correlation
     - sigma VT (mV)
     - VT (mV)
   * - nfet_01v8_lvt
     - 0.15
     - 7.86 ± 0.32
     - 0.285 ± 0.012
     - 0.99
     - 14.4
     - 621
   * - nfet_01v8_lvt
     - 0.18
     - 7.93 ± 0.32
     - 0.419 ± 0.017
     - 1.00
     - 13.2
     - 590
   * - nfet_01v8_lvt
     - 0.25
     - 7.47 ± 0.31
     - 0.241 ± 0.010
     - 0.98
     - 10.6
     - 584
   * - nfet_01v8_lvt
     - 0.5
     - 7.29 ± 0.30
     - 0.109 ± 0.004
     - 0.86
     - 7.3
     - 532
   * - nfet_01v8_lvt
     - 1
     - 7.33 ± 0.30
     - 0.053 ± 0.002
     - -0.29
     - 5.2
     - 495
   * - nfet_01v8_lvt
     - 1.5
     - 7.39 ± 0.30
     - 0.104 ± 0.004
     - -0.91
     - 4.3
     - 476
   * - nfet_01v8_lvt
     - 2
     - 8.01 ± 0.33
     - 0.135 ± 0.006
     - -0.95
     - 4.0
     - 466
   * - pfet_01v8_lvt
     - 0.35
     - 15.46 ± 0.63
     - 2.252 ± 0.092
     - 1.00
     - 18.5
     - 283
   * - pfet_01v8_lvt
     - 0.5
     - 15.30 ± 0.63
     - 2.266 ± 0.093
     - 1.00
     - 15.3
     - 335
   * - pfet_01v8_lvt
     - 1
     - 15.07 ± 0.62
     - 2.172 ± 0.089
     - 1.00
     - 10.7
     - 381
   * - pfet_01v8_lvt
     - 1.5
     - 15.59 ± 0.64
     - 2.241 ± 0.092
     - 1.00
     - 9.0
     - 383
   * - pfet_01v8_lvt
     - 2
     - 16.07 ± 0.66
     - 2.280 ± 0.093
     - 1.00
     - 8.0
     - 411
   * - pfet_01v8_lvt
     - 4
     - 14.79 ± 0.60
     - 2.177 ± 0.089
     - 1.00
     - 5.2
     - 407

For both devices the kit draws a threshold shift alone (``delvto``, its matching constant ``sw_mm_vth0`` times a unit Gaussian over sqrt(l w mult)), and its term for mobility mismatch is commented out. A_VT is therefore sqrt(2) times the matching constant at every length, 7.716 mV um for ``nfet_01v8_lvt`` and 15.401 mV um for ``pfet_01v8_lvt``, and every length in the table lies within 1.5 standard errors of it. mismatch_sim-1.2 holds a build of 100 instances a length within four standard errors (28 %) of the same value, read from the kit's ``models_global.spice``. mismatch_sim-3.1 draws 400 pairs of ``nfet_01v8_lvt`` 1/0.5 in a deck of their own, with another seed, and finds a sigma of the threshold difference of 10.84 mV against 11.46 mV from ``pair_sigma`` on that build (ratio 0.947). The tolerance is three standard errors of the ratio of the two sigmas (24 %). The test figures on this page were printed by ``tclsh tests/all.tcl -files 'mismatch*.test'``.

A_beta is what the threshold shift does to the current beyond a pure shift of the gate, and it moves with the threshold, so the correlation is close to +1 or -1 wherever A_beta is not close to zero. The current of ``pfet_01v8_lvt`` moves about a fifth less than gm/ID times its threshold shift, which gives its A_beta of about 2.2 % um. A_beta holds at the bias of the run, 0.3 V of overdrive.

Pair sigma
~~~~~~~~~~

``::bitsiz::mismatch::pair_sigma DATA DEVICE W L FINGERS`` gives the sigma of the threshold difference (``vt_v``, V) and of the beta difference over beta (``beta``, a fraction) of a matched pair whose sides are W x L um in FINGERS fingers, and the correlation of the two:

.. code-block:: text

   vt_v = A_VT / sqrt(W L FINGERS) / 1000
   beta = A_beta / sqrt(W L FINGERS) / 100

L must be a table length, and a length the file does not hold is an error, never an interpolation (mismatch-3.3). Four times the area halves both sigmas (mismatch-3.1).

The offset of a pair at equal currents is dVT - (dbeta/beta) / (gm/ID), so its sigma is

.. code-block:: text

   sigma_os^2 = vt_v^2 + (beta / (gm/ID))^2 - 2 correlation vt_v beta / (gm/ID)

Because the kit's two shares move together, a sum of squares that leaves out the correlation overstates the offset of a pfet pair, and understates a little that of the longer ``nfet_01v8_lvt`` lengths, whose correlation is near -1. For 200 pairs of ``pfet_01v8_lvt`` 1/1 at 1.8 uA (gm/ID 6.73 per V), the formula gives an offset of 0.785 times the sigma of the threshold difference, the pairs measure 0.772, and a sum of squares gives 1.023 (mismatch_sim-3.2, held within 5 %). The same 400 ``nfet_01v8_lvt`` 1/0.5 pairs of mismatch_sim-3.1 measure an offset of 10.56 mV against 11.16 mV from the formula.

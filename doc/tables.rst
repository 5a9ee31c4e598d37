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

From the tables alone, ``bitsiz::zcd::stage_point`` solves stage 1's bias at a corner: the diode at 630 nA, the tail node by iteration between the tail's current and the pair's VGS at half of it (with the pair's VSB at the tail node), the loads at the pair's current, and the CMFB's tail, sense pair, reference device and diode load. It takes both outputs at VCM. The output conductance is the pair's and a load's gds, and the output capacitance their drain capacitances, the gate of one CMFB sense device and the 5 fF load.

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

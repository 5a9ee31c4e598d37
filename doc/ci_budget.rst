CI time budget
==============

CI runs ``make test`` on a fresh clone: the views and layouts are built from source, the tcltest suite runs, and ``signoff run`` judges ``signoff/zcd.toml`` and ``signoff/strongarm.toml`` whole. The budget is 60 minutes on a 2-core machine. The plan counts it in ngspice processes at about 10 s of model loading each, and comes to about 95 CPU-minutes for the finished ZCD and StrongARM.

Measured run
------------

One whole ``signoff run signoff/zcd.toml`` was timed with stage 1 and its two benches, on every core of the build machine (``nproc`` gives 8) and on two (``taskset -c 0,1``). The run starts 287 ngspice processes: ``stage_ac`` at the 7 corners and ``stage_offset`` for 40 mismatch samples at each of the 7 corners.

.. list-table::
   :header-rows: 1

   * - cores
     - wall time
     - CPU time
     - spec check
     - drc, lvs, pex
   * - 8
     - 60.4 s
     - 445.2 s
     - 59 s
     - 11 s
   * - 2
     - 201.8 s
     - 394.3 s
     - 200 s
     - 18 s

The runs were made at commit 19461ff in a fresh clone with the shared folder beside it, after ``make all``, as ``/usr/bin/time signoff run signoff/zcd.toml`` and ``/usr/bin/time taskset -c 0,1 signoff run signoff/zcd.toml``. The checks run side by side, so the wall time of the whole run is about that of the spec check. On two cores both were kept busy: 394 CPU-seconds in 202 s.

An ngspice process under signoff costs 1.4 CPU-seconds on two cores for these operating-point, AC and DC benches, model loading included. The plan's figure of 10 s applies to a plain ngspice run that loads the kit's whole combined library with ``.lib``: that takes 8 to 11 s on this machine (``ngspice -b`` on a deck holding only the ``.lib`` line, tt and tt_mm). Signoff instead includes the files of the corner's section directly, which loads in under a second, and the project's own runs (``lib/bitsiz/ngspice.tcl``) now do the same.

Run with the delay benches
--------------------------

The delay model's step adds two benches of stage 1 alone at every corner, ``stage_transfer`` (two DC sweeps of 601 points) and ``stage_delay`` (five transients), and a fault whose command runs ``tests/delay.test``. The zcd run then starts 301 ngspice processes. One process of each bench, on the schematic at tt and on one core, takes the CPU time below, from ``/usr/bin/time taskset -c 5 ngspice -b`` on the deck that ``lib/bitsiz/ngspice.tcl`` writes, run once at commit f01b7e2:

.. list-table::
   :header-rows: 1

   * - bench
     - CPU time
   * - ``stage_ac``
     - 0.4 s
   * - ``stage_transfer``
     - 7.2 s
   * - ``stage_delay``
     - 3.5 s

The whole of CI was timed at commit f01b7e2 in a fresh clone with the shared folder beside it, ``HOME`` empty and ``CI=true``, as ``/usr/bin/time bash .ci/run`` and ``/usr/bin/time taskset -c 0,1 bash .ci/run``:

.. list-table::
   :header-rows: 1

   * - cores
     - whole CI, wall
     - CPU time
     - zcd spec check
     - zcd faults
   * - 8
     - 178 s
     - 673 s
     - 86 s
     - 18 s
   * - 2
     - 318 s
     - 557 s
     - 244 s
     - 11 s

Outside signoff, the unit tests take 33 s and ``bitsiz recompute`` 19 s on the 8-core machine, each timed alone at the same commit. From the per-process figures, the two new benches cost about 75 CPU-seconds a run (seven corners of 10.7 s).

Run with the tables
-------------------

The tables (``doc/tables.rst``) are built before the tests that read them. ``bitsiz tables`` starts five ngspice processes, one a process corner, each from a tclsh worker of its own that turns the process's rawfiles into table files while the other processes still simulate. On the build machine alone, ``make tables`` took 38 s wall and 182 CPU-seconds (``/usr/bin/time make tables`` at commit 5039108, 8 cores), about 36 CPU-seconds a process corner. ngspice alone took 20.6 CPU-seconds of that on the tt deck (``/usr/bin/time taskset -c 5 ngspice -b`` on the deck that ``bitsiz::gmid::deck tt`` writes, with the kit's spinit, at the same commit), and the conversion to table files most of the rest. The build writes 495 MB into ``build/tables/``.

The whole of CI was timed again at commit 10f4f05, as before on a fresh clone with the shared folder beside it, ``HOME`` empty and ``CI=true``, as ``/usr/bin/time -v taskset -c 0,1 bash .ci/run``. It took 358 s wall and 594 CPU-seconds on two cores. The tables took 91 s of it (the line that ``bitsiz tables`` prints), and signoff's zcd spec check 183 s.

Run with the latch
------------------

The latch adds three benches at every corner and the latch fit before the unit tests. One process of each bench, on the schematic at tt and on one core, takes the CPU time below, from ``/usr/bin/time taskset -c 1 ngspice -b`` on the deck that ``lib/bitsiz/ngspice.tcl`` writes, run once at commit ad3a767. ``latch_fire`` also measures stage 1 at the same corner, with a DC sweep and one step, before its two ramps.

.. list-table::
   :header-rows: 1

   * - bench
     - CPU time
   * - ``latch_fire``
     - 6.1 s
   * - ``latch_reset``
     - 1.1 s
   * - ``latch_current``
     - 1.4 s

``bitsiz fit latch`` starts 30 ngspice processes, ``latch_fire`` at five slopes and ``latch_current`` at each of the 15 table corners. In the CI run below it took 86 s on two cores (the line it prints), about 2.9 CPU-minutes, inside the plan's 8 CPU-minutes for the fit, the recomputation, the sizer and the tests. The three benches at seven corners come to about 1 CPU-minute from the times above.

The whole of CI was timed at commit 369fb63, on a fresh clone with the shared folder beside it, ``HOME`` empty and ``CI=true``, as ``/usr/bin/time -v taskset -c 0,1 bash .ci/run``. It took 526 s wall and 879 CPU-seconds on two cores, and exited 0. The tables took 93 s of it, the fit 86 s, and signoff's zcd spec check 238 s.

Run with the bias DAC
---------------------

The bias DAC adds one bench, ``bias_code``, at every corner and for 40 mismatch samples at tt, 47 processes in all. Each sweeps the 64 codes in one DC analysis. One process on the extracted netlist at tt takes 1.8 CPU-seconds (``/usr/bin/time taskset -c 5 ngspice -b run.sp`` in ``build/signoff/zcd/spec/bias_code/tt``, three times, at commit 04d3355), so the bench costs about 1.4 CPU-minutes a run. The DAC's 4 um units add a pfet length to the tables, 39 geometries where there were 36. ``make tables`` then took 65 s wall and 301 CPU-seconds on the build machine at commit bd4953f, with a layout run sharing two of its cores.

The whole of CI was timed at commit 6b23d59, on a fresh clone with the shared folder beside it, ``HOME`` empty and ``CI=true``, as ``/usr/bin/time -v taskset -c 0,1 bash .ci/run``. It took 847 s wall and 1451 CPU-seconds on two cores, and exited 0. The tables took 188 s of it (the line that ``bitsiz tables`` prints), against 93 s with 36 geometries at commit 369fb63. The added length is not the cause. ngspice alone takes 29.4 CPU-seconds on the tt deck with 39 geometries and 30.3 with the former 36 (``/usr/bin/time taskset -c 5 ngspice -b`` on the deck that ``bitsiz::gmid::deck tt`` writes, with and without the 4 um length, one run each at commit 6b23d59), where the same 36 took 20.6 at commit 5039108. The fit took 137 s and signoff's zcd spec check 350 s, against 86 s and 238 s at commit 369fb63. The same deck took half as long again as it did then, so the machine ran slower, and the new bench adds about 1.4 CPU-minutes.

Run with the predictor
----------------------

The request reader, the mismatch coefficients, the latch fit over its whole range and the block predictor add to the build and to the tests. ``bitsiz tables`` runs the mismatch Monte Carlo as a sixth process, about 22 CPU-seconds and 1.5 GB (``doc/tables.rst``). The latch fit now runs three benches at 17 corners, 51 processes where there were 30, with 11 slopes each from 0.3393 V/us. ``bitsiz predict`` on the default sizes takes about 45 s of one core, most of it reading the tables that the 17 corners need, and ``tests/zcd_sim.test`` and ``tests/latch_sim.test`` run ngspice besides.

The whole of CI was timed at commit 4cd39cb, on a fresh clone with the shared folder beside it, ``HOME`` empty and ``CI=true``, as ``/usr/bin/time -v taskset -c 0,1 bash .ci/run``. It took 1107 s wall and 1812 CPU-seconds on two cores, and exited 0. The tables took 155 s of it and the fit 240 s (the lines that each command prints), and ``bitsiz predict`` 46.7 s. On eight cores, at commit 8fc0704, CI took 535 s.

Run with the sizer
------------------

``make`` now runs ``bitsiz size`` before drawing the stages, and ``tests/size_sim.test`` runs it three more times with small counts. The sizer is one process, so the cores count only for what else runs beside it. Its work is counted in evaluations of the predictor: at CI's counts (seed 1, 4 starts, 60 moves, 2 finalists, 1 round) it makes 357 quick screens at the corners that decide the present candidate, 28 screens at the 15 table corners and 2 full evaluations at all 17 corners with the dispersion, then predicts the tail-quarter fault at the 17 corners. The counts are the same on every machine, since the search is bounded by them alone.

.. list-table::
   :header-rows: 1

   * - run
     - search
     - whole command
   * - one core of the 8-core machine, while CI ran on two others (``/usr/bin/time taskset -c 4 tclsh bin/bitsiz size --output FOLDER --best 1`` on the tree of commit 92df360)
     - 224.5 s
     - 279.6 s wall, 274.5 CPU-seconds
   * - CI on two cores (``taskset -c 0,1 bash .ci/run`` on a fresh clone at commit 444a27f)
     - 241.5 s
     - not timed apart
   * - CI on two cores, as above, at commit 92df360
     - 161.1 s
     - not timed apart

The rest of the whole command is reading the tables that the 17 corners need and the fault's prediction. The run on one core wrote the same two files as the committed ones, byte for byte. The two CI runs differ by 80 s for the same counts. Both shared the machine with other runs on its other cores (the reach study of ``doc/sizing.rst``, and for the second the one-core run above), so neither is a clean figure of the sizer alone.

The whole of CI was timed at commit 92df360, on a fresh clone with the shared folder beside it, ``HOME`` empty and ``CI=true``, as ``/usr/bin/time -v taskset -c 0,1 bash .ci/run``. It took 1732 s wall (``ci time`` 1732 s) and 2435 CPU-seconds (2372 user and 63 system) on two cores, and exited 0, where commit 4cd39cb took 1107 s and 1812 CPU-seconds. Most of the 623 CPU-seconds more are the sizer, about 275 CPU-seconds (the run on one core above), and its tests, about 310 CPU-seconds (``tests/size_sim.test`` alone on the 8-core machine at commit 444a27f, which runs the sizer twice side by side with small counts and once more for the refusal). The largest resident set was 2.9 GB.

Run with the new bias branch
----------------------------

The bias branch (``doc/bias.rst``) adds no bench and no process. The DAC's reference grew to 25 units and its diode became one tail finger, every bench's bias line follows, and ``tests/zcd_sim.test`` runs ``bias_code`` at three corners where it ran one (zcd_sim-3.1), two more processes, each about the 1.8 CPU-seconds that one ``bias_code`` process took at commit 04d3355 (Run with the bias DAC). The sizer's search at CI's counts made 350 quick screens, 23 screens and 3 full evaluations, where it made 357, 28 and 2.

The whole of CI was timed at commit fa4885c, on a fresh clone with the shared folder beside it, ``HOME`` empty and ``CI=true``, as ``/usr/bin/time -v taskset -c 0,1 bash .ci/run``. It took 1733 s wall (``ci time`` 1733 s) and 2721 CPU-seconds (2655 user and 66 system) on two cores, and exited 0. The tables took 166 s, the fit 241 s, the sizer's search 217.6 s and signoff's zcd spec check 546 s (the lines that each prints). The largest resident set was 2.7 GB. Commit 92df360 took 1732 s and 2435 CPU-seconds, so the wall time is unchanged and the CPU time grew by 286 s. The machine ran one test case beside it, twice, for under a minute in all, so the figure is close to, but not exactly, that of CI alone.

Run with the low-code benches
-----------------------------

The low-code repair adds two benches on the drawn DAC. ``low_code_latch`` runs a 523 us transient, with a step cap of 500 ns, at codes 1 to 4 at four corner and supply pairs and 80 mismatch samples, 96 processes of about 2.5 CPU-seconds each on the extracted cells (8.3 s with a 100 ns cap, which gave the same verdicts, in one ``signoff sim`` of 22 runs each way while the bench was written); ``low_code_stage`` runs two operating points and two AC sweeps at 16 points. The tests add zcd_sim-6.1 and 6.2, one operating point each, and the stand-in cases of ``tests/benches.test``. The latch fit now takes 145 s on two cores, and the sizer's search made 354 quick screens, 42 screens and 2 full evaluations in 91.7 s.

The whole of CI was timed at commit 8a11497, on a fresh clone with the shared folder beside it, ``HOME`` empty and ``CI=true``, as ``/usr/bin/time -v taskset -c 0,1 bash .ci/run``. It took 1117 s wall (``ci time`` 1117 s) and 1834 CPU-seconds (1767 user and 67 system) on two cores, and exited 0. The tables took 108 s and signoff's zcd spec check 419 s (the lines that each prints), and the largest resident set was 2.6 GB. The machine ran other simulations on its other six cores beside it. Against the run of commit fa4885c the wall time fell by 616 s and the CPU time by 887 s: the tables, the fit and the search took 280 s less, and the zcd spec check 127 s less.

Run with the overdrive bench
----------------------------

The overdrive repair adds one bench, ``overdrive``, a 20 us transient with a step cap of 2 ns on the extracted stage 1 and the drawn DAC, at 50 and 300 mV past balance in either sense: 28 runs at the seven sign-off corners and 16 at fs and ff at 85 C, 0.95 and 1.05 V, 44 processes. One ``signoff sim signoff/zcd.toml overdrive -j 8`` at commit f78bbd4 took 73 s wall and 526 CPU-seconds on eight cores, about 12 CPU-seconds a process. The predictor's common-mode loop adds about 5 ms a stage and corner to each evaluation, and ``tests/zcd_sim.test`` runs the loop-gain deck at two corners and the three-stage chain at six.

The whole of CI was timed at commit 20436a0, on a fresh clone with the shared folder beside it, ``HOME`` empty and ``CI=true``, as ``/usr/bin/time -v taskset -c 0,1 bash .ci/run``. It took 1146 s wall (``ci time`` 1146 s) and 1875 CPU-seconds (1844 user and 32 system) on two cores, and exited 0, where commit 8a11497 took 1117 s and 1834 CPU-seconds. The tables took 87 s, the latch fit 96 s, the sizer's search 159.2 s and signoff's zcd spec check 516 s (the lines that each prints), against 419 s for the spec check at commit 8a11497. The tree shared the machine's other six cores with tests and builds of this work.

Scaled to the whole block
-------------------------

.. list-table::
   :header-rows: 1

   * - work
     - processes
     - plan, CPU-minutes
     - revised, CPU-minutes
   * - tables, measured
     - 5
     - 6
     - 3
   * - latch fit, recompute, sizing, tests
     - about 20
     - 8
     - 18
   * - latch benches at 7 corners, measured
     - 21
     - none
     - 1
   * - ZCD ac, delay, current, jitter at 7 corners and at 0.8 V
     - 56
     - 35
     - 27
   * - ZCD offset, 40 samples at 1.0 V and 40 at 0.8 V
     - 80
     - 20
     - 8
   * - stage 1 alone, ac at 7 corners and 40 offset samples at each
     - 287
     - none
     - 7
   * - ZCD stage 2 tail faults at 7 corners
     - 14
     - 8
     - 6
   * - bias DAC code bench at 7 corners and 40 samples, measured
     - 47
     - none
     - 1.4
   * - StrongARM benches and 40 samples
     - 54
     - 12
     - 4
   * - DRC, LVS, extraction of both blocks
     -
     - 6
     - 4
   * - total
     - about 570
     - 95
     - 79

The revision keeps the plan's simulation time for every transient bench (delay, jitter, the stage 2 tail faults and the StrongARM's decision and power), since none of them exists yet, and replaces 10 s of loading a process by the measured 1.4 s. The block's offset runs are taken at four times the stage's 1.4 s, for a netlist of about four times the stage's devices. DRC, LVS and extraction scale the measured 18 s by the block's area, about ten times the stage's, and add the StrongARM.

At 79 CPU-minutes, both cores kept busy give about 40 minutes, so the 60-minute budget on 2 cores still closes when scaled to the whole block. The sizing row is measured since commit 92df360: 8 CPU-minutes as before and the 10.4 that the sizer and its tests added. The margin rests on the transient benches, whose length is the plan's estimate and not a measurement. ``stage_delay`` is the first transient bench: five ramps of stage 1 alone take 3.5 CPU-seconds a corner, where the plan allows 35 CPU-minutes for the block's ac, delay, current and jitter benches at eight supplies and corners. The block's delay bench (step 7 of the order of work) is to be timed the same way, and this page revised.

CI time budget
==============

CI runs ``make test`` on a fresh clone: the views and layouts are built from source, the tcltest suite runs, and ``signoff run`` judges ``signoff/zcd.toml`` and ``signoff/strongarm.toml`` whole. The budget is 60 minutes on a 2-core machine. The plan counts it in ngspice processes at about 10 s of model loading each, and comes to about 95 CPU-minutes for the finished ZCD and StrongARM.

Measured run
------------

One whole ``signoff run signoff/zcd.toml`` was timed with stage 1 and its two benches, on every core of the build machine (``nproc`` gives 8) and on two (``taskset -c 0,1``). The run starts 47 ngspice processes: ``stage_ac`` at the 7 corners and ``stage_offset`` for 40 mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - cores
     - wall time
     - CPU time
     - spec check alone
   * - 8
     - 11.4 s
     - 66.6 s
     - 10 s
   * - 2
     - 32.7 s
     - 61.9 s
     - 32 s

DRC, LVS and extraction of the cell took 10 s of the run on 8 cores and 12 s on two. The runs were made at commit 547b1d4 in a fresh clone, as ``/usr/bin/time signoff run signoff/zcd.toml`` and ``/usr/bin/time taskset -c 0,1 signoff run signoff/zcd.toml``, after ``make all``.

An ngspice process under signoff costs about 1.3 CPU-seconds for these operating-point, AC and DC benches, model loading included. The plan's figure of 10 s applies to a plain ngspice run that loads the kit's whole combined library: that takes 8 to 11 s on this machine (``ngspice -b`` on a deck holding only the ``.lib`` line, tt and tt_mm). The unit tests run eight such processes on a linear stand-in of the cell and take about 75 s in all.

Scaled to the whole block
-------------------------

.. list-table::
   :header-rows: 1

   * - work
     - processes
     - plan, CPU-minutes
     - revised, CPU-minutes
   * - tables (plain ngspice, long sweeps)
     - 5
     - 6
     - 6
   * - latch fit, recompute, sizing, tests
     - about 20
     - 8
     - 5
   * - ZCD ac, delay, current, jitter at 7 corners and at 0.8 V
     - 56
     - 35
     - 33
   * - ZCD offset, 40 samples at 1.0 V and 40 at 0.8 V
     - 80
     - 20
     - 5
   * - ZCD stage 2 tail faults at 7 corners
     - 14
     - 8
     - 8
   * - StrongARM benches and 40 samples
     - 54
     - 12
     - 4
   * - DRC, LVS, extraction of both blocks
     -
     - 6
     - 3
   * - total
     - about 230
     - 95
     - 64

The revision keeps the plan's simulation time for every transient bench (delay, jitter, the stage 2 tail faults and the StrongARM's decision and power), since none of them exists yet, and drops the loading that signoff does not pay. The offset and StrongARM rows scale the measured 1.3 CPU-seconds a process by four for a block of about four times the stage's devices. DRC, LVS and extraction scale the measured 12 s by the block's area, about ten times the stage's.

At 64 CPU-minutes, both cores kept busy give about 32 minutes, so the 60-minute budget on 2 cores still closes when scaled to the whole block. The margin rests on the transient benches, whose length is the plan's estimate and not a measurement. The first delay bench (step 7 of the order of work) is to be timed the same way, and this page revised.

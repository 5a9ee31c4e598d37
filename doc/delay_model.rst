Delay model
===========

The ZCD's delay depends on the slope of its input, and the dispersion row bounds the spread of that delay over the request's slopes. ``lib/bitsiz/delay.tcl`` predicts it from each stage's gain, time constant and two limits, after "Design and Optimization of Low-power Level-crossing ADCs", section 3.1.1. Nothing is sized from the model yet. This page records the recomputation of the thesis's bandwidth result and holds the model against ``zcd_stage1`` in ngspice.

Stage
-----

The thesis's stage (figure 3.1) is a transconductor whose current saturates, driving a single pole. It has a gain AV, a time constant tau and an output held within plus or minus VSW, and its input's linear range is VSW/AV. For an input ramp of slope a, the delay from the input's zero crossing to the output's is equation 3.3:

    td = tau (W0(-exp(-(1 + VSW / (a AV tau)))) + 1)

W0 is the principal branch of Lambert's function, computed by Halley iteration to a fixed count of 12. The delay tends to tau for slow ramps (equation 3.7) and to the integrator limit of equation 3.12 for fast ones.

Equation 3.3 assumes that the input is still inside the linear range when the output crosses zero. A real differential pair has two limits where the thesis's stage has one. Its output is clamped by headroom at VSW, but its current saturates only at its tail current, at an input Vlin well beyond VSW/AV. The numerical stage carries both:

    tau dv/dt = AV clip(vin, -Vlin, Vlin) - v,   v held within -VSW and VSW

The thesis's stage is the case Vlin = VSW/AV. ``cascade`` integrates any number of such stages in series by fourth-order Runge-Kutta at 50 steps per smallest tau. The input ramp crosses zero at t = 0, and the integration starts 12 of the longest time constants before that. Stage 1 starts from its exact ramp response (equation 3.2), and each later stage either tracks its input or is held at its lower clamp. The window ends three times the sum of the time constants after the crossing, so its length depends on the stages alone. Three identical stages take 1,050 steps at every slope (``tests/delay.test``, delay-3.4), where finding R11 of the design review counts 132,000 from the ramp's beginning at 0.3393 V/ms. Crossings are found on the cubic Hermite through each step. A start 400 time constants earlier moves the chain's delay by under 0.01 ns (delay-3.5), and ten times more steps by under 0.1 % (delay-3.6).

The chain's delay is found two ways. The per-stage sum (``stage_sum``) applies equation 3.3 to each stage with the input slope times the gain of the stages before it, as in the thesis's figures 3.5 and 3.11. The numerical cascade feeds each stage the previous stage's integrated output. A latch term follows the last stage, read at the slope of stage 3's output from the latch fit of ``doc/latch.rst`` (``delay::latch_term``). Where no fit file exists the term is zero and every chain result says so, and a fit file that fails its checks stops the chain.

Dispersion is the greatest delay minus the least, taken over five slopes spread evenly in log slope from the request's slowest (0.3393 V/ms) to its fastest (33.93 V/ms), ends included.

Recomputation of the thesis's figure 3.11
-----------------------------------------

Figure 3.11 plots the dispersion of three identical stages with 80 dB in all against a worst-case 20 kHz, 1 V peak input (125.66 V/ms), and section 3.1.3 reads from it that each stage needs more than 3.5 MHz for 60 ns of dispersion. The thesis does not state VSW for that figure, so 0.4 V is taken from the example of section 3.1.1, and 0.2 V and 0.8 V are given beside it. It does not say how the slow end was read either. Two readings are given: the slow-slope limit of three stages (3 tau), and a ramp 100 times slower than the fastest, as the request's slope range has it. Each least bandwidth is found by bisection between 0.5 and 50 MHz, 16 halvings, rounded up to 0.01 MHz.

``make recompute`` at commit f01b7e2 (``bitsiz recompute``) gives, in MHz a stage:

.. list-table::
   :header-rows: 1

   * - VSW
     - stage and method
     - 3 tau slow end
     - 100 times slower ramp
   * - 0.4 V
     - one limit, per-stage sum
     - 3.79
     - 3.25
   * - 0.4 V
     - one limit, numerical cascade
     - 1.82
     - 1.20
   * - 0.2 V
     - one limit, per-stage sum
     - 4.24
     - 3.41
   * - 0.2 V
     - one limit, numerical cascade
     - 2.07
     - 1.41
   * - 0.8 V
     - one limit, per-stage sum
     - 3.36
     - 3.10
   * - 0.8 V
     - one limit, numerical cascade
     - 1.67
     - 1.04
   * - 0.4 V
     - two limits, Vlin = 2.63 VSW/AV
     - 3.27
     - 2.60

The per-stage sum is the thesis's method, and it brackets the thesis's figure: 3.79 MHz against the 3 tau slow end and 3.25 MHz against the slower ramp, at VSW of 0.4 V. The result moves with VSW, because a larger swing keeps every stage longer in its constant-delay region.

The per-stage sum feeds stage 2 a clean ramp of a AV1 and lets equation 3.3 run on past the input's linear range. At the fast end stage 3 then sees 58 V/us and answers in 5 ns, so the fast delay is small and the dispersion large. The numerical cascade of the same one-limit stages feeds stage 2 the lagging output of stage 1, which saturates at VSW, and each one-limit stage has a floor near tau ln 2 when driven hard. Its fast delay is therefore longer, its dispersion smaller, and its least bandwidth about half the sum's. The two-limit stage sits between the two, because its current saturates 2.63 times further out than VSW/AV and its floor is lower. The ratio 2.63 is stage 1's own, from ``stage_transfer`` on its schematic netlist at tt (VSW 521.6 mV, Vlin 81.0 mV, AV 16.94). The slower-ramp reading gives a lower bandwidth than the 3 tau reading, because at 1.26 V/ms stage 3 has not yet reached its constant delay.

The sum's 3 tau figure is checked by a written calculation at 3.79 MHz. With tau = 41.99 ns and AV = 21.544 a stage, stage k sees 125.66 V/ms times 21.544^(k-1). Writing x = VSW / (a AV tau) and d = td / tau, equation 3.3 is the root of 1 - d = exp(-x - d):

.. list-table::
   :header-rows: 1

   * - stage
     - slope seen
     - x
     - d
     - delay
   * - 1
     - 0.126 V/us
     - 3.518
     - 0.9890
     - 41.53 ns
   * - 2
     - 2.71 V/us
     - 0.1633
     - 0.4682
     - 19.66 ns
   * - 3
     - 58.3 V/us
     - 0.00758
     - 0.1181
     - 4.96 ns

The fast end is 66.15 ns and the slow end 3 tau = 125.98 ns, so the dispersion is 59.83 ns, just inside 60 ns. At 3.78 MHz the same steps give 60.02 ns. ``tests/delay.test`` (delay-8.3) solves the same point by fixed-point iteration instead of Lambert's W and agrees within 1e-12 s.

Stage parameters
----------------

The model's figures for a stage are read from three benches of the stage alone, biased at the top code and loaded by 5 fF a side as in ``benches/stage_ac.sp``:

.. list-table::
   :header-rows: 1

   * - parameter
     - bench
     - how it is read
   * - AV
     - ``stage_ac``
     - differential gain at 100 Hz
   * - tau
     - ``stage_ac``
     - 1 / (2 pi f), with f the -3 dB frequency
   * - VSW
     - ``stage_transfer``
     - half the differential output swing between inputs of -0.15 V and +0.15 V, the start of ``stage_delay``'s ramp
   * - Vlin
     - ``stage_transfer``
     - with both outputs held at VCM, half the swing of the pair's differential current over plus or minus 0.3 V, divided by its slope at balance

The stage's output has no flat top. It bends near 0.44 V, reached at 40 mV of input, and keeps rising at about 0.44 V per volt of input beyond, so VSW depends on where it is read: 0.50 V at plus or minus 0.1 V, 0.52 V at 0.15 V and 0.59 V at 0.3 V, on the schematic at tt. These readings, and the tail node's rise below, come from one run of ``stage_transfer``'s circuit at commit f01b7e2 with the output read at more inputs, a deck that was not kept. VSW is read at the ramp's start because that is where the model's stage starts, held at -VSW. Vlin is 81.0 mV at tt where the tail current over gm gives 77.8 mV. At the sweep's ends the tail node follows the high input up, so the tail's VDS and current rise to 1.18 uA.

``stage_delay`` drives the stage with a differential ramp about VCM from -0.15 V, just outside the pair's range, so that the pair's current and the output both start saturated. It runs at five slopes spread evenly in log slope, from the request's slowest (0.3393 V/ms) to 9.79 V/us, the request's fastest times two stages of 24.6 dB, the fastest that stage 3 sees in the chain. Delays are timed from the input's differential zero crossing to the output's with ``trig`` and ``targ``, because an absolute crossing time near 442 us keeps only seven digits. A run with a ten times finer time step (``tmax`` of tcross/4000, a copy of the bench run once at commit f01b7e2 and not kept) gives the same delays within 3 ps on the schematic at tt and at ss, 85 C.

Against ngspice on the schematic
--------------------------------

``tests/delay_sim.test`` runs the three benches on the schematic netlist at tt and prints this table in every CI run (commit f01b7e2, ``make test``). Ratios are model over ngspice.

.. list-table::
   :header-rows: 1

   * - slope (V/us)
     - ngspice
     - equation 3.3
     - two limits
     - one limit
   * - 0.0003393
     - 33.47 ns
     - 32.68 ns, 0.98
     - 32.68 ns, 0.98
     - 32.68 ns, 0.98
   * - 0.004422
     - 33.48 ns
     - 32.68 ns, 0.98
     - 32.68 ns, 0.98
     - 32.68 ns, 0.98
   * - 0.05762
     - 33.50 ns
     - 32.68 ns, 0.98
     - 32.68 ns, 0.98
     - 32.68 ns, 0.98
   * - 0.7509
     - 27.59 ns
     - 28.82 ns, 1.04
     - 28.82 ns, 1.04
     - 28.82 ns, 1.04
   * - 9.786
     - 11.34 ns
     - 12.33 ns, 1.09
     - 13.26 ns, 1.17
     - 22.70 ns, 2.00

The test holds equation 3.3 and the two-limit stage within a factor of 1.5 of ngspice at the slowest slope, at the one nearest the crossover VSW / (AV tau) (0.94 V/us, so 0.75 V/us), and at the fastest. All six pass. The one-limit stage is printed beside them and misses by a factor of 2.00 at the fastest slope, as finding R10 of the design review describes. The model's slow end is flat at tau, while the stage's delay rises by 0.03 ns from the slowest slope to the third. The test that asked for a strict fall (delay_sim-3.2) is a listed miss in ``tests/misses``, and delay_sim-3.4 holds the fall within 0.1 ns.

The design review quoted 13.95 ns at 9.8 V/us for stage 1 in ngspice. That figure is not reproduced here: the committed sizes give 11.34 ns on the schematic at tt, and the review's own rebuild of the stage is not in the project.

Against ngspice after extraction
--------------------------------

``stage_transfer`` and ``stage_delay`` are benches of ``signoff/zcd.toml``, run on the extracted stage at every corner, with stretch rows without a bound that record the delay at the slowest and fastest slope, VSW and Vlin. ``bitsiz delays`` reads the corners' run logs that ``signoff run signoff/zcd.toml`` leaves under ``build/signoff/zcd/spec`` and prints the comparison for each. The figures below are from commit f01b7e2, ``make test`` in a fresh clone, then ``bitsiz delays``.

tt, 27 C, 1.0 V (AV 16.94, tau 31.83 ns, VSW 521.6 mV, Vlin 81.0 mV):

.. list-table::
   :header-rows: 1

   * - slope (V/us)
     - ngspice
     - equation 3.3
     - two limits
   * - 0.0003393
     - 32.61 ns
     - 31.83 ns, 0.98
     - 31.83 ns, 0.98
   * - 0.004422
     - 32.65 ns
     - 31.83 ns, 0.97
     - 31.83 ns, 0.97
   * - 0.05762
     - 33.18 ns
     - 31.83 ns, 0.96
     - 31.83 ns, 0.96
   * - 0.7509
     - 27.94 ns
     - 28.22 ns, 1.01
     - 28.22 ns, 1.01
   * - 9.786
     - 11.01 ns
     - 12.14 ns, 1.10
     - 12.99 ns, 1.18

fast_hot, ff, 85 C, 1.05 V, the corner where the ratio departs furthest from 1 (AV 14.69, tau 30.02 ns, VSW 447.7 mV, Vlin 96.4 mV):

.. list-table::
   :header-rows: 1

   * - slope (V/us)
     - ngspice
     - equation 3.3
     - two limits
   * - 0.0003393
     - 31.92 ns
     - 30.02 ns, 0.94
     - 30.02 ns, 0.94
   * - 0.004422
     - 31.03 ns
     - 30.02 ns, 0.97
     - 30.02 ns, 0.97
   * - 0.05762
     - 31.25 ns
     - 30.02 ns, 0.96
     - 30.02 ns, 0.96
   * - 0.7509
     - 26.18 ns
     - 26.84 ns, 1.03
     - 26.84 ns, 1.03
   * - 9.786
     - 9.65 ns
     - 11.68 ns, 1.21
     - 11.85 ns, 1.23

Over the seven corners the fastest slope's ratio runs from 1.00 (slow_cold) to 1.21 (fast_hot) for equation 3.3 and from 1.13 (fast_cold) to 1.23 (fast_hot) for the two-limit stage. At the slow end both models lie 2 to 6 % under the stage. A ramp's lag through a stage with more than one pole is the sum of its time constants, which is longer than 1 / (2 pi f) taken from the -3 dB frequency. The two-limit stage is slower than the stage at the fastest slope because the stage's output leaves its knee gradually, ahead of the hard clamp at -VSW: with VSW read at the knee (0.44 V), the model's two-limit stage with the schematic's other tt figures gives 12.05 ns instead of 13.26 ns, a calculation and not a simulation.

At the slowest slope a microvolt of input offset moves the crossing by 2.9 ns. The extracted layout's pair is not perfectly symmetric, so the extracted delays at the two slowest slopes differ by up to 0.9 ns at slow_hot and fast_hot, and the systematic offset of the extracted stage appears in them as delay.

For one stage, equation 3.3 is closer to ngspice than the two-limit stage at every corner. Which method the sizer uses for the chain is decided against the ZCD's own delay bench, where the later stages are driven by real stage outputs rather than ramps. That comparison is open as ``bitsiz:test:delay-vs-model`` in ``signoff/pending``.

Hand calculation
----------------

A stage driven by a ramp much slower than VSW / (AV tau) lags it by tau (equation 3.7). After extraction at tt the stage's -3 dB frequency is 5.00 MHz, so

    tau = 1 / (2 pi x 5.00 MHz) = 31.8 ns

and ``stage_delay`` measures 32.61 ns at 0.3393 V/ms, where VSW / (a AV tau) is 2,850. The calculation is 0.98 of the measurement. On the schematic, ``delay_sim-3.1`` holds the slowest delay within 10 % of tau from the measured bandwidth (32.68 ns against 33.47 ns).

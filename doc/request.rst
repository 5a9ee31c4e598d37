Requests
========

A request tells Bitsiz which block to size and what it must meet. It is a file that holds one Tcl dict, read as data and never sourced or evaluated. Lines starting with ``#`` before the first key are comments. Each key carries its unit in its name, and ``block`` selects the sizer and with it the set of keys. The locked requests of the first release are ``specs/zcd.tcl`` and ``specs/strongarm.tcl``. ``::bitsiz::spec::read PATH`` returns a request as a dict, with every value as written, or fails with a message that gives the file and the key at fault. A key inside a group is named by its dotted path (``supply_v.low``, ``slope_v_per_ms.min``).

The ZCD request:

.. code-block:: tcl

   block zcd
   supply_v {nominal 1.0 low 0.95 high 1.05 stretch 0.8}
   temp_c {min -40 max 85}
   vcm_v 0.65
   slope_v_per_ms {max 33.93 min 0.3393}
   dispersion_ns 60
   gain_db {min 60 stretch 80}
   stage_bandwidth_mhz 3.5
   offset_sigma_mv 8
   current_ua 5
   area_um2 2500
   jitter_rms_ns 5
   bias {bits 6 iref_na 100}
   load_ff 5

Keys
----

Every key of a block must be given, and no other key may be. The only optional key is ``process``, which names the kit. It is absent from both locked requests, and when given it must be ``sky130A``, the kit whose models Bitsiz sizes with. Values must be plain decimal numbers (``0.5``, ``-40``, ``1e-4``). Hexadecimal, ``Inf`` and ``NaN`` are refused although Tcl would read them as numbers. ``bias.bits`` must be an integer. Both ends of every range are inside it.

ZCD (``block zcd``):

.. list-table::
   :header-rows: 1

   * - key
     - unit
     - range
     - locked value
     - meaning
   * - supply_v.nominal, .low, .high, .stretch
     - V
     - 0.5 to 1.98
     - 1.0, 0.95, 1.05, 0.8
     - supply at each corner, the stretch supply a goal beyond the limits
   * - temp_c.min
     - C
     - -55 to 27
     - -40
     - least temperature
   * - temp_c.max
     - C
     - 27 to 150
     - 85
     - greatest temperature
   * - vcm_v
     - V
     - 0.2 to 1.5
     - 0.65
     - input common mode
   * - slope_v_per_ms.max, .min
     - V/ms
     - 1e-4 to 1e4
     - 33.93, 0.3393
     - differential input slope range
   * - dispersion_ns
     - ns
     - 0.1 to 1e4
     - 60
     - delay dispersion limit
   * - gain_db.min, .stretch
     - dB
     - 0 to 120
     - 60, 80
     - preamplifier DC gain
   * - stage_bandwidth_mhz
     - MHz
     - 0.01 to 1000
     - 3.5
     - -3 dB bandwidth of every stage
   * - offset_sigma_mv
     - mV
     - 0.01 to 100
     - 8
     - input-referred offset, one sigma
   * - current_ua
     - uA
     - 0.001 to 1000
     - 5
     - supply current at the top bias code
   * - area_um2
     - um2
     - 1 to 1e6
     - 2500
     - layout area
   * - jitter_rms_ns
     - ns
     - 0.001 to 1e4
     - 5
     - delay jitter at the fastest slope (stretch)
   * - bias.bits
     - bits
     - integer, 1 to 12
     - 6
     - bias DAC word width
   * - bias.iref_na
     - nA
     - 1 to 10000
     - 100
     - reference current
   * - load_ff
     - fF
     - 0 to 1000
     - 5
     - capacitance on the output

StrongARM (``block strongarm``). It has no stretch supply, slope, dispersion, gain, bandwidth, jitter or bias keys.

.. list-table::
   :header-rows: 1

   * - key
     - unit
     - range
     - locked value
     - meaning
   * - supply_v.nominal, .low, .high
     - V
     - 0.5 to 1.98
     - 1.0, 0.95, 1.05
     - supply at each corner
   * - temp_c.min
     - C
     - -55 to 27
     - -40
     - least temperature
   * - temp_c.max
     - C
     - 27 to 150
     - 85
     - greatest temperature
   * - vcm_v
     - V
     - 0.2 to 1.5
     - 0.7
     - input common mode
   * - input_mv
     - mV
     - 0.001 to 100
     - 1
     - differential input at which the decision time is held
   * - clock_mhz
     - MHz
     - 0.001 to 1000
     - 10
     - clock frequency
   * - decision_time_ns
     - ns
     - 0.001 to 1e4
     - 10
     - clock edge to output at half supply
   * - offset_sigma_mv
     - mV
     - 0.01 to 100
     - 8
     - input-referred offset, one sigma
   * - current_ua
     - uA
     - 0.001 to 1000
     - 5
     - average supply current at the clock
   * - area_um2
     - um2
     - 1 to 1e6
     - 1000
     - layout area
   * - load_ff
     - fF
     - 0 to 1000
     - 5
     - capacitance on the output

The ranges are held in ``ranges`` in ``lib/bitsiz/spec.tcl``, one table a block. They are wide on purpose. A value outside them is a slip of unit or digit, not a harder design.

Keys against each other
-----------------------

A request whose keys are each in range can still be degenerate. With the slope minimum equal to the maximum (finding R8 of ``doc/design_review.rst``), the five slopes at which dispersion is sampled are all the same, so every design shows zero dispersion and the limit is never enforced. The keys are therefore also checked against each other, after every value has passed its range. A broken rule fails naming the lesser key of the pair first and the other after it.

.. list-table::
   :header-rows: 1

   * - rule
     - reason
   * - slope_v_per_ms.min below slope_v_per_ms.max
     - an empty slope range gives zero dispersion for any design
   * - supply_v.stretch (ZCD only) below .low, .low below .nominal, .nominal below .high
     - corners take their supply from these keys, and a swapped pair swaps the corners that decide headroom and speed
   * - vcm_v below every supply given
     - the input pair and its tail must fit between the common mode and ground, and the loads between the supply and the common mode (the range keeps vcm_v above 0.2 V)
   * - temp_c.min below temp_c.max
     - equal ends leave a single temperature
   * - gain_db.min not above gain_db.stretch (ZCD)
     - the stretch goal lies beyond the limit

Every comparison is strict except the gain, where equal values are accepted.

Faults
------

Checks run in this order, and the first fault is reported: the file (missing, unreadable, an odd count of words or unbalanced braces), a key given twice at either level, ``block``, ``process``, unknown keys, missing keys, each value against its type and range, and the rules above. Typical messages:

.. code-block:: text

   specs/bad.tcl: unknown key 'supply_v.lowest', expected one of: supply_v.nominal, supply_v.low, supply_v.high, supply_v.stretch
   specs/bad.tcl: vcm_v 1.6 is outside 0.2 to 1.5
   specs/bad.tcl: slope_v_per_ms.min 33.93 must be below slope_v_per_ms.max 33.93
   specs/bad.tcl: process 'nokit' is not a kit Bitsiz sizes for (sky130A)

Checking a request
------------------

``bitsiz check REQUEST`` reads one request and prints one line when it is valid:

.. code-block:: text

   $ bin/bitsiz check specs/zcd.tcl
   specs/zcd.tcl: a valid request of block zcd

On a fault it prints ``bitsiz check:`` and the message on stderr and exits with status 1. It writes no file, valid request or not. Any other count of arguments is a usage error.

Tests
-----

Every rule is covered in ``tests/spec.test``, run by ``tclsh tests/all.tcl -files spec.test`` (115 cases pass).

.. list-table::
   :header-rows: 1

   * - cases
     - covers
   * - spec-1.x
     - both locked requests, values returned as written, leading comments, the file named in a fault
   * - spec-2.x
     - a missing file, an odd word count (``tests/cases/requests/odd.tcl``), unbalanced braces (``tests/cases/requests/unbalanced.tcl``), a folder
   * - spec-3.x
     - unknown key and sub-key, missing key and sub-key, missing ``block``, non-numeric values (also ``0x10``, ``Inf``, ``NaN``), a fraction for an integer key, a group given as a number, a key or sub-key given twice, a leading zero read as decimal
   * - spec-4.x
     - ``block`` outside zcd and strongarm, each block's keys under the other block, a stretch supply or a missing decision time for the StrongARM
   * - spec-5.x
     - ``process sky130A`` accepted, ``process nokit`` refused naming ``process``
   * - spec-6.x
     - each rule of the table above, just met and just broken, for both blocks
   * - spec-7.x
     - generated from the range tables, every key of both blocks at both ends: a value 0.1 % inside (0.001 at an end of zero) is accepted in a whole request, one as far past (one past for an integer) is refused naming the key, and the end itself is inside. spec-7.0 counts the 66 cases
   * - spec-8.x
     - ``bitsiz check`` run as a command on a copy of the ZCD request, on ``specs/zcd.tcl``, on a degenerate slope range and on a missing file, with no file appearing in its working folder or beside the request, and a wrong argument count

A value just inside an end can break a rule of the table above (a nominal supply of 0.5005 V leaves no room for the low supply at the locked 0.95 V). The test then moves the keys ordered against it halfway towards their own range ends, so that only the key under test sits near its end.

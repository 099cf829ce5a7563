Crossings
=========

The three corners of the rows pair slow silicon with the cold, low supply and fast silicon with the hot,
high supply. The specification's ranges allow the other pairings too, so each block's shortest bench was
run once at four crossings, outside CI, by ``make crossings`` (``crossings/crossings.toml``, the extracted
DVCCCTA core with the DAC and buffer as schematics, no mismatch). The logs land in ``build/crossings/``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.62
     - 85
     - typical
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - typical
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -20
     - low
   * - ff_hot_rc_high
     - ff
     - 1.98
     - 85
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_hot_low
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``rx``: Rx at code 32 (kOhm)
     - 10.72
     - 10.31
     - 8.93
     - 9.71
   * - ``rx``: gm Rx at codes 0 and 63
     - 1.04, 0.85
     - 1.05, 0.87
     - 1.07, 0.88
     - 1.02, 0.85
   * - ``rx``: beta at code 63
     - 0.930
     - 0.936
     - 0.939
     - 0.953
   * - ``dac``: IB at codes 0, 32, 63 (uA)
     - 2.10, 4.91, 7.60
     - 2.13, 5.01, 7.77
     - 2.08, 4.86, 7.53
     - 2.17, 5.08, 7.86
   * - ``dac``: largest step error (% of a unit)
     - 1.45
     - 1.56
     - 1.39
     - 1.75
   * - ``vcmbuf``: phase margin (deg), REF - VCM (mV)
     - 67.7, -0.08
     - 67.0, 0.37
     - 65.4, -0.43
     - 68.2, 1.37
   * - ``tune``: span (%), step (%)
     - 36.9, 2.96
     - 36.1, 2.82
     - 39.8, 3.15
     - 35.3, 2.73
   * - ``tune``: cutoff at code 63 (MHz)
     - 2.33
     - 2.45
     - 3.25
     - 2.38
   * - ``trim``: code, cutoff (MHz), peaking (dB)
     - 40, 2.020, 0.44
     - 35, 2.024, 0.48
     - 15, 1.993, 0.66
     - 38, 2.023, 0.43

Every block works at every crossing. The filter trims at all four and meets the cutoff, the 4 MHz
attenuation and the peaking limits, and its tuning span stays above 35 %, with the least margin at
ff_hot_rc_high (35.3 %). ss_cold_rc_low steps by 3.15 % at the lowest codes, like ss_cold, where the
tuning step is the one row still pending.

Hot at 1.62 V
-------------

The first fold could not be trimmed at 85 C and 1.62 V with either process. The cutoff reached only 2.14
MHz (ss) and 2.18 MHz (ff) at code 63, and the trim refused the part because fc^2 was too curved over codes
8 to 56 (fit residual 2.84 % at ss_hot_low against the 1.5 % guard).

The cause was the NMOS follower of the X stage, which left saturation at the high codes that a hot part
needs. Its drain sits the fold source's VSG less the common gate's VSG under VDD. The sources ran at gm/ID 8
at L 4, so their Vdsat reached 282 mV at code 63, and the common gate, deep in weak inversion, lost VSG faster
with temperature than the sources. The fold sources now run at L 2 and gm/ID 13, with a common gate of W 64
and L 0.35, and the follower keeps about 96 mV at rest at code 63 at ss_hot_low (see Headroom). The
results above are of that netlist.

The case is kept as the project's own row cutoff_hot_low in ``signoff/ratlaf.toml``. It trims the part with
the ss_cold and ff_hot corners moved to 85 C and 1.62 V, so the slow one also has res and cap high, which is
harder than ss_hot_low. In the run of the README's table it picks code 56 and reads 1.993 MHz (slow) and
code 23 with 2.017 MHz (fast). The slow, hot part with high capacitance is the one that comes closest to the
top of the DAC.

The reference buffer of the I/Q macro
-------------------------------------

The table above comes from the crossing runs of the I-path filter, before the reference buffer was
redesigned. The new buffer's own bench was run again at the four crossings (``signoff sim
crossings/crossings.toml vcmbuf --corner C``, the tree of 8634f56, buffer schematic). The other benches
were not run again at the crossings for the macro.

.. list-table::
   :header-rows: 1

   * - ``vcmbuf``
     - ss_hot_low
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - Phase margin (deg)
     - 72.9
     - 74.0
     - 71.4
     - 80.0
   * - REF - VCM (mV)
     - 1.65
     - 2.53
     - 1.41
     - 3.59
   * - REF impedance at 12, 30 and 100 MHz (Ohm)
     - 64, 99, 298
     - 63, 99, 294
     - 49, 73, 184
     - 58, 94, 276
   * - Start-up from a rising supply (us)
     - 0.93
     - 0.93
     - 0.94
     - 1.02

The buffer starts and holds its margin and error at every crossing. Its impedance at 12 MHz misses the
architecture's 30 Ohm there as it does at the three corners, and at the two hot crossings it sits at the
edge of the 100 Ohm and 300 Ohm budgets at 30 and 100 MHz.

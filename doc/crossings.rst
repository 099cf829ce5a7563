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

The figures are of the I/Q macro with the cascode-compensated reference buffer and the 33-unit MSB (the tree
of d810d49 with its DAC bench's unit count). ``rx``, ``dac``, ``vcmbuf`` and ``tune`` ran as ``make crossings``
runs them, one ``signoff sim crossings/crossings.toml BENCH --corner C --samples 0`` each; the ``trim`` figures
come from the same command's runs for the trim test tables (``tests/cases/collect_trim_tables.py``).

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_hot_low
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``rx``: Rx at code 32 (kOhm)
     - 11.01
     - 10.57
     - 9.30
     - 10.27
   * - ``rx``: gm Rx at codes 0 and 63
     - 1.04, 0.86
     - 1.04, 0.87
     - 1.10, 0.90
     - 1.03, 0.87
   * - ``rx``: beta at code 63
     - 0.940
     - 0.946
     - 0.947
     - 0.956
   * - ``dac``: IB at codes 0, 32, 63 (uA)
     - 2.25, 4.99, 7.55
     - 2.28, 5.10, 7.71
     - 2.23, 4.95, 7.48
     - 2.32, 5.16, 7.80
   * - ``dac``: largest step error (% of a unit, the MSB counted as 33 units)
     - 1.36
     - 1.45
     - 1.30
     - 1.63
   * - ``vcmbuf``: phase margin (deg), REF - VCM (mV)
     - 82.6, 0.02
     - 81.6, 0.04
     - 81.1, 0.00
     - 84.9, 0.05
   * - ``vcmbuf``: REF impedance at 12, 30 and 100 MHz (Ohm)
     - 30.3, 51, 171
     - 30.0, 51, 167
     - 18.2, 45, 96
     - 28.7, 47, 152
   * - ``vcmbuf``: largest gain from the supply to REF, 10 kHz to 2 MHz (dB)
     - -37.1
     - -37.2
     - -39.8
     - -37.0
   * - ``tune``: span (%), step (%)
     - 35.2, 2.72
     - 34.5, 2.59
     - 39.0, 2.93
     - 34.95, 2.55
   * - ``tune``: cutoff at code 63 (MHz)
     - 2.29
     - 2.41
     - 3.16
     - 2.27
   * - ``trim``: code, cutoff (MHz), peaking (dB)
     - 41, 2.030, 0.54
     - 35, 2.022, 0.60
     - 17, 2.009, 0.63
     - 43, 2.010, 0.44

Every block works at every crossing, and the filter trims at all four within the cutoff, 4 MHz attenuation
and peaking limits. Two figures fall short of what the rows ask at the three corners. The tuning span reads
34.5 % at ff_hot_low and 34.95 % at ff_hot_rc_high, under 35 %: fast silicon hot gains the least cutoff per
unit of current at the top codes, and the old buffer's inductive REF had lifted those codes by about 0.2 %.
REF reads 30.3 and 30.0 Ohm at 12 MHz at the hot, low-supply crossings, just over the architecture's 30 Ohm.
The tuning step stays under 3 % at every crossing.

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
harder than ss_hot_low. In the run of the README's table it picks code 58 and reads 1.988 MHz (slow) and
code 23 with 2.010 MHz (fast). The slow, hot part with high capacitance is the one that comes closest to the
top of the DAC.

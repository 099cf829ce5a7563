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

The figures are of the macro with the fold re-sized for 85 C, the 3 % smaller capacitors and the 34.5-unit MSB
(the tree of 7f9755c). ``rx``, ``dac``, ``vcmbuf`` and ``tune`` ran as ``make crossings`` runs them, one
``signoff sim crossings/crossings.toml BENCH --corner C --samples 0`` each (four at a time, each into its own
``--out`` folder); the ``trim`` figures come from the same command's runs for the trim test tables
(``tests/cases/collect_trim_tables.py``).

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - ss_hot_low
     - ff_hot_low
     - ss_cold_rc_low
     - ff_hot_rc_high
   * - ``rx``: Rx at code 32 (kOhm)
     - 11.01
     - 10.58
     - 9.30
     - 10.27
   * - ``rx``: gm Rx at codes 0 and 63
     - 1.04, 0.86
     - 1.04, 0.88
     - 1.10, 0.90
     - 1.03, 0.87
   * - ``rx``: beta at code 63
     - 0.940
     - 0.946
     - 0.947
     - 0.956
   * - ``dac``: IB at codes 0, 32, 63 (uA)
     - 2.25, 5.03, 7.58
     - 2.28, 5.13, 7.74
     - 2.23, 4.98, 7.51
     - 2.32, 5.20, 7.84
   * - ``dac``: largest step error (% of a unit, the MSB counted as 34.5 units)
     - 10.8
     - 9.4
     - 12.5
     - 9.4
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
     - 35.5, 2.70
     - 34.9, 2.59
     - 39.0, 2.93
     - 34.9, 2.55
   * - ``tune``: cutoff at code 63 (MHz)
     - 2.40
     - 2.54
     - 3.30
     - 2.36
   * - ``trim``: code, cutoff (MHz), peaking (dB)
     - 35, 2.019, 0.69
     - 31, 2.013, 0.75
     - 14, 1.988, 0.77
     - 38, 2.012, 0.56

Every block works at every crossing, and the filter trims at all four within the cutoff, 4 MHz attenuation
and peaking limits. Two figures fall short of what the rows ask at the three corners. The tuning span reads
34.9 % at ff_hot_low and at ff_hot_rc_high, under 35 %: fast silicon hot gains the least cutoff per unit of
current at the top codes. REF reads 30.3 and 30.0 Ohm at 12 MHz at the hot, low-supply crossings, just over
the architecture's 30 Ohm. No row holds the DAC's step error, which reads 9 to 13 % of a unit: the MSB's half-width unit
carries about 0.39 of a unit where the trim counts 0.5, which moves the cutoff above code 31 by about 0.1 %.
The tuning step stays under 3 % at every crossing.

Fast and cold
-------------

The THD row runs at the three corners alone, and none of the four crossings above is fast and cold. The
thd bench was run once at ff with res and cap low and -20 C at both supplies, with
``signoff sim signoff/ratlaf.toml thd --corner ff_hot --at temp=-20 [--at vdd=1.62] --samples 0`` on the
tree of 51ab88c (extracted core, no mismatch):

.. list-table::
   :header-rows: 1

   * - Supply
     - Code
     - Cutoff (MHz)
     - THD at 100 mVpp out, 300 kHz (dB)
   * - 1.98 V
     - 8
     - 2.002
     - -36.34
   * - 1.62 V
     - 11
     - 2.005
     - -38.49

Both miss the -40 dB that the specification asks at every corner. The X stage's second harmonic is the
difference of its native and PMOS halves' own, and their curvatures match only near ss_cold, where the
null is put for the THD yield (``doc/linearity.rst``, Second harmonic; ``doc/failures.rst``, Fast silicon
at -20 C). The case at 1.98 V is kept as own row thd_cold_fast in ``signoff/ratlaf.toml``, pending.

Hot at 1.62 V
-------------

The first fold could not be trimmed at 85 C and 1.62 V with either process. The cutoff reached only 2.14
MHz (ss) and 2.18 MHz (ff) at code 63, and the trim refused the part because fc^2 was too curved over codes
8 to 56 (fit residual 2.84 % at ss_hot_low against the 1.5 % guard).

The cause was the NMOS follower of the X stage, which left saturation at the high codes that a hot part
needs. Its drain sits the fold source's VSG less the common gate's VSG under VDD. The sources ran at gm/ID 8
at L 4, so their Vdsat reached 282 mV at code 63, and the common gate, deep in weak inversion, lost VSG faster
with temperature than the sources. The fold sources went to L 2 and gm/ID 13, with a common gate of W 64
and L 0.35, and the follower kept about 96 mV at rest at code 63 at ss_hot_low (see Headroom). The fold
sources have since gone to W 128 and the fold mirror to W 5 L 2, for the slow part with high capacitance at
85 C (Design failures); the results above are of that netlist.

The case is kept as the project's own row cutoff_hot_low in ``signoff/ratlaf.toml``. It trims the part with
the ss_cold and ff_hot corners moved to 85 C and 1.62 V, so the slow one also has res and cap high, which is
harder than ss_hot_low. In the run of the README's table it picks code 51 and reads 2.008 MHz (slow) and
code 20 with 2.017 MHz (fast). The slow, hot part with high capacitance is the one that comes closest to the
top of the DAC; its mismatch samples there trim to codes up to 60 (own row trim_yield_hot_low).

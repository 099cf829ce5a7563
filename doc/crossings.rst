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
     - 10.85
     - 10.44
     - 9.02
     - 9.78
   * - ``rx``: gm Rx at codes 0 and 63
     - 1.05, 0.87
     - 1.07, 0.90
     - 1.08, 0.89
     - 1.03, 0.86
   * - ``rx``: beta at code 63
     - 0.895
     - 0.889
     - 0.936
     - 0.952
   * - ``dac``: IB at codes 0, 32, 63 (uA)
     - 2.06, 4.90, 7.62
     - 2.10, 5.00, 7.78
     - 2.04, 4.85, 7.54
     - 2.13, 5.07, 7.88
   * - ``dac``: largest step error (% of a unit)
     - 1.47
     - 1.58
     - 1.42
     - 1.78
   * - ``vcmbuf``: phase margin (deg), REF - VCM (mV)
     - 67.7, -0.08
     - 67.0, 0.37
     - 65.4, -0.43
     - 68.2, 1.37
   * - ``tune``: span (%), step (%)
     - 34.3, 2.99
     - 31.9, 2.85
     - 40.0, 3.34
     - 35.6, 2.73
   * - ``tune``: cutoff at code 63 (MHz)
     - 2.14
     - 2.18
     - 3.19
     - 2.36
   * - ``trim``: code, cutoff (MHz), peaking (dB)
     - refused
     - refused
     - 16, 1.997, 0.67
     - 39, 2.020, 0.42

The DAC and the reference buffer work at every crossing. The crossings with res and cap against the
transistors trim and meet the cutoff, the 4 MHz attenuation and the peaking limits. ss_cold_rc_low steps by
3.34 % at the lowest codes, like ss_cold.

Hot at 1.62 V
-------------

At 85 C and 1.62 V the filter cannot be trimmed with either process. The cutoff reaches only 2.14 MHz
(ss) and 2.18 MHz (ff) at code 63, and the trim refuses the part because fc^2 is too curved over codes 8
to 56 (fit residual 2.84 % at ss_hot_low against the 1.5 % guard). The tuning span falls to 34.3 and
31.9 %.

The cause is the NMOS follower of the X stage. With the ``headroom`` bench's device list at code 56 (a
probe run that was not kept), every cell's native follower is out of saturation at ss_hot_low: -25 mV at
rest at code 63 and -69 mV in I1 with the THD tone, while the fold source next to it keeps about 95 mV.
At ss_cold the same pair reads 71 and 58 mV. The follower's drain sits the fold reference's VSG less the
common gate's VSG under VDD. The common gate runs in weak inversion (gm/ID 17) and the reference at
gm/ID 8, so the common gate's VSG falls faster with temperature and takes about 100 mV from the follower
between -20 and 85 C. On top of that, the hot corners need the highest codes, where both stacks carry the
most current. Moving VCM down to 0.975 V was tried on the crossing and did not make the part trimmable.

This crossing is listed in ``signoff/pending``. The mend is a common-gate bias that tracks the fold
source's Vdsat over temperature (a replica branch at the common gate's own current density), after which
this case becomes a row of the project's own.

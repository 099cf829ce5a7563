Linearity
=========

The THD row asks for -40 dB at a 100 mVpp output tone of 300 kHz. At that frequency every state of the ladder
sits close to VIN/2, so the X stages of the two lossy cells carry 50 mV peak (VIN - V2 in I1, vI3 - REF in
I4) and the TAs of the same cells see 50 mV peak at Z. The lossless cells see about a quarter of that. We
budget the distortion by mechanism on the cell alone, and the ``thd`` bench holds the whole filter to the
row.

Every figure below comes from ``signoff sim signoff/dvcccta.toml BENCH --corner C --samples 0 --at
code=N`` on the extracted ``dvcccta_core`` (``make layout``, capacitance only), with N the code that the
trim picks for the filter at that corner (24 at tt, 34 at ss_cold, 15 at ff_hot, from the ``trim`` bench of
the same run). The filter rows come from ``signoff run signoff/ratlaf.toml`` on the extracted core with the
DAC and buffer as schematics.

Shares at the trimmed code
--------------------------

.. list-table::
   :header-rows: 1

   * - Mechanism (bench, figure)
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - X stage, second harmonic of i(Z) (``lin_x``, ``x_hd2_db``)
     - -55 dB
     - -58.7
     - -41.4
     - -51.6
   * - X stage, third harmonic of i(Z) (``lin_x``, ``x_hd3_db``)
     - -52 dB
     - -65.5
     - -70.5
     - -65.2
   * - i(Z) as a whole, second harmonic (``lin_x``, ``hd2_db``)
     - none
     - -48.8
     - -38.8
     - -62.2
   * - TA, third harmonic of i(O) with 50 mV at Z (``lin_ta``, ``hd3_db``)
     - -55 dB
     - -57.8
     - -56.7
     - -58.6
   * - TA, second harmonic of i(O) (``lin_ta``, ``hd2_db``)
     - none
     - -48.7
     - -49.2
     - -48.3
   * - DVCC, second harmonic of XF - REF - (Y1 - Y2) (``lin_dvcc``, ``hd2_mv``)
     - 0.05 mV
     - 0.0013
     - 0.0045
     - 0.0012
   * - Saturation with the signal peaks (``headroom``, own row, ss_cold only)
     - 50 mV
     -
     - 61
     -
   * - Filter THD at VOUT (``thd``, row thd)
     - -46 dB (row -40)
     - -49.8
     - -44.9
     - -42.6

The third harmonic is under its budget everywhere. The TA pair at gm/ID 7.6 and L 2 took the third harmonic
of the first cut (-43.7 dB at VOUT) below the second, and the X stage's halves now run at one inversion
level (gm/ID about 11), which keeps the loop's own third harmonic at -65 to -70 dB.

Second harmonic
---------------

The second harmonic sets the THD at every corner, and it misses the -46 dB design budget at ss_cold and
ff_hot while it meets the row. Three mechanisms add up in it.

The X stage's halves are the native stack (three nfet_03v3_nvt of L 0.9) and a pfet_01v8_lvt. At a fixed
current density they track within 3 % in gm/ID, but the trimmed code moves from 16 at ff_hot to 35 at
ss_cold, and the two device types do not follow the bias alike. The PMOS width therefore has one null per
corner and code. We swept it (7.4, 8.4, 9.3 and 10.2 um) against the trimmed THD of the whole filter at the
three corners and took 8.6 um, where ss_cold and ff_hot read about the same. The cell's own figure at
ss_cold (-41.4 dB) is the price of that choice.

The TA's second harmonic comes from its tail. XMN_ib2 has only 0.27 V across it at tt, so its drain follows
half the Z swing and its current moves at the fundamental, which multiplies the pair's gm. An ideal tail
gave -57.5 dB on the same cell. A cascode does not fit under VCM at ss_cold.

The DVCC adds its error to XF (``xf_hd2_db`` of ``lin_x``, -50 to -54 dB relative to the X-stage current),
which is why i(Z) as a whole reads differently from the X stage's own share.

In the filter these shares partly cancel, and the trimmed THD keeps 4.9 dB to the row at ss_cold and 2.6 dB
at ff_hot. Widening the fold for the hot crossings (see Headroom) gave ss_cold 2 dB and cost ff_hot 1 dB.
The THD of the first cut was -34.2 dB at tt and -24.2 dB at ss_cold.

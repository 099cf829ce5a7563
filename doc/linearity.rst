Linearity
=========

The THD row asks for -40 dB at a 100 mVpp output tone of 300 kHz. At that frequency every state of the ladder
sits close to VIN/2, so the X stages of the two lossy cells carry 50 mV peak (VIN - V2 in I1, vI3 - REF in
I4) and the TAs of the same cells see 50 mV peak at Z. The lossless cells see about a quarter of that. We
budget the distortion by mechanism on the cell alone, and the ``thd`` bench holds the whole filter to the
row.

The shares and samples below were taken on the schematic of the cell re-sized for matching (see Mismatch),
before two later changes that the drawn core carries: the X stage's PMOS diode and follower went from W 8
to W 7.25, which puts the second harmonic's null at ss_cold, and the DVCC output stage went from L 0.5 to
L 0.75 (W 15) to take the supply out of the cells' offset (see Design failures). The filter's figures on the
drawn core are given in `On the drawn core`_ at the end. The shares at the trimmed code come from ``signoff sim
signoff/dvcccta.toml BENCH --corner C --samples 0 --schematic --at code=N``, with N the code that the
trim picks for the filter at that corner on the same schematic (27 at tt, 37 at ss_cold, 19 at ff_hot,
``trim`` bench). The filter rows come from ``signoff sim signoff/ratlaf.toml BENCH --corner C --samples 0
--schematic -j 3``, with the DAC and buffer as schematics too.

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
     - -61.6
     - -44.7
     - -48.3
   * - X stage, third harmonic of i(Z) (``lin_x``, ``x_hd3_db``)
     - -52 dB
     - -78.6
     - -60.7
     - -76.2
   * - i(Z) as a whole, second harmonic (``lin_x``, ``hd2_db``)
     - none
     - -64.2
     - -42.7
     - -51.8
   * - DVCC, second harmonic of XF against its fundamental (``lin_x``, ``xf_hd2_db``)
     - none
     - -57.1
     - -56.6
     - -57.9
   * - TA, third harmonic of i(O) with 50 mV at Z (``lin_ta``, ``hd3_db``)
     - -55 dB
     - -58.3
     - -57.1
     - -59.6
   * - TA, second harmonic of i(O) (``lin_ta``, ``hd2_db``)
     - none
     - -49.5
     - -49.9
     - -49.3
   * - DVCC, second harmonic of XF - REF - (Y1 - Y2) (``lin_dvcc``, ``hd2_mv``)
     - 0.05 mV
     - 0.0026
     - 0.0106
     - 0.0010
   * - Saturation with the signal peaks (``headroom``, own row, ss_cold only)
     - 50 mV
     -
     - 54.1
     -
   * - Filter THD at VOUT (``thd``, row thd)
     - -46 dB (row -40)
     - -48.6
     - -48.0
     - -43.4

The third harmonic is under its budget everywhere. The TA pair at gm/ID 7.6 and L 2 took the third harmonic
of the first cut (-43.7 dB at VOUT) below the second, and the X stage's halves now run at one inversion
level (gm/ID about 11), which keeps the loop's own third harmonic at -65 to -70 dB.

Second harmonic
---------------

The second harmonic sets the THD at every corner, and it misses the -46 dB design budget at ff_hot while it
meets the row. Three mechanisms add up in it.

The X stage's halves are the native stack (three nfet_03v3_nvt of L 0.9) and a pfet_01v8_lvt. At a fixed
current density they track within 3 % in gm/ID, but the trimmed code moves from 16 at ff_hot to 35 at
ss_cold, and the two device types do not follow the bias alike. The PMOS width therefore has one null per
corner and code. We swept it (7.4, 8.4, 9.3 and 10.2 um) against the trimmed THD of the whole filter at the
three corners and took 8.6 um, where ss_cold and ff_hot read about the same. Once the DVCC was re-sized,
ss_cold kept the largest spread under mismatch, so the null moved towards it. At 8 um the trimmed THD
reads -48.6, -48.0 and -43.4 dB at tt, ss_cold and ff_hot, and at 7.6 um it read -45.6, -53.1 and -41.7 dB
(``thd``, schematic). The cell's own figure at ss_cold (-44.7 dB) is the price of that choice.

The TA's second harmonic comes from its tail. XMN_ib2 has only 0.27 V across it at tt, so its drain follows
half the Z swing and its current moves at the fundamental, which multiplies the pair's gm. An ideal tail
gave -57.5 dB on the same cell. A cascode does not fit under VCM at ss_cold.

The DVCC adds its error to XF (``xf_hd2_db`` of ``lin_x``, -57 to -58 dB against the XF fundamental),
which is why i(Z) as a whole reads differently from the X stage's own share.

In the filter these shares partly cancel, and the trimmed THD keeps 8.0 dB to the row at ss_cold and 3.4 dB
at ff_hot. Widening the fold for the hot crossings (see Headroom) gave ss_cold 2 dB and cost ff_hot 1 dB.
The THD of the first cut was -34.2 dB at tt and -24.2 dB at ss_cold.


Mismatch
--------

Without mismatch the shares above hold the row at every corner, but the part has to yield: row thd_yield
asks for at least 38 of 40 fixed-seed samples within -40 dB at ss_cold. Under mismatch the second
harmonic grows from pieces that cancel only as well as they match, and the cell was re-sized for that.

How mismatch makes a second harmonic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DVCC's loop holds the currents of its two pairs equal and opposite. A pair's own VT offset only shifts
its input, so it moves XF by a constant and adds no harmonic. A constant current error does, and the
mirror load's mismatch is one: the loop has to supply it from the FB pair (XM_y1 and XM_xf), which then
works about an offset of dI/Gm, where its transconductance has curvature. XF picks up a second harmonic in
proportion to that offset and to the square of the pair's signal. The same offset also puts a DC current
of Vos/Rx through X, which moves the class-AB followers away from the null that the PMOS width sets.

In the X stage, Z takes the difference of the two followers' currents through the fold mirror
(XMN_fd/XMN_fz) and the bottom mirror (XMN_bot1/XMN_bot2). Each follower carries a large even-order
current of its own, so a gain error of either mirror leaves part of it in i(Z). A VT offset between a
follower and its diode unbalances the two halves' quiescent currents, which does the same.

Note that ``lin_x`` splits its 50 mV between Y1 and Y2, so each DVCC pair sees 25 mV. In I1 each pair sees
V2, about 50 mV, so the DVCC's share in the filter is about 12 dB above what ``lin_x`` shows. ``lin_dvcc``
holds Y2 on REF, its pairs see almost no differential signal, and it cannot show this mechanism at all: it
read 0.0009 to 0.0050 mV over 40 samples on the cell that failed the yield.

Finding each group's share
~~~~~~~~~~~~~~~~~~~~~~~~~~

We probed the sensitivities on a scratch copy of the core and of ``lin_x`` (not kept). Each MOS got a
voltage source in series with its gate, and one at a time was set to that device's Pelgrom sigma, A/sqrt(W
L) with the kit's constants of the continuous models (in mV um: nfet_01v8_lvt 5.456, pfet_01v8_lvt 10.89,
pfet_01v8 5.856, nfet_03v3_nvt 8.2). Each run gives the complex change of i(Z)'s second harmonic against its
fundamental, referred to the fundamental's phase. A group's share is the root sum of squares of its
devices' changes, and the sum over the groups is the rms spread about the nominal that the samples should
show. The probes ran at the trimmed codes' bias of the cell that failed (tt code 24, IB = ID = 4.261 uA;
ss_cold code 34, 5.036 uA, from the ``dac`` bench's files ``dac_24`` and ``dac_34`` on the schematic),
without mismatch, and the samples come from ``signoff sim signoff/dvcccta.toml lin_x --corner C --samples
40 --schematic -j 3 --at ibias=I --at idbias=I`` at the same bias. The re-sized cell was probed and sampled
at that bias as well, so the columns compare like with like.

Shares of i(Z)'s second harmonic in ``lin_x``, dB against the fundamental (rms of one sigma's change, each
group over all its devices):

.. list-table::
   :header-rows: 1

   * - Group (devices)
     - tt, before
     - ss_cold, before
     - tt, re-sized
     - ss_cold, re-sized
   * - DVCC mirror load (XMP_load1, XMP_load2)
     - -47.0
     - -47.5
     - -59.7
     - -58.2
   * - Fold mirror (XMN_fd, XMN_fz)
     - -61.1
     - -59.8
     - -62.9
     - -61.5
   * - Translinear diodes and followers (native stacks, XMP_diode, XMP_follow)
     - -65.4
     - -66.8
     - -66.0
     - -67.8
   * - X input branch bias (XMP_ib, XMP_ib1, XMP_ibref, XMN_ibstack, XMN_ibref, XMN_ib1)
     - -70.5
     - -72.7
     - -72.2
     - -74.8
   * - DVCC pairs (XM_y1, XM_xf, XM_y2, XM_ref)
     - -75.7
     - -81.8
     - -79.2
     - -76.1
   * - DVCC tails, output stage, zero device and ID bias
     - -79.3
     - -77.4
     - -81.4
     - -76.7
   * - Bottom mirror (XMN_bot1, XMN_bot2)
     - -81.2
     - -80.2
     - -80.9
     - -79.5
   * - Fold sources and common gate
     - -90.6
     - -89.9
     - -89.9
     - -89.7
   * - TA and its tail (i(Z) only, O is held)
     - -121.0
     - -111.5
     - -121.2
     - -111.4
   * - Sum of the groups
     - -46.7
     - -47.2
     - -57.1
     - -56.1
   * - Sampled rms spread about the nominal, 40 samples
     - -46.9
     - -47.4
     - -56.3
     - -54.3
   * - Nominal
     - -48.6
     - -38.9
     - -68.8
     - -43.3

The sums reproduce the sampled spread within 0.5 dB on the cell that failed and within 2 dB on the
re-sized one, where the larger DC offsets make the response less linear in the offsets. Before the re-size
the mirror load set the spread by 12 to 14 dB over the next group, and its share went through XF: the load alone
gave ``xf_hd2_db`` shares of -48.5 dB (tt) and -46.8 dB (ss_cold), against -71.1 and -74.3 dB now. Its
remaining share reaches i(Z) through the DC offset in X.

Over the same 40 samples ``lin_x`` reads:

.. list-table::
   :header-rows: 1

   * - Figure (40 samples)
     - tt, before
     - ss_cold, before
     - tt, re-sized
     - ss_cold, re-sized
   * - ``hd2_db``, least .. median .. most
     - -69.7 .. -47.6 .. -39.9
     - -53.0 .. -39.3 .. -34.7
     - -73.0 .. -60.1 .. -47.8
     - -65.1 .. -43.2 .. -39.1
   * - ``xf_hd2_db``
     - -67.2 .. -52.0 .. -42.0
     - -67.7 .. -50.0 .. -40.1
     - -59.8 .. -57.3 .. -54.5
     - -58.2 .. -56.6 .. -55.3
   * - ``x_hd2_db``
     - -73.0 .. -57.7 .. -50.9
     - -46.2 .. -42.0 .. -39.9
     - -75.1 .. -58.2 .. -45.7
     - -54.8 .. -45.3 .. -40.1

``lin_ta`` moved little, as its devices were not touched: its second harmonic read -52.8 to -47.1 dB (tt)
and -54.4 to -47.3 dB (ss_cold) before, and -51.3 to -47.0 and -52.4 to -47.1 dB after, its third -58.9 to
-55.2 dB throughout.

The re-size
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - Now
     - Why
   * - XM_y1, XM_xf, XM_y2, XM_ref
     - W 8 L 2, 5.2 uA, gm/ID 16, common tail
     - W 8 L 2, 15 uA, gm/ID 11, a source on each side
     - degeneration needs the current, Gm stays near the old pair's
   * - XR_dega, XR_degb (res_high_po)
     - none
     - W 0.35 L 10, about 10 kOhm between each pair's sources
     - the range about twice as wide, the curvature down as its cube
   * - XMN_taila1/a2, XMN_tailb1/b2
     - XMN_taila/b, W 32 L 2 (2 ID each)
     - W 48 L 2 each (3 ID each)
     - 40 uA more a cell at code 32
   * - XMP_load1, XMP_load2
     - W 2.1 L 0.5, 10 uA, sigma 10.6 mV
     - W 6.3 L 0.5, 30 uA, sigma 6.1 mV
     - carries the new pair current at the output stage's density
   * - XC_comp
     - 8 x 8 um (about 140 fF)
     - 7 x 7 um (about 110 fF)
     - takes back the DVCC's lag at 2 MHz
   * - XMN_fd, XMN_fz
     - W 2 L 2, sigma 2.7 mV
     - W 2.5 L 2.5, sigma 2.2 mV
     - as much area as keeps the mirror poles within 10 %
   * - XMP_diode, XMP_follow
     - W 8.6 L 1
     - W 8 L 1
     - null of the X stage nearer ss_cold

The table is the re-sizing for the THD yield at ss_cold. Later the PMOS half went to W 7.25, and for the room
at 85 C and 1.62 V the fold mirror went to W 5 L 2 and the fold sources to W 128 (see Design failures).

The bottom mirror stays at W 2 L 2, as its share is about 20 dB under the fold mirror's. Its pole sets the limit
of the fold mirror: the ``mirrors`` cell bench reads both mirrors' poles at codes 0, 32 and 63, and at W 2.5
L 2.5 the two stay within 1.006, 1.041 and 1.030 of each other at tt, ss_cold and ff_hot, with the lowest
pole 109.5 MHz (ff_hot, code 0). Larger fold devices would drop the fold pole under the bottom mirror's by
more than 10 %. The fold mirror of today, W 5 L 2 for its Vdsat at 85 C, reads ratios of 1.04, 1.09 and 1.16
(tt, ss_cold, ff_hot, the worst of codes 0, 32 and 63) and a lowest pole of 101.6 MHz (ff_hot,
code 0), on the schematic (``signoff sim signoff/dvcccta.toml mirrors --schematic``): over the 1.10 in the
table below at ff_hot, whose figures are of the W 2.5 L 2.5 mirror. The load could not go to L 1: the output stage and the zero device's replica must keep its
density and length, and with them the loop margin fell to 38 to 48 degrees (see Design failures).

The loop and its lag were checked at every corner on the schematic (``signoff sim signoff/dvcccta.toml
xloop phase --corner C --samples 0 --schematic -j 3``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Cell loop margin, worst of codes 0 and 63 (``xloop``, row cell_xloop_pm)
     - 60 deg
     - 78.1
     - 85.3
     - 72.0
   * - Loop margin in the filter (``xloop`` of ``signoff/ratlaf.toml``, row xloop_pm)
     - 60 deg
     - 76.7
     - 85.1
     - 70.4
   * - DVCC lag from Y1 to XF at 2 MHz, code 32 (``phase``, ``dvcc_lag_deg``)
     - 1.5 deg
     - 1.15
     - 1.32
     - 1.08
   * - The same at code 0 and code 63
     -
     - 1.50, 1.02
     - 1.70, 1.22
     - 1.45, 0.93
   * - Lowest Z mirror pole, codes 0 to 63 (``mirrors``)
     - 100 MHz
     - 112.2
     - 109.8
     - 109.5
   * - Z mirror poles, larger over smaller (``mirrors``, ``pole_ratio``)
     - 1.10
     - 1.006
     - 1.041
     - 1.030

On the cell that failed the yield the same schematic benches read 81.3, 84.4 and 77.6 degrees of cell loop
margin and a DVCC lag of 1.33, 1.46 and 1.28 degrees at code 32 (2.44, 2.73 and 2.32 at code 0).

In the filter
~~~~~~~~~~~~~

``signoff sim signoff/ratlaf.toml thd --corner ss_cold --samples 40 --schematic -j 3``, the same 40 seeds:

.. list-table::
   :header-rows: 1

   * - Cell
     - Nominal (code)
     - Least
     - Median
     - Most
     - Within -40 dB
   * - Before the re-size
     - -45.3 (35)
     - -57.1
     - -39.8
     - -27.9
     - 19 of 40
   * - Re-sized
     - -48.0 (37)
     - -55.0
     - -47.8
     - -39.4
     - 38 of 40

The two samples still outside (-39.37 dB, seed 18, and -39.89 dB, seed 23) were taken apart on copies of
their own decks (not kept): each device's drawn VT mismatch was read back from the model and cancelled by
its gate source, one group at a time in all four cells, with every other draw left as it was.

.. list-table::
   :header-rows: 1

   * - Mismatch removed from
     - Seed 18
     - Seed 23
   * - nothing (as drawn)
     - -39.37
     - -39.89
   * - DVCC mirror load
     - -40.88
     - -43.20
   * - Translinear diodes and followers
     - -39.64
     - -41.50
   * - Fold mirror
     - -39.61
     - -40.40
   * - Reference buffer (vcm_buf)
     - -44.65
     - -41.58
   * - Bias DAC
     - -39.37
     - -41.79
   * - Every core device
     - -42.01
     - -44.46
   * - Everything
     - -50.93
     - -46.83

In both, the largest share of the core is the mirror load's, through the DC offset that it leaves at X,
and the reference buffer's offset (REF against VIN's VCM) moves the ladder's DC states and does the same
to every X stage. The yield row therefore holds with no sample to spare on the schematic.

What the re-size costs
~~~~~~~~~~~~~~~~~~~~~~

The pair current adds 40 uA a cell at code 32: the supply current reads 0.773 mA at tt (row 0.9 mA),
against 0.615 mA before. The output noise reads 184.6, 174.4 and 204.4 uVrms at tt, ss_cold and ff_hot
against 162.4, 139.3 and 192.5 before (row 250 uVrms, design budget 200). At ff_hot the DVCC gives 41 %
of the output noise power, most of it from the loads at their larger current (see Design failures). The load's larger current
mismatch raises the DVCC's offset, and the output offset sigma at tt and code 32 (``offset``, 40 samples,
schematic) went from 10.6 to 15.9 mV (stretch row, 8 mV, missed before and after). The saturation margin
is 54.1 mV at ss_cold (own row headroom, 50 mV), at I1's XMN_zbias under the two tones. Every figure of this
paragraph comes from ``signoff sim signoff/ratlaf.toml BENCH --corner C --samples 0 --schematic -j 3``
unless it names its samples.

On the drawn core
-----------------

The core as drawn carries the X stage's PMOS at W 7.25 and the DVCC output stage at L 0.75. The filter
figures below come from the signoff run of 0764afe (``signoff run signoff/ratlaf.toml``, extracted core),
and the cell figures from ``signoff sim signoff/dvcccta.toml lin_x --corner C --at code=N --samples 0`` on
the same extraction at the codes that the trim picked there (26 at tt, 36 at ss_cold, 19 at ff_hot).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Filter THD at VOUT (``thd``, row thd, at most -40 dB)
     - -50.3
     - -49.1
     - -45.4
   * - i(Z) second harmonic (``lin_x``, ``hd2_db``)
     - -45.8
     - -67.1
     - -42.9
   * - X stage's own second harmonic (``x_hd2_db``)
     - -43.8
     - -60.9
     - -41.5
   * - DVCC's second harmonic at XF (``xf_hd2_db``)
     - -57.5
     - -57.5
     - -58.1
   * - i(Z) third harmonic (``hd3_db``)
     - -80.1
     - -58.9
     - -80.8

The null now sits at ss_cold, so the cell's second harmonic is largest at tt and ff_hot, where the filter
still keeps 10.3 and 5.4 dB to the row. At fast silicon and -20 C it is larger still: ``lin_x`` reads x_hd2_db
-34.7 dB at ff, -20 C and code 8 (extracted, ``signoff sim signoff/dvcccta.toml lin_x --corner ff_hot --at
temp=-20 --at code=8`` on the tree of 51ab88c), and the trimmed filter -36.34 dB there, which misses the
row (own row thd_cold_fast, pending; the attempts are in Design failures, Fast silicon at -20 C). Over the 40 samples of row thd_yield at ss_cold the THD runs from
-61.0 to -39.3 dB with a median of -47.6 dB, and 39 samples lie within -40 dB (0.975 against 0.95). The one
outside is seed 27, and seeds 31 and 34 follow at -40.1 and -41.2 dB, so the row holds with one sample to
spare.

An operating point of seed 27's deck shows why. Its four cells carry equivalent offsets of -21.6, +14.0,
-24.4 and +21.4 mV (I1 to I4), and vI1 sits 44 mV under REF, which asks I1's X stage for a DC current of
the order of its rest current. The offsets come mostly from the DVCC mirror load (see Mismatch). Now that the
output stage has its own length, the load can grow without the output stage, which is the next step for
more margin.

.. include:: thd_yield.rst

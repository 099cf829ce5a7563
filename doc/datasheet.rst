Ratlaf datasheet
================

Ratlaf is the I/Q channel-select filter of a low-power zero-IF receiver, a hard macro on SKY130. Each of its
two paths is a fourth-order Butterworth low-pass with a trimmed 2.0 MHz cutoff and -6 dB of passband gain,
built as a leapfrog simulation of the doubly terminated LC ladder from four DVCCCTA integrators on grounded
MIM capacitors. A 6-bit code sets the bias of all eight cells through one DAC, and the production trim
procedure picks the code from the I path's response at three codes. Each path has its own reference buffer.

Sources of the figures
----------------------

Every figure below names where it comes from:

- **extracted**: the filter simulated with the DVCCCTA core as its drawn layout, extracted with capacitance
  (``make layout``), and the bias DAC and reference buffer as schematics; the part trimmed by the
  production procedure at each corner. These are the rows of ``signoff run signoff/ratlaf.toml``.
- **model**: the Python model of ``ratlaf/model.py``, its parameters read from the cell benches on the
  extracted core at the same corner and at the trimmed code's bias (the ``model`` bench), or from the
  long records of ``make records``.

The electrical characteristics come from the signoff run of the I/Q macro on a clean clone of c11c6f9
(``.ci/run``, 2026-12-25), whose netlists are those of 7f9755c; its figures equal that tree's run, with
own row thd_cold_fast added. The model's table and the curves drawn from the run come from the signoff run
on a clean clone of 7f9755c (``.ci/run``, 2026-12-25). The long records of the model say
which run they read. signoff's table labels the filter rows "schematic" because the DAC and the buffer are
not drawn; the netlists of the run carry the core's extraction.

Block diagram
-------------

::

   VCM ──┬─► vcm_buf (I) ──► REFI ──► every X and reference input of the I ladder
         └─► vcm_buf (Q) ──► REFQ ──► the same for the Q ladder
   IREF ─┐
   D[5:0]┴─► bias_dac ──► IB/ID 1..4 of I, IB/ID 1..4 of Q (scaled by the code), IBUFI, IBUFQ (fixed)

   VINI ─► I ladder ─► VOUTI        VINQ ─► Q ladder ─► VOUTQ

Each ladder is the same leapfrog of four integrators, on its own REF:

::

           +---------- V2 <-----------+   +---- VOUT <---------+
           v                          |   v                    |
   VIN -->[Y1 Y2] I1 --> vI1 -->[Y1 Y2] I2 --> V2 -->[Y1 Y2] I3 --> vI3 -->[Y1 Y2=REF] I4 --> VOUT
          lossy C1              lossless C2          lossless C3    |      lossy C4
                       ^                                             |
                       +------------------ vI3 <---------------------+

Each integrator's X is on REF and its Z on its capacitor. In the two lossy ones O is tied to Z, and in the
two lossless ones, which have no use for their transconductor, O is tied to VDD. The cell's
X resistance Rx (a class-AB translinear loop) and its Z-to-O transconductance gm take one bias current
through a fixed mirror ratio, so their product stays near one while the code moves the bias.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Use
   * - VINI, VINQ
     - in
     - the mixer's I and Q outputs at VCM; characterised from a 1 kOhm source, the quiet input at VCM
       through 1 kOhm
   * - VOUTI, VOUTQ
     - out
     - filtered signals at VCM; each drives a gate of up to 0.2 pF, no resistive load
   * - VCM
     - in
     - common-mode reference, 1.015 V at every supply; a gate input, characterised behind 10 kOhm
   * - IREF
     - in
     - 10 uA into the pin
   * - D0..D5
     - in
     - trim code of both paths, static CMOS levels, D5 the most significant bit
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -20 to 85 C
   * - Corners characterised
     - tt (1.8 V, 27 C); ss_cold (ss, 1.62 V, -20 C, res and cap high); ff_hot (ff, 1.98 V, 85 C, res and
       cap low); and the four crossings of ``make crossings`` (``doc/crossings.rst``)
   * - Input level
     - 200 mVpp at VIN for THD (100 mVpp out); 100 mVpp at 300 kHz plus 100 mVpp at 8 MHz for the tones
   * - Trim
     - once at test, at the part's own temperature and supply; the code is held in the receiver's registers

Electrical characteristics
--------------------------

Every row is read on the I path of the macro with the Q path present and its input at VCM, trimmed at each
corner, on the extracted core. Sampled rows give the share or sigma of 40 fixed-seed mismatch runs at one
corner. The drift row gives -20 C and then 85 C. The
table is written by ``python3 doc/characteristics.py`` from the run's ``values.csv``.

.. include:: ds_characteristics.rst

Model against the transistors
-----------------------------

The model bench trims the part, simulates its response and noise at the picked code, reads the DAC's
currents at that code from the top, runs the cell benches ``rx``, ``ports`` and ``noise`` of
``benches/cell/`` on the extracted core at those currents, the reference buffer's port bench and the DAC's
noise bench, and solves the leapfrog with them. Each figure stands beside the transistors' at the same corner
and code, on the I path of the macro (the clean-clone run of 7f9755c):

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - Figure
     - tt, extracted
     - tt, model
     - ss_cold, extracted
     - ss_cold, model
     - ff_hot, extracted
     - ff_hot, model
   * - Code
     - 24
     - 24
     - 32
     - 32
     - 16
     - 16
   * - Cutoff, MHz
     - 2.0042
     - 1.9957
     - 2.0192
     - 2.0155
     - 1.9918
     - 1.9798
   * - Cutoff error (row model_cutoff, at most 3 %)
     -
     - 0.42 %
     -
     - 0.18 %
     -
     - 0.60 %
   * - Gain at 100 kHz, dB
     - -6.032
     - -6.051
     - -6.046
     - -6.065
     - -6.011
     - -6.038
   * - Peaking, dB
     - 0.634
     - 0.647
     - 0.468
     - 0.488
     - 0.881
     - 0.894
   * - Attenuation at 4 MHz, dB
     - 26.82
     - 27.38
     - 26.20
     - 26.66
     - 27.48
     - 28.20
   * - Output noise, 1 kHz to 4 MHz, uVrms
     - 200.6
     - 200.1
     - 189.0
     - 188.5
     - 223.2
     - 222.7
   * - Output offset from the cells' rest currents, mV
     -
     - -1.77
     -
     - -1.15
     -
     - -1.43
   * - gm Rx / (alpha beta) (row termination)
     -
     - 1.000
     -
     - 1.002
     -
     - 0.998

The model solves six nodes (the VIN pin, the four states and REF) at each frequency. Each cell is
G(s) = alpha beta / Rx / (1 + s tau) from Y1 - Y2 into Z, with tau from the lag of i(Z) at 2 MHz, the
transconductor gm(s) with its own lag, the X current drawn from REF, the Z and O port admittances as the ports
bench reads them over frequency, the Y gates' capacitance at 2 MHz, the rest currents, and the noise densities
at Z, lossless and lossy. The top adds the kit's capacitor branches (MIM and lead resistor, read at the
corner), the wire loads, REF's output impedance (R + sL at 2 MHz) and noise, the DAC's noise through each
cell's response to its bias, the 1 kOhm source and the 0.2 pF load.

The offset row comes from the cells' rest currents in the model. On the transistors the noise bench reads
-1.77, -1.16 and -1.42 mV at the same codes (row offset_nominal).

Typical curves
--------------

The response, the cutoff against the code and the noise come from the clean-clone run of 7f9755c. The THD,
peaking and drift curves are the model's records of ``make records`` on the run of 0764afe, the I-path
filter alone with the earlier reference buffer and the binary DAC, beside that run's transistor figures;
they were not drawn again for the macro.

Response at the three corners, trimmed, against the ideal Butterworth of the same cutoff and gain (extracted,
model bench):

.. image:: ds_response.png

Cutoff against the code (extracted, tune bench, all 64 codes; the step at code 32 is the MSB's extra unit and a
half):

.. image:: ds_tune.png

THD against the output level at 300 kHz (model, ``make records``, with the transistors' THD row at 100 mVpp
as circles). The model drives each extracted cell's Y1, Y2 and Z (O tied to Z in the lossy cells, to VDD
in the lossless ones) with the waveforms that its linear solution places there, reads the harmonics of the
current that each cell gives its node in a transient, and passes them through the ladder at their own
frequencies:

.. image:: ds_thd.png

At 100 mVpp the model reads -50.9, -48.4 and -45.8 dB against the transistors' -50.3, -49.1 and -45.4 dB
(tt, ss_cold, ff_hot; row thd), and the second harmonic leads at every corner. Above about 250 mVpp the
states reach the cells' limits and the part compresses. The model reads each cell's harmonics with the linear
solution's waveforms in a single pass, so its curve is not to be read above 250 mVpp.

Output noise density (extracted, model bench, solid; model, dashed):

.. image:: ds_noise.png

Peaking at ss_cold: the 40 trimmed transistor runs of row peaking_yield against the model over sampled parts
(``make records``):

.. image:: ds_peaking.png

Both sets put every part within 1 dB: the model's 40 sampled parts read 0.442 dB of peaking on average with a
spread (one sigma) of 0.072 dB, from 0.26 to 0.61 dB; the 40 transistor runs read 0.423 dB, 0.076 dB, from
0.26 to 0.59 dB. A normal tail puts 1 dB 7.7 sigma (model) and 7.6 sigma (transistors) above the mean, so
both predict a share of one. The means agree within 0.02 dB and the spreads within 0.004 dB. The model's
parts are drawn apart from the transistor runs: for part p the DAC and top take mismatch seed 5000 + p, and
cell k seed 10000 + 4p + k, each cell's benches run at its own DAC currents at the ss_cold trimmed code 36
(the transistor runs trim to codes 30 to 43). Its capacitors, lead resistors and REF stay nominal, and its
parts are not trimmed; peaking does not move when all four cells scale together. The cells' Rx differ by
7.9 % on average within a part (largest 20.1 %).

Cutoff over temperature after one trim at 27 C (model, ``make records``; the drift bench's transistor
runs at -20 and 85 C as circles):

.. image:: ds_drift.png

The model trims nothing here: it takes the code that the drift bench's 27 C trim picked at each corner (26,
45 and 14), runs the cell benches, the DAC's operating point, REF and the passives at each temperature, and
solves the ladder. It reads 2.146 and 1.847 MHz at -20 and 85 C at tt against the transistors' 2.155 and
1.855 MHz, and stays within 0.7 % of them at every corner and both ends. The cutoff falls by about 0.14 %
a degree, because the cells' Rx rises with temperature while the code holds the bias current.

The drawn DVCCCTA core (12676 um2, DRC clean in the kit's KLayout deck and in Magic, LVS matched):

.. image:: dvcccta_layout.png

I/Q image rejection
-------------------

In the I/Q macro two identical ladders (I and Q) sit side by side, each on its own reference buffer, and one
DAC biases both at the one code that the trim picks on the I path. A receiver that combines the two paths
rejects the image by |1 + r|^2 / |1 - r|^2, where r = H_Q / H_I = g exp(j phi) is the ratio of the two
paths' responses from VIN to VOUT. For example, a gain error g = 1.1 alone gives 26.4 dB, and a phase error of
2 degrees alone gives cot^2(1 deg), 35.2 dB. The figure is the least image rejection from 100 kHz to 1.5 MHz.
Its budget is at least 20 dB in 38 of 40 mismatch samples at ss_cold (own row iq_yield), with 30 dB as a
stretch (iq_irr). The trim bench reads it on each of its 40 samples of the whole macro, trimmed on the I path.

The model predicts the match from the same cell benches as the peaking yield. A sampled part takes one DAC
draw, and both ladders read their eight cell currents from that one operating point, so whatever the DAC moves
on every output together (the code's scale and the reference diode's mismatch) scales both paths alike and
cancels in r. What is left is each DAC output's own error and the cells' own mismatch. Each of the eight
cells (four on I, four on Q) runs the ``rx`` and ``ports`` cell benches from its own mismatch seed at its own
DAC currents, so its Rx, alpha, beta, gm, lag and port admittances are its own. Each path's REF is the nominal top's, and
so are the capacitors, lead resistors and wire loads: the MIM capacitors' mismatch between the paths is not
in the model. The model solves both ladders, takes the least image rejection over the band and records both
cutoffs. Part p draws its DAC at seed 6000 + p and its cell k (1 to 4 on I, 5 to 8 on Q) at
20000 + 8p + k, at the ss_cold trimmed code of the signoff run, and the parts are not trimmed. A 2 %
gain error in one lossy cell of the Q path reads 43.3 dB in the model with ideal cells, close to the 0.69 per
unit gain error of the ideal leapfrog. The architecture's estimate from the cells' Rx spread (about 4 % a
cell) puts 20 dB at about 95 % of parts and 25 dB at about 74 %.

The model's 40 parts are the record ``iq`` of ``make records`` on the clean-clone run of 7f9755c
(``python3 -m ratlaf.records --run`` on that run's folder), and the transistor runs are the 40 trimmed samples
of the trim bench at ss_cold in the same run. The transistors put 35 of 40 at 20 dB or more (least 16.4 dB,
median 26.5 dB) and 13 at 30 dB; the model puts 37 of 40 at 20 dB and 17 at 30 dB (least 18.7 dB, median
27.8 dB). Both miss the row's 38 of 40, and the row stays pending. The model's parts are not trimmed and
leave the capacitors' mismatch out. Earlier netlists of the macro read 40, 39 and 37 of 40 on their own
samples, so the design sits at about the row's yield; the failing parts have the two paths' cutoffs 6 to
10 % apart, which a code per path would take down to a fraction of a code step.

.. image:: ds_iq.png

.. include:: ds_iq_table.rst

Trim procedure
--------------

The tester measures the gain from VIN to VOUT at three codes and hands the table to
``python3 -m ratlaf.trim table.csv``:

1. Set the code to 8, 32 and 56 in turn (D5 the most significant bit).
2. At each code, measure the gain in dB from VIN to VOUT at 101 frequencies from 100 kHz to 10 MHz, 50 points
   a decade (100 kHz times 10^(k/50), k = 0..100), every code on the same grid.
3. Write one CSV table: a header line ``code,freq_hz,gain_db``, then one line a point. Lines starting with
   ``#`` are skipped.
4. The trim finds each cutoff 3.01 dB under the gain at 100 kHz, fits fc^2 = A u + B through the three
   cutoffs, where u is the DAC's switched units at the code (the code, plus one and a half from code 32 up,
   since the MSB carries 34.5 units), and picks the code whose u lies nearest ((2.0 MHz)^2 - B) / A.
5. At each read code it also takes three figures of the curve's shape: the gain at 100 kHz, the gain at half
   the cutoff over it, and the attenuation at twice the cutoff. Each figure is carried to the picked code
   on the parabola through the three codes and held to what this filter produces there (below). The trim
   prints each cutoff, the fit residual, the three figures and the code; set that code.

The windows come from 293 simulated tables of the trim bench on the extracted core. There are 40
fixed-seed mismatch samples and the nominal part at each of the three corners, at ss and ff trimmed at
27 C (the drift bench's trim temperature, where ff reads the lowest gains), at ff at 27 C and 1.62 V and at
ss at 85 C and 1.62 V, then the three corners at 85 C and 1.62 V and the four crossings. The runs are listed
in ``tests/cases/collect_trim_tables.py``, and ``make trim-tables`` repeats them.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure at the picked code
     - Nominal parts and crossings
     - All 293 tables
     - Window
   * - Passband gain at 100 kHz (dB)
     - -6.46 to -5.42
     - -6.98 to -5.12
     - -7.32 to -5.07
   * - Gain at half the cutoff over the passband (dB)
     - 0.15 to 0.48
     - 0.10 to 0.54
     - -0.2 to 0.8
   * - Attenuation at twice the cutoff (dB)
     - 26.5 to 27.6
     - 25.6 to 28.2
     - 24.0 to 28.6

The gain spreads over 1.9 dB across the conditions of the trim and the samples (0.35 dB rms), and it is
highest in the slow part at 85 C and 1.62 V, whose termination falls at the high codes that it trims
to. A gain column offset by 1 dB reads -5.02 dB (case ``gain_offset_1db``), only 0.10 dB above the highest
sample, so the window's top stands halfway between the two. Its bottom leaves 0.34 dB under the lowest
sample (ff at 27 C and 1.62 V). A 1 dB offset on a part whose gain lies under -6.1 dB is not refused by the
passband alone.

A gain column scaled by 1.2 (a tester that reads the wrong range, for example) reads 29.8 dB or more at
twice the cutoff in every one of the 293 tables. Scaled by 1/1.2 all but four read under 24.0 dB; those
four, slow samples at 85 C and one at ff_hot, read 24.09 to 24.17 dB, and their passband gain of -4.97 dB
or more puts them outside the passband window. The trim refuses all 586 scaled tables. An ideal
Butterworth reads -0.02 dB at half the cutoff and 24.1 dB at twice it and passes. Scaled by 1.2 it reads
-7.22 dB and 27.6 dB, inside this filter's spread, so the trim cannot tell it from a real part. Whenever the
DVCCCTA is re-sized, ``make trim-tables`` reads the new cell's tables and prints these ranges again, and the
windows are checked against them. The table above is of the collection for the fold re-sized for 85 C, the
3 % smaller capacitors and the 34.5-unit MSB, in which the fit's residual reaches 1.89 % (ss at 85 C and
1.62 V, sample 36), under the 2.5 % guard.

The trim refuses the table, with the reason, and the part fails when:

- the file is missing, is a folder or is not text (one line naming the file);
- the table is empty, or its header is not ``code,freq_hz,gain_db``;
- a line has other than three fields, a field is not a number, NaN or infinite, or a code is not whole;
- a code and frequency are repeated;
- a code of 8, 32, 56 is missing, or another code is present;
- a code's frequencies are not sorted, its points are fewer or more than the grid's 101 (a dropout), or its
  frequencies differ from the grid by more than 1 ppm (scaled or shifted);
- a code has no point 3.01 dB under its 100 kHz gain;
- the fitted slope A is not positive, or the cutoff does not rise from code 8 to 32 to 56 (codes swapped);
- the fit residual is above 2.5 % of the cutoff (a garbled curve);
- the code falls outside 0..63;
- twice a read code's cutoff lies beyond the grid's 10 MHz;
- a shape figure at the picked code falls outside its window (a gain column scaled or offset, a curve of
  another order, a bump or a dip in the passband).

Limits
------

Rows of the specification that the part does not meet, and design budgets of the architecture that it
misses while its rows hold:

- **Supply rejection (own row psrr), missed.** 19.4, 18.5 and 19.1 dB against 30 dB. The reference buffer's
  share is down to -38.6, -37.6 and -39.1 dB (own row ref_supply); the cells' bias branch, the DVCC output
  stage and the DAC outputs carry the rest. The attempts are in ``doc/failures.rst``.
- **Image rejection (own row iq_yield), missed.** 35 of 40 samples at 20 dB against 38 (the least 16.4 dB,
  median 26.5 dB). One code serves both paths, and the cells' own mismatch puts the Q path's cutoff up to
  10 % from the I path's. A code per path is the recorded fallback.
- **THD at 85 C and 1.62 V (own row thd_yield_hot_low), missed.** 18 of 20 mismatch samples within -40 dB
  at ss with res and cap high (the worst -38.2 dB), against 19. The nominal part's stacks keep 71.5 mV with
  the THD tone there, and the failing samples' second harmonic comes from their mismatch. Three attempts on
  the fold and its bias are in ``doc/failures.rst``. The trim accepts all 20 samples within 1.92 to
  2.08 MHz there (own row trim_yield_hot_low, met).
- **THD at fast silicon and -20 C (own row thd_cold_fast), missed.** -36.34 dB at code 8 at ff with res and
  cap low, 1.98 V and -20 C (thd bench, extracted core, no mismatch, the clean-clone run of c11c6f9), and
  -38.49 dB at code 11 at 1.62 V (``signoff sim`` of the same netlists), against -40 dB. The X stage's
  second harmonic is the difference of its native and PMOS halves' own, and their curvatures match only near
  ss_cold, where the null is put for the THD yield. Three attempts are in ``doc/failures.rst`` (Fast silicon
  at -20 C). The best, the PMOS wells on vtop at W 5.4, read -41.89 dB there but 34 of 40 samples at ss_cold
  within -40 dB and a tuning span of 33.05 % at ff_hot, so it was not kept.
- **Saturation margin at 85 C and 1.62 V (own row headroom_hot_low), missed.** 20.5 mV against 50 mV, at
  I1's PMOS follower over the bottom mirror's diode under the two tones (code 51); the THD tone leaves
  71.5 mV and code 63 at rest 97.4 mV.
- **Output offset sigma (stretch row offset_sigma), missed.** 16.9 mV over 40 mismatch runs at typical and
  code 32 (the I path alone on the shared DAC), against 8 mV. The trim does not correct offset. Stretch rows
  gate nothing.
- **Cutoff drift (stretch row drift), met**: at most 9.1 % after one trim at 27 C.
- **THD yield (own row thd_yield), met**: 39 of 40 samples at ss_cold (the I path alone on the shared DAC),
  the other at -37.3 dB.
- **Crossings**: the tuning span reads 34.9 % at ff_hot_low and at ff_hot_rc_high, and REF 30.3 and
  30.0 Ohm at 12 MHz at ss_hot_low and ff_hot_low (``doc/crossings.rst``, the tree of 7f9755c). The rows
  hold them at the three corners only.
- **Buffer gain margin**: the buffer's loop has 6.6, 6.2 and 7.2 dB of gain margin where its phase crosses
  -180 degrees, at 20 to 22 MHz (tt, ss_cold, ff_hot), from the second stage's local loop through the
  cascode. These come from the ``vcmbuf`` bench's loop data of the clean-clone run of 1791ee1, read by a
  short script outside the project (the buffer has not changed since); no row holds the gain margin.
- **Integrator excess phase** 4.1 to 4.3 degrees at 2 MHz and code 32 on the drawn cell (``phase`` cell bench,
  extracted, ``signoff sim signoff/dvcccta.toml phase`` on the tree of 7f9755c), against the architecture's
  2 degrees; the lead resistors in series with the capacitors take back about 1.2 degrees, and the peaking
  rows hold. The DVCC's own share reads 1.65, 1.84 and 1.50 degrees (tt, ss_cold, ff_hot) against its
  allowance of 1.5 degrees, since the output stage went to L 0.75.
- **X stage second harmonic** -46.3, -70.8 and -44.0 dB at code 32's bias (``lin_x`` cell bench, extracted,
  tt, ss_cold, ff_hot, the same tree), against the architecture's -55 dB; the null sits near ss_cold for the
  THD yield, and the THD row holds with 4.9 dB to spare at ff_hot.
- **gm Rx over the codes** 1.07 at code 0, 0.94 at code 32 and 0.89 at code 63 (tt, ``rx`` cell bench,
  extracted, the same tree), against 6 % of one; at the trimmed codes gm Rx / (alpha beta) holds within
  0.3 % (own row termination). At 85 C and 1.62 V the slow part trims high, where gm Rx is lowest, and its
  passband gain reads up to 0.9 dB above -6 dB (trim windows above).
- **DAC step at the MSB**: the MSB's half-width unit carries about 0.39 of a unit where the trim counts 0.5
  (step error 10.9 % of a unit, ``dac`` bench at tt); above code 31 the cutoff sits about 0.1 % off the
  trim's law, well inside its guard.
- **Area**: 12676 um2 for the drawn core against a target of about 6000 um2.
- **Noise from the DAC**: the DAC's shared noise reaches every Z through the fold's two paths, which stop
  cancelling above about 30 kHz; it gives about a quarter of the output noise power at 500 kHz (tt). The noise
  row holds at every corner.

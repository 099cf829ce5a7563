Ratlaf datasheet
================

Ratlaf is the channel-select low-pass filter of the I path of a low-power zero-IF receiver, a hard macro on
SKY130. It is a fourth-order Butterworth with a trimmed 2.0 MHz cutoff and -6 dB of passband gain, built as a
leapfrog simulation of the doubly terminated LC ladder from four DVCCCTA integrators on grounded MIM
capacitors. A 6-bit code sets the bias of all four cells, and the production trim procedure picks the code
from the response at three codes.

Sources of the figures
----------------------

Every figure below names where it comes from:

- **extracted**: the filter simulated with the DVCCCTA core as its drawn layout, extracted with capacitance
  (``make layout``), and the bias DAC and reference buffer as schematics; the part trimmed by the
  production procedure at each corner. These are the rows of ``signoff run signoff/ratlaf.toml``.
- **model**: the Python model of ``ratlaf/model.py``, its parameters read from the cell benches on the
  extracted core at the same corner and at the trimmed code's bias (the ``model`` bench), or from the
  long records of ``make records``.

All figures come from RUN_NAME (``make signoff``), and the records and curves from ``make records`` and
``make datasheet`` on that run. signoff's table labels the filter rows "schematic" because the DAC and the
buffer are not drawn; the netlists of the run carry the core's extraction.

Block diagram
-------------

::

              VCM --> vcm_buf --> REF (signal ground: every X and every reference input)
   IREF --+
   D[5:0] +--> bias_dac --> IB1..IB4, ID1..ID4 (scaled by the code), IBUF (fixed)

           +---------- V2 <-----------+   +---- VOUT <---------+
           v                          |   v                    |
   VIN -->[Y1 Y2] I1 --> vI1 -->[Y1 Y2] I2 --> V2 -->[Y1 Y2] I3 --> vI3 -->[Y1 Y2=REF] I4 --> VOUT
          lossy C1              lossless C2          lossless C3    |      lossy C4
                       ^                                             |
                       +------------------ vI3 <---------------------+

Each integrator's X is on REF and its Z on its capacitor; in the two lossy ones O is tied to Z. The cell's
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
   * - VIN
     - in
     - signal at VCM from the mixer; characterised from a 1 kOhm source
   * - VOUT
     - out
     - filtered signal at VCM; drives a gate of up to 0.2 pF, no resistive load
   * - VCM
     - in
     - common-mode reference, 1.015 V at every supply; a gate input, characterised behind 10 kOhm
   * - IREF
     - in
     - 10 uA into the pin
   * - D0..D5
     - in
     - trim code, static CMOS levels, D5 the most significant bit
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

Trimmed at each corner (extracted unless the row says model).

RESULTS_TABLE

Model against the transistors
-----------------------------

The model bench trims the part, simulates its response and noise at the picked code, reads the DAC's
currents at that code from the top, runs the cell benches ``rx``, ``ports`` and ``noise`` of
``benches/cell/`` on the extracted core at those currents, the reference buffer's port bench and the DAC's
noise bench, and solves the leapfrog with them. Each figure stands beside the transistors' at the same corner
and code (model bench, RUN_NAME):

MODEL_TABLE

The model solves six nodes (the VIN pin, the four states and REF) at each frequency. Each cell is
G(s) = alpha beta / Rx / (1 + s tau) from Y1 - Y2 into Z, with tau from the lag of i(Z) at 2 MHz, the Z, O and
Y port admittances at 2 MHz, the transconductor gm(s), the X current drawn from REF, the rest currents, and its
noise densities at Z, lossless and lossy. The top adds the kit's capacitor branches (MIM and lead resistor,
read at the corner), the wire loads, REF's output impedance (R + sL at 2 MHz) and noise, the DAC's shared and
own noise through each cell's bias response, the 1 kOhm source and the 0.2 pF load. Its peaking reads about
0.09 dB above the transistors' at every corner: the excess phase is one pole fitted at 2 MHz, and the peak
lies at 1.5 to 1.8 MHz.

Typical curves
--------------

Response at the three corners, trimmed, against the ideal Butterworth of the same cutoff and gain (extracted,
model bench):

.. image:: ds_response.png

Cutoff against the code (extracted, tune bench, all 64 codes):

.. image:: ds_tune.png

THD against the output level at 300 kHz (model, ``make records``, with the transistors' THD row at 100 mVpp
as circles). The model drives each cell's X stage and transconductor with the waveforms that its linear
solution places on their inputs, reads their harmonic currents in a transient of the extracted cells, and
passes them through the ladder:

.. image:: ds_thd.png

THD_NOTE

Output noise density (extracted, model bench, solid; model, dashed):

.. image:: ds_noise.png

Peaking at ss_cold: the 40 trimmed transistor runs of row peaking_yield against the model over sampled parts
(``make records``):

.. image:: ds_peaking.png

YIELD_NOTE

Cutoff over temperature after one trim at 27 C (model, ``make records``; the drift bench's transistor
runs at -20 and 85 C as circles):

.. image:: ds_drift.png

DRIFT_NOTE

The drawn DVCCCTA core (9590 um2, DRC clean in the kit's KLayout deck and in Magic, LVS matched):

.. image:: dvcccta_layout.png

Trim procedure
--------------

The tester measures the gain from VIN to VOUT at three codes and hands the table to
``python3 -m ratlaf.trim table.csv``:

1. Set the code to 8, 32 and 56 in turn (D5 the most significant bit).
2. At each code, measure the gain in dB from VIN to VOUT at 101 frequencies from 100 kHz to 10 MHz, 50 points
   a decade (100 kHz times 10^(k/50), k = 0..100), every code on the same grid.
3. Write one CSV table: a header line ``code,freq_hz,gain_db``, then one line a point. Lines starting with
   ``#`` are skipped.
4. The trim finds each cutoff 3.01 dB under the gain at 100 kHz, fits fc^2 = A code + B through the three
   cutoffs, and prints each cutoff, the fit residual and the code round(((2.0 MHz)^2 - B) / A); set that code.

The trim refuses the table, with the reason, and the part fails when:

- the table is empty, or its header is not ``code,freq_hz,gain_db``;
- a line has other than three fields, a field is not a number, NaN or infinite, or a code is not whole;
- a code and frequency are repeated;
- a code of 8, 32, 56 is missing, or another code is present;
- a code's frequencies are not sorted, its points are fewer or more than the grid's 101 (a dropout), or its
  frequencies differ from the grid by more than 1 ppm (scaled or shifted);
- a code has no point 3.01 dB under its 100 kHz gain;
- the fitted slope A is not positive, or the cutoff does not rise from code 8 to 32 to 56 (codes swapped);
- the fit residual is above 1.5 % of the cutoff (a garbled curve);
- the code falls outside 0..63.

Limits
------

Rows of the specification that the part does not meet, and design budgets of the architecture that it
misses while its rows hold:

- **Tuning step (row tune_step), out of reach.** The largest step between neighbouring codes is STEP_SS %
  at ss_cold between codes 0 and 1 (limit 3 %); tt and ff_hot hold. Four recorded attempts on the DAC's
  always-on offset K are in ``doc/failures.rst``: the cutoff follows the bias with an exponent of 0.75 at the
  lowest codes at ss_cold and 0.58 over the range at ff_hot, so no K holds this row and the tuning span
  (STEP_SPAN % at ff_hot with K = 23, limit 35 %) together. The row stays in ``signoff/pending``.
- **Output offset sigma (stretch row offset_sigma), missed.** OFFSET mV over 40 mismatch runs at typical and
  code 32, against 8 mV. The trim does not correct offset. Stretch rows gate nothing.
- **Cutoff drift (stretch row drift), met**: at most DRIFT_MAX % after one trim at 27 C.
- **Integrator excess phase** 3.3 to 3.4 degrees at 2 MHz and code 32 on the drawn cell, against the
  architecture's 2 degrees; the lead resistors in series with the capacitors take back about 1.2 degrees, and
  the peaking rows hold.
- **X stage second harmonic** -41 dB at ss_cold at the trimmed code (cell bench), against -55 dB; the THD row
  holds with 4.9 dB to spare at ss_cold.
- **gm Rx over the codes** 1.07 at code 0 to 0.85 at code 63, against 6 % of one; at the trimmed codes
  gm Rx / (alpha beta) holds within 3 % (own row termination).
- **REF impedance**: the reference buffer reads REF_R Ohm plus REF_L uH at 2 MHz (tt, model bench), about
  REF_Z2 Ohm at 2 MHz and REF_Z10 Ohm at 10 MHz, against the architecture's 100 Ohm up to 10 MHz. REF's
  error and the buffer's phase margin hold; the model carries this impedance, which moves the cutoff by
  about 0.6 % and adds about 0.04 dB of peaking.
- **Area**: 9590 um2 for the drawn core against a target of about 6000 um2.
- **Noise from the DAC**: the DAC's shared noise reaches every Z through the fold's two paths, which stop
  cancelling above about 30 kHz; it gives about a quarter of the output noise power at 500 kHz (tt). The noise
  row holds at every corner.

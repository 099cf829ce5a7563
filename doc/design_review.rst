Design review
=============

Before any circuit was drawn the plan went through a review that saw only the requirements and the plan.
Its findings were worked out from the model-card thresholds and the ladder's equations, without simulation,
and each came with a failing case. The table keeps each finding with its fix and the run or test that now
covers it. Rows R6 and R7 came from a second reading of the plan and the specification, also without simulation.
Rows R8 to R11 were found in simulation while the first whole circuit was built. Rows R12 to R16 came from
a review of the revised plan (the fold, equal inversion, the VCM move and the drawn core), by reading and
hand calculation on the project's gm/ID tables. Rows R17 to R21 came from the review of the plan for a
filter that yields under mismatch and for the I/Q macro, by reading the netlists and the kit's mismatch cards and by hand
calculation on the ideal leapfrog. Row R22 was found by mismatch runs at 85 C and 1.62 V, and R23 by a THD run at fast silicon and -20 C.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 27 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - X stage at 1.62 V, ss, -20 C. With nfet_01v8_lvt and pfet_01v8_lvt the translinear input branch needs
       about 1.28 V of thresholds alone against 1.26 V available, and the NMOS follower's drain falls below
       its source under a plain diode-connected top Z mirror.
     - serious
     - NMOS half of the loop is the native nfet_03v3_nvt (a fourth gm/ID table), the PMOS half is
       pfet_01v8_lvt with each well on its source, and the top Z mirror is level-shifted.
     - ``doc/headroom.rst`` from the gm/ID tables; ``headroom`` bench and its own row at ss_cold; every
       row at ss_cold
   * - R2
     - VCM at 0.80 V is below the floor of the NMOS input pairs at ss_cold, and a 200 mVpp blocker swings
       XF1 by about 150 mV and cuts the tails.
     - serious
     - VCM = 0.95 V, THD drive sized for 100 mVpp out, tones 100 mVpp each, DVCC tails near 0.1 V Vdsat.
     - rows thd, pass_tone, stop_tone at every corner
   * - R3
     - With K = 17 the 3% step holds only for a square-law exponent of 0.517 or less. Code 0 runs in
       moderate inversion, so the first step is 3.5 to 4.4% at every corner.
     - serious
     - One K for every corner, chosen from fc(code) simulated at the three corners. ID is scaled with the
       code so the DVCC poles track the cutoff.
     - rows tune_step and tune_span at three corners, xloop_pm at codes 0 and 63
   * - R4
     - A trim that reads codes 0, 32 and 63 sees 2.2 to 3.0% of fit residual from the curvature of fc^2
       alone, above a 2% guard, so good parts are refused. A refusal inside a mismatch run voided the run.
     - serious
     - The read codes span the expected trim range only, the guard sits above the curvature measured at the
       corners, and a refused sample counts as a failed part (``peak_ok = 0``) instead of a failed run.
     - ``tests/test_trim.py``, rows cutoff and peaking_yield
   * - R5
     - A flipped voltage follower puts REF a VGS away from VCM, and every state settles at (VIN + REF)/2,
       so the filter loses its operating point.
     - moderate
     - The reference buffer is a two-stage unity-gain follower; the bench prints REF - VCM.
     - ``vcmbuf`` bench, row ref_error
   * - R6
     - A frequency column scaled by the same factor at all three read codes scales A, B and the fit
       residual alike, so the guard cannot see it. With K = 20, square law and a true code of 24, a column
       read 1.25 times high picks code 8 and ships a 1.6 MHz cutoff.
     - serious
     - The trim holds the tester's frequency grid (100 kHz to 10 MHz, 50 points a decade) and refuses any
       table whose frequency column differs from it.
     - ``tests/test_trim.py`` cases ``scaled_125`` and ``scaled_2``
   * - R7
     - THD taken at a fixed 200 mVpp input reads low wherever the passband gain is below -6 dB. At
       gm Rx = 1.1 in the lossy cells the gain is -6.9 dB, the output is 90 mVpp, and a part with -38.5 dB at
       100 mVpp reads -40.2 dB.
     - moderate
     - The thd bench scales the input until the output fundamental is 100 mVpp within 1% and fails when it
       cannot.
     - ``thd`` bench (``ratlaf/bench.py``), row thd
   * - R8
     - The fixed IB2:IB1 ratio holds gm Rx = 1 only while the followers carry their diodes' currents. One
       native follower at L 0.9 carried 25 to 55 % more than its diode at ff_hot, where its drain sits 0.5
       to 0.7 V higher, and mirrors at L 1 moved their ratios by 11 %. gm Rx ran from 0.92 to 1.16, the
       passband gain reached -3.9 dB and the trim left the code range at ff_hot.
     - serious
     - Native diode and follower as stacks of four devices, bias mirrors at L 2 and L 4, Z and TA mirrors
       at L 2.
     - rows cutoff, pass_tone and tune_span at three corners
   * - R9
     - The NMOS follower's drain hangs from VDD through the level-shifted top mirror while its source sits
       at X. At ss_cold it leaves saturation by up to 90 mV at the X-current peaks, and the THD there is
       -24 dB.
     - serious
     - The follower's drain is folded: a PMOS source holds it near VDD and a PMOS common gate passes the
       rest into an NMOS mirror. VCM moved to 1.015 V. The row reads 61 mV at ss_cold on the extracted core.
       At 85 C and 1.62 V the first fold left the follower short again, so its sources run at L 2 and
       gm/ID 13 with a W 64, L 0.35 common gate, and those crossings trim.
     - ``headroom`` bench and row, row thd at ss_cold, row cutoff_hot_low, ``make crossings``
   * - R10
     - The 2-degree budget for excess phase does not hold with the native stacks: a cell lags 4 degrees
       at 2 MHz at code 32 and 8 degrees at code 0, and the trimmed ladder peaks by 1.0 to 1.5 dB.
     - moderate
     - A faster cell (tracking zero device in the DVCC, three-device native stacks) and a lead of only
       1.2 degrees (RC = 1.65 ns) in series with each MIM. Peaking after the trim is 0.51, 0.33 and 0.78 dB
       at tt, ss_cold and ff_hot, and 40 of 40 samples pass at ss_cold. The cell still lags 3.3 to 3.4
       degrees at code 32, so the 2-degree budget is not met.
     - ``trim`` peak_db at three corners, row peaking_yield, ``phase`` cell bench
   * - R11
     - One K cannot hold both tuning rows with margin: the cutoff follows the bias with an exponent of
       about 0.7 at the lowest codes at -20 C and 0.55 over the range at 85 C. K = 22 gives a 3.06 % step
       at ss_cold and a 35.3 % span at ff_hot.
     - moderate
     - See R12. K = 23 holds the span (35.6 % at ff_hot) and the step at tt (2.93 %) and leaves the step at
       3.13 % at ss_cold, which stays in the pending list after four recorded attempts.
     - rows tune_step and tune_span at three corners
   * - R12
     - No K holds both tuning rows: a = 0.68 for the first step at ss_cold against 0.55 over the range at
       ff_hot needs K >= 22.44 for the step and K <= 22.39 for the span.
     - serious
     - The DAC's own steps were measured apart (``dac`` bench): its relative first step was 2 % above a
       linear DAC of the same span, so its units went to L 4 (1.4 %). K was tried in half units (a
       half-width always-on finger) and is set from the ``tune`` bench at three corners, read at 200 points
       a decade. The cells still give a(ss_cold, code 0) = 0.75 against 0.58 over the range at ff_hot, 1.29
       times, so the window stays closed. gm Rx does not enter: the ladder's -3 dB frequency stays put
       when both terminations scale together.
     - rows tune_step and tune_span, ``dac`` bench, ``make crossings``
   * - R13
     - DVCC pairs at gm/ID 12 lose a third of their gm, the loop's lag at 2 MHz rises and the ladder peaks.
     - serious
     - Pairs at gm/ID 16 with W L = 16 um2 and twice the first cut's current. The zero resistor is a PMOS in
       triode biased from a replica of the output stage, so the loop holds 69.4 to 76.5 degrees on the
       extracted cell at codes 0 and 63.
     - rows xloop_pm and cell_xloop_pm, row peaking_yield, ``phase`` cell bench
   * - R14
     - The native stack sized per device at the L 0.9 density runs at four times the inversion level of
       the PMOS half.
     - serious
     - ``make gmid`` sweeps the series stack as one device (two, three and four of L 0.9), and the three-
       device stack is sized from that table.
     - ``tests/test_gmid.py``, ``lin_x`` cell bench, row headroom
   * - R15
     - A drawn cell that ties FB to XF inside cannot have its loop broken on the extraction.
     - serious
     - ``dvcccta_core`` is drawn with XF and FB as ports and ``dvcccta`` ties them in the schematic. The
       headroom bench swaps the core's schematic in for its extraction and says so.
     - rows xloop_pm and cell_xloop_pm on the extracted cell, row headroom
   * - R16
     - The TA at gm/ID 12 to 13 sets the third harmonic of the filter (about -46 dB with 50 mV at Z).
     - moderate
     - TA pair at gm/ID 7.6 and L 2 with a 42-finger L 4 tail: -56.7 to -58.6 dB at the trimmed codes. Its
       gm then follows the bias with a smaller exponent than the X stage, and gm Rx moves from 1.07 to 0.85
       over codes 0 to 63, outside the 6 % that the architecture asks. The tail is set so that gm Rx/beta is
       near one at the trimmed codes.
     - row thd, ``lin_ta`` and ``rx`` cell benches
   * - R17
     - The output stages first named for REF do not fit at 1.62 V. REF at 1.015 V leaves 0.605 V to VDD at
       ss_cold: an NMOS flipped follower's drain sits 0.4 V under its source, a PMOS one has 85 mV of VSD, a
       super-source follower needs about 1.86 V and a class-AB follower pair needs its NMOS gate near 1.65 V.
     - serious
     - A PMOS follower with its source on REF, a current source from VDD and an NMOS shunt driven from the
       follower's drain, inside a slow two-stage loop whose second stage drives the follower's gate down to
       about 0.3 V at ss_cold. The gate is held by 2 pF to keep the fast loop from oscillating near 60 to
       100 MHz, and the loop's compensation current returns into the source of a cascode above the input
       pair, so the second stage does not carry the supply onto the gate. The buffer's stacks are in the
       headroom windows at ss_cold and 1.98 V, the ``vcmbuf`` bench shows REF starting from a rising
       supply, and the ``startup`` bench powers the whole macro up from zero. REF reads 21.9, 18.3 and
       27.5 Ohm at 12 MHz (tt, ss_cold, ff_hot), within the 30 Ohm budget; at the hot crossings at 1.62 V
       it reads 30.3 and 30.0 Ohm (``doc/crossings.rst``).
     - rows ref_error, vcmbuf_pm, ref_z_12mhz, ref_z_30mhz, ref_z_100mhz, ref_supply, stopband (66.8, 65.7
       and 68.1 dB), startup and startup_settled, on the clean-clone run of 7f9755c;
       ``doc/headroom_windows.rst``
   * - R18
     - Widening the DVCC pairs' linear range by 3.2 at the old current takes the DVCC's lag at 2 MHz from
       1.5 to about 5 degrees, and every ladder then peaks past 1 dB while the loop-margin rows improve
       and cannot see it.
     - serious
     - The DVCC has a lag allowance of its own, 1.5 degrees at 2 MHz, read by the ``phase`` cell bench
       (``dvcc_lag_deg``). The pairs are degenerated by a 10 kOhm poly resistor and run at 15 uA a side,
       paid in supply, and the mirror load is three times wider. Lag 1.15, 1.32 and 1.08 degrees at code
       32 (tt, ss_cold, ff_hot, schematic) at first. The drawn core, with its output stage at L 0.75 for
       the offset, reads 1.62, 1.82 and 1.46 degrees (``phase``, extracted), over the allowance at tt and
       ss_cold, while the peaking rows hold (0.58, 0.43 and 0.83 dB trimmed, 40 of 40 samples within
       1 dB at ss_cold, signoff run of 0764afe).
     - ``phase`` cell bench, rows peaking_yield, thd_yield and supply_current
   * - R19
     - Z mirrors sized for a 0.5 % match need 150 to 240 um2 a device, which drops their poles to a few MHz,
       lags i(Z) by tens of degrees and undoes the cancellation through the two halves' unequal lag.
     - serious
     - The mirror area comes from the THD yield, not from a fixed match. A gate-offset probe of each device
       group showed the DVCC mirror load, not the Z mirrors, setting the second harmonic under mismatch, so
       the fold mirror grew only to W 2.5 L 2.5. The ``mirrors`` cell bench holds both poles above 100 MHz
       and within 10 % of each other.
     - ``mirrors`` and ``lin_x`` cell benches over samples (``doc/linearity.rst``, Mismatch), rows
       peaking_yield and thd_yield
   * - R20
     - 25 dB of image rejection in 38 of 40 parts does not follow from the cells' Rx spread. At about 4 %
       sigma a cell the I/Q error at 1.5 MHz is about 0.10 rms, so 25 dB holds in about 74 % of parts, and
       38 of 40 would need about 1.8 % a cell.
     - serious
     - The row is set at 20 dB in 38 of 40 runs at ss_cold, a stretch row prints 30 dB, and both paths share
       one DAC at one code so that the DAC's own variation moves them together. The model predicts the
       share from sampled cells (``make records``, record iq). The macro holds 35 of 40 in the run of
       7f9755c (40, 39 and 37 in three earlier netlists), so the row is pending: the cells' own mismatch
       puts the Q path's cutoff up to 10 % from the I path's, and a code per path is the recorded fallback.
     - own rows iq_yield (pending) and iq_irr (stretch), read on the trim bench's 40 samples of the whole
       macro (the clean-clone run of 7f9755c); the model's record iq in the datasheet
   * - R21
     - A passband-gain window from the corners' own trim tables is 0.03 dB wide, while a mismatch sample's
       gain has a sigma of about 0.23 dB, so the window refuses most good samples and the sampled rows fall
       with it.
     - serious
     - The trim holds the passband gain, the gain at half the cutoff and the attenuation at twice the
       cutoff to windows taken from 253 simulated tables (mismatch samples at three corners, trims at
       27 C, and the crossings). A gain column scaled by 1.2 is refused by the slope.
     - ``tests/test_trim.py`` with the tables of ``tests/cases/trim/``; rows peaking_yield and thd_yield
       (a refused sample counts as failed)
   * - R22
     - Slow parts at 85 C, 1.62 V trimmed past code 63 or the guard; the fold clipped.
     - serious
     - Fold mirror W 5 L 2, fold sources W 128, capacitors 3 % smaller, guard 2.5 %.
     - rows trim_yield_hot_low, thd_yield_hot_low, headroom_hot_low
   * - R23
     - THD at ff with res and cap low and -20 C reads -36.3 dB (1.98 V) and -38.5 dB (1.62 V); the X
       stage's halves cancel only near ss_cold.
     - serious
     - Not fixed after three attempts (Design failures).
     - row thd_cold_fast (pending)

Design review
=============

Before any circuit was drawn the plan went through a review that saw only the requirements and the plan.
Its findings were worked out from the model-card thresholds and the ladder's equations, without simulation,
and each came with a failing case. The table keeps each finding with its fix and the run or test that now
covers it. Rows R6 and R7 came from a second reading of the plan and the specification, also without simulation.
Rows R8 to R11 were found in simulation while the first whole circuit was built.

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
     - Open: the follower needs a drain bias that follows X. Listed as pending.
     - ``headroom`` bench and row, row thd at ss_cold
   * - R10
     - The 2-degree budget for excess phase does not hold with the native stacks: a cell lags 4 degrees
       at 2 MHz at code 32 and 8 degrees at code 0, and the trimmed ladder peaks by 1.0 to 1.5 dB.
     - moderate
     - A kit poly resistor in series with each MIM capacitor (RC = 5.6 ns) gives 4 degrees of lead.
     - ``trim`` peak_db at three corners, row peaking_yield
   * - R11
     - One K cannot hold both tuning rows with margin: the cutoff follows the bias with an exponent of
       about 0.7 at the lowest codes at -20 C and 0.55 over the range at 85 C. K = 22 gives a 3.06 % step
       at ss_cold and a 35.3 % span at ff_hot.
     - moderate
     - Open, listed as pending with its figures.
     - rows tune_step and tune_span at three corners

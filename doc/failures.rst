Design failures
===============

Each failure met while building Ratlaf, with what it looked like, why it happened and what was done. Figures
of the filter are run with ``signoff sim signoff/ratlaf.toml BENCH --corner C``, on the schematic until the
core was drawn and on its extraction after that, as each entry says. Figures of one cell (Rx, loop margin,
lag at 2 MHz, harmonics) come from the cell alone with bench bias currents: in the first cut from a
characterisation deck that the cell benches of ``benches/cell/`` replaced, later from those benches
(``signoff sim signoff/dvcccta.toml BENCH``), and in a few places from short probes that were not kept.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Symptom
     - Cause
     - Fix
   * - The ``tune`` and ``xloop`` post steps found no data files.
     - ``wrdata tune_$code.dat`` in an ngspice loop: the variable name takes in ``.dat``, so every file was
       written under one wrong name.
     - Data files without an extension (``tune_$code``).
   * - ngspice left ``bsim4v5.out`` and similar files in the working tree.
     - The simulator writes side files into its working folder.
     - They are ignored in ``.gitignore``; benches run in their own folders.
   * - Trim refused the part at ff_hot (code -3), passband gain -3.9 dB and 1.5 dB of peaking there, code 56
       at ss_cold.
     - gm Rx moved from 0.92 (ff_hot) to 1.16 (ss_cold). The single native follower at L 0.9 carried 25 to
       55 % more than its diode with its drain 0.5 to 0.7 V higher, and the bias mirrors at L 1 moved their
       ratios by about 11 % with the drain voltages.
     - Native diode and follower as stacks of four, bias mirrors at L 2 (PMOS) and L 4 (NMOS), Z and TA
       mirrors at L 2. Rx at a fixed IB now varies about 3 % over the corners, and the corners trim to codes 17,
       31 and 53.
   * - With long mirrors everywhere the integrator lagged 4.5 degrees at 2 MHz and the X loop lost 10
       degrees.
     - The Z mirrors at L 3 put several hundred fF on the level-shifted top mirror's gate, which the
       shifter drives from about 15 kOhm.
     - Z and TA mirrors back to L 2 at twice the width. A shorter sink at XF was tried as well and lowered
       the margin further, so the sink keeps its L 4 unit.
   * - X-loop phase margin 44 to 58 degrees (row xloop_pm, at least 60).
     - The XF pole sits near the unity-gain frequency, and both move with the code because ID follows it.
     - Miller capacitor from 68 to 88 fF and the zero resistor from 8 to 30 um. The margin is now 61.8 to 65.3
       degrees over the corners (``xloop``), the worst of codes 0 and 63.
   * - Peaking of 1.0 dB at tt and 1.5 dB at ff_hot after the trim.
     - Each cell lags about 4 degrees at 2 MHz, mostly at the native stack's gate node, and four lags
       enhance the ladder's Q.
     - A kit poly resistor in series with each MIM capacitor, RC = 5.6 ns, for about 4 degrees of lead.
       Peaking is now 0.0, 0.0 and 0.42 dB at tt, ss_cold and ff_hot.
   * - ``noise`` bench aborted with "Noise input source vin_source not in circuit".
     - The ``.noise`` line named the source's node instead of the source.
     - It names ``Vin``.
   * - ``headroom`` read -105 to -119 mV at every corner.
     - The TA of a lossless cell had its output open (it is tied to VDD now) and sat at a rail by design.
     - Those four devices are left out in I2 and I3, and kept in the lossy cells.
   * - THD -34 dB at tt and -24 dB at ss_cold (row thd, at most -40 dB), second harmonic.
     - At ss_cold the NMOS follower leaves saturation at the X-current peaks (see Headroom). At tt the
       second harmonic comes from the unequal laws of the native and PMOS halves and from the DVCC's error
       voltage, which carried up to 0.3 mV of second harmonic per cell in a probe of the ladder (run with
       the W 6 PMOS half below).
     - A PMOS half of W 6 instead of 14 brought the cell's own second harmonic to -50 dB at tt, but in the
       ladder THD only reached -37.7 dB at tt and fell to -31 dB at ff_hot, and the tuning span fell to 31
       to 33 %, so it was not kept. Closed by the redesign: the folded follower, both halves at one
       inversion level and the TA at gm/ID 7.6. THD is now -51.4, -42.9 and -43.5 dB at tt, ss_cold and
       ff_hot on the extracted core (see Linearity).
   * - Tuning step 3.06 % at ss_cold (row tune_step, at most 3 %) with span 35.3 % at ff_hot (row
       tune_span, at least 35 %).
     - The cutoff follows the bias with an exponent of about 0.7 at the lowest codes at -20 C and 0.55
       over the range at 85 C. One K can hold only one of the two rows with margin.
     - Three attempts, all on the ``tune`` bench at three corners. First, K = 22 (first cut). Second, the
       redesigned cell with K = 24: step 3.05 % at ss_cold and span 34.9 % at ff_hot, both missed. Third,
       the DAC's units at L 4 (its own first step fell from 2.1 to 1.4 % above a linear DAC of the same span)
       and K in half units: at K = 24.5 the step read 2.97 % and the span 34.97 %, still no window. The
       cells' exponent is 0.72 at the lowest codes at ss_cold and 0.59 over the range at ff_hot (1.22
       times), and the lead below costs another 0.5 % of span. K = 22.5 kept the span (35.9 % at ff_hot)
       and left the step at 3.15 % at ss_cold. A fourth setting came after the ``tune`` bench's grid was
       made fine enough to read a step (entry below): K = 23 in whole units gives 2.93, 3.13 and 2.74 %
       at tt, ss_cold and ff_hot with a span of 35.6 % at ff_hot and 35.2 % at the ff_hot_rc_high crossing.
       The DAC's offset reads 24.0 units, so a(ss_cold, code 0) is 0.75 against 0.58 over the range at
       ff_hot (1.29 times). Scaling both terminations of this ladder together leaves its -3 dB frequency
       in place (computed on the ideal ladder), so the drift of gm Rx does not widen the spread. The step at
       ss_cold stays pending with this analysis.
   * - Saturation margin -90 mV at ss_cold (own row headroom, at least 50 mV), at I1's NMOS follower.
     - The follower's drain hangs from VDD through the level-shifted top mirror (see Headroom).
     - A PMOS diode in place of the native shifter (W 96, 0.65 uA) made the top
       mirror's VDS track its VSG and gave the follower 290 mV at rest at ss_cold, but its slow gate node
       raised the cell's lag at 2 MHz from 3.9 to 6.4 degrees at 5 uA and to 12 degrees at 2 uA, so it was
       not kept. Closed by folding the follower's drain (see Headroom): 58 mV at ss_cold.

   * - X stage's own second harmonic -45 dB at ss_cold and -51 dB at ff_hot with the PMOS half sized for
       -67 dB at tt (``lin_x``, budget -55 dB).
     - The native stack and pfet_01v8_lvt drift apart in inversion level over the corners. The null sits at
       a PMOS width of about 8 um at ss_cold, 9.3 um at tt and over 10 um at ff_hot (native stack W 4.6).
     - Open, first attempt. The PMOS width is set where ss_cold and ff_hot read the same, -48 dB at both and
       -54 dB at tt. A two-device native stack with a PMOS of L 0.5 moved the nulls further apart (-41 dB
       at ss_cold). Second attempt: the
       width was set from the whole filter's trimmed THD instead (8.6 um, entry below). The cell's own
       figure at the trimmed code is then -55.4, -40.4 and -53.2 dB at tt, ss_cold and ff_hot (``lin_x``,
       extracted core), so the -55 dB budget is still missed at ss_cold while the THD row is met.
   * - Lag of i(Z) behind XF - X at 2 MHz of 2.1 degrees at code 32 (``rx``, budget 1.3 degrees with the
       fold).
     - About 1.1 degrees come from the gate nodes of the loop, loaded by the follower gates and by the
       drains of the 8 um finger sources of the input branch, and 1 degree from the fold's common gate and
       mirror nodes.
     - Open, first attempt. A two-device native stack, a PMOS half of L 0.5, a common gate of L 0.25 and
       mirrors of L 1 read 1.1 degrees, but the second harmonic above and the one below were worse, so they
       were not kept.
   * - The X stage's second harmonic at tt went from -67 to -54 dB when the Z mirrors were shortened from
       L 2 to L 1.
     - Z takes the difference of the two followers' currents, and each carries a large second harmonic of
       its own. A few percent of gain difference between the fold path and the PMOS follower's mirror
       leaves part of it in i(Z).
     - Z mirrors stay at L 2.
   * - The ``rx`` deck printed empty figures (vectors of an earlier analysis not found).
     - Each ngspice analysis opens a new plot, and vectors made with ``let`` in the previous one are no
       longer reachable by name.
     - Each reading is kept in a shell variable (``set ix = $&ix``) before the next analysis.
   * - Trim refused the part at ss_cold (code 65), and tt trims to code 47 instead of 31.
     - The first cut's TA on the new 25 uA tail gives gm = 1.28/Rx, which damps the lossy integrators and
       lowers the cutoff.
     - The redesigned TA (gm/ID 7.6) with a 42-finger tail. The trim then picked codes 25, 35 and 16 at tt,
       ss_cold and ff_hot.
   * - Cell loop margin 2.5 degrees at code 63 at tt (row cell_xloop_pm, at least 60) once the DVCC pairs
       carried twice the current, with the first cut's 88 fF and 30 um zero resistor.
     - The resistor puts a left-half-plane zero near 60 MHz. With the doubled pair gm the loop gain
       levels off above one beyond it and crosses again near 280 MHz, where the XF pole and the mirror
       pole have taken the phase.
     - Zero resistor cut to 10 um and the capacitor raised to 150 fF. The sink went to 6 ID so that the
       output stage moves the XF pole up, and the mirror load to W 8 for a faster mirror pole. The worst
       margin is now 60.3 degrees, at code 0 at ff_hot (``xloop`` of ``signoff/dvcccta.toml``).
   * - The DVCC lags 1.3 to 1.5 degrees at 2 MHz at code 32, about twice its 0.7 degree share, and the
       loop's unity gain at code 32 is only about 80 MHz.
     - Code 0 at ff_hot sets the compensation. Its pole at XF stays low against the X stage's gate load
       and the 192 um sink, while the unity gain follows ID over the code range by a factor of about 3.6.
       A fixed zero resistor cannot follow 1/gm of the output stage over that range.
     - Open. The tracking zero device below restored the margin after the drawing but left the lag where
       it was: 1.43 to 1.58 degrees at code 32 on the extracted core (``phase``).
   * - Cell lag at 2 MHz 3.3 to 3.4 degrees at code 32 on the extracted core after the fold was widened
       for the hot crossings (``phase``), against 2 degrees in the architecture's budget, and peaking 0.95 dB at ff_hot with the
       first wide common gate (W 128, L 0.5).
     - The common gate's capacitance sits on ndrain and ncg. The rest is the X stage's gate nodes and the
       Z mirrors (2.5 degrees in all, ``x_lag_deg`` of ``rx``) and the DVCC (1.5 degrees).
     - Common gate at W 64, L 0.35, with the same W/L margin: 0.3 degree less (schematic, ff_hot), and
       peaking back at 0.51, 0.33 and 0.78 dB. The Z mirrors at W 1, L 1 took another 0.6 degree off but
       the THD at ff_hot fell from -43.1 to -41.4 dB (schematic probe), so they stay at L 2. Open against the
       budget.
   * - The excess-phase deck stopped with "RHS lag0 invalid".
     - Each ``ac`` opens a new plot, and a ``let`` vector of the previous plot can no longer be read.
     - Each lag is copied to a shell variable (``set lag_0 = $&lag``) before the next analysis.
   * - gm Rx at tt runs from 1.16 at code 0 to 0.93 at code 63 (1.28 to 1.10 at ss_cold, 1.08 to 0.89 at
       ff_hot) against the 6 % window, with the first cut's X stage.
     - The TA pair at gm/ID 8 follows the bias with a smaller exponent than the X stage. From the gm/ID
       tables, gm changes by 2.05 times over the code range for nfet_01v8_lvt at gm/ID 8, by 2.3 for it
       and for the native device at gm/ID 11.5, and by 2.7 for pfet_01v8_lvt at gm/ID 11.5. An X stage at
       gm/ID 11 to 12 still leaves about 10 to 15 % of drift.
     - Open. A single pair cannot hold its third harmonic under -55 dB and follow the loop's exponent,
       so the TA needs another structure (for example one linearised at the loop's inversion level). The
       tail is set so that gm Rx/beta is near one at the trimmed codes. On the extracted core gm Rx runs
       from 1.04 to 0.87 at tt, 1.07 to 0.88 at ss_cold and 1.02 to 0.85 at ff_hot (``rx``).
   * - Without the lead resistors the trimmed filter peaks by 0.79, 0.61 and 1.20 dB at tt, ss_cold and
       ff_hot (peak_ok 0 at ff_hot).
     - The cell still lags 3.4 to 3.8 degrees at 2 MHz at code 32 (``phase`` of ``signoff/dvcccta.toml``),
       about 2.1 to 2.4 degrees in the first cut's X stage and 1.3 to 1.5 degrees in the DVCC.
     - With the redesigned cell drawn and extracted the peaking was still 0.87, 0.74 and 1.09 dB, and only
       38 of 40 samples stayed under 1 dB at ss_cold. A lead of 1.2 degrees (RC = 1.65 ns, a third of the
       first cut's) takes it to 0.51, 0.33 and 0.79 dB, with 40 of 40 samples under 1 dB.
   * - With the first drawing's wiring capacitances on the schematic (82 fF on XF, 14 fF on dvcc_out), the X-loop
       margin fell from 64.9 to 58.2 degrees at tt and from 59.5 to 52.6 at ff_hot, at code 0 (``xloop`` of
       ``signoff/dvcccta.toml``).
     - The XF pole and the pole of the zero resistor with dvcc_out both moved down. A longer fixed resistor
       recovered code 0 but gave code 63 a second crossing (14 degrees at ss_cold with a 20 um resistor).
     - The zero resistor is now a PMOS in triode biased from a replica of the output stage, about 3.3/gm of
       the output stage at every code and corner. The ID bias and the sink went to L 2 (sink 11 fingers
       instead of 24), and the mirror load and output stage to W 2.1 and 6.3 at L 0.5. Miller capacitor
       140 fF. Worst margin 62.5 degrees on the cell and 61.6 in the filter, both at code 63 at ff_hot.
       On the drawing of this netlist the cell's loop reads 71.3, 76.2 and 68.9 degrees at tt, ss_cold and
       ff_hot (row cell_xloop_pm), because the 11-finger sink put much less on XF than the estimate.
   * - An L 2 sink mirrored from the L 4 ID reference carried 28 % less than its ratio at ff_hot and more
       than its ratio at ss_cold.
     - Short-channel threshold shift between the two lengths.
     - The reference, the tails, the sink and the zero's bias sink all use L 2.
   * - With the mirror load and output stage at L 0.35 the loop margin was 4 degrees higher, but the
       filter's THD at ff_hot fell from -38.2 to -33.1 dB (code 18).
     - The short loads run in weak inversion at ff_hot and lose most of the DVCC's gain at 300 kHz.
     - L 0.5 at the same current density. THD at ff_hot is now -39.9 dB.
   * - Loop margins in a scratch copy of the ``xloop`` deck read up to 2 degrees away from ``signoff sim``.
     - The copy ran without the ``ngbehavior=hsa`` setting that signoff puts in its ``.spiceinit``.
     - Every figure quoted is from ``signoff sim``; scratch copies take signoff's ``.spiceinit``.
   * - TA second harmonic of i(O) -49.7 dB at tt with 50 mV at Z (``lin_ta``).
     - The tail (XMN_ib2, L 4, 0.27 V across it at tt) follows half the Z swing at its drain, so its current
       moves at the fundamental and multiplies the pair's transconductance. With an ideal 25 uA tail the
       same cell reads -57.5 dB. The TA mirror at L 2 gains only 0.6 dB.
     - Open. A cascode does not fit under VCM at ss_cold, and a longer tail of the same ratio mirror
       doubles the largest array of the cell. The THD row keeps 2.9 dB without it.
   * - THD -38.2 dB at ff_hot once the new X stage, DVCC and TA were merged (row thd), all second
       harmonic, growing from -44.6 dB at vI1 to -38.2 dB at VOUT.
     - The halves were balanced at code 32, but ff_hot trims to code 16, where the native half runs deeper
       than the PMOS half. The TA's own second harmonic (-49.7 dB) adds to it in the lossy cells.
     - PMOS half of the loop swept at 7.4, 8.4, 9.3 and 10.2 um against the trimmed THD at three corners
       (-38.2/-49.5, -40.9/-42.5, -43.6/-39.4 and -46.2/-37.2 dB at ff_hot/ss_cold) and set to 8.6 um.
   * - Passband gain -6.93 dB at ss_cold (row pass_tone, -7 to -5 dB) after the TA tail was raised to 45
       fingers for gm Rx = 1.
     - The ``rx`` bench's Rx is the X stage's output resistance, while the loss of a lossy cell is set by
       gm Rx / beta, and beta (X's open-circuit gain) is 0.95 to 0.97. The tail had been raised for the
       wrong product.
     - 42 fingers, so that gm Rx / beta is near one at the trimmed codes. pass_tone reads -6.25 to -6.34 dB.
   * - Saturation margin 45 mV at ss_cold (own row headroom) at I1's native follower under the two tones.
     - At the follower's current peak the fold's common gate carries little, so its VSG and the follower's
       drain fall.
     - Fold sources of four fingers and a common gate of W 64 (see Headroom). 58 mV. The fold was widened
       later for the hot crossings (entry below).
   * - Tuning span 34.3 % at ff_hot (row tune_span) after the 1.2 degree lead was added, at K = 24.5.
     - The cell's lag enhances the ladder's Q more at the highest codes, where the cutoff is highest, so
       taking part of it back lowers the top of the range more than the bottom.
     - K = 22.5 (span 35.9 %), and later K = 23 (see the tuning entry). The step row pays for it.
   * - At 85 C and 1.62 V (crossings ss_hot_low and ff_hot_low) the trim refused the part: the cutoff
       reached only 2.14 and 2.18 MHz at code 63 and fc^2 was curved over codes 8 to 56 (fit residual
       2.84 %). Tuning span 34.3 and 31.9 %.
     - The native follower left saturation. Its drain sits under VDD by the fold source's VSG less the
       common gate's. The sources ran at gm/ID 8 at L 4 (Vdsat 282 mV at code 63 at ss_hot_low), and the
       common gate, in weak inversion, loses VSG faster with temperature than they do. At ss_hot_low and
       code 63 the follower read -25 mV at rest and the fold source +94 mV (operating-point probe of the
       cell schematic, not kept). Moving VCM to 0.975 V did not make the part trimmable.
     - Fold sources at L 2 in 16 um fingers (gm/ID 13 at tt), whose VSG and Vdsat both fall, with a common
       gate wide enough that the sources keep their own margin. The same probe reads 96 mV for the follower
       and 98 mV for the source at ss_hot_low, and 68 mV for the source at ss_cold. A separate diode bias
       for the common gate (W 0.42, L 1 to 4, strong inversion) was tried on the probe and moved the
       source's VSD by 74 to 127 mV between -20 and 85 C, against 48 mV with the shared gate, so it was not
       kept. The crossings now trim (``make crossings``) and row cutoff_hot_low holds the case in CI. THD
       at ss_cold went from -42.9 to -44.9 dB, and the noise at ff_hot from 192 to 195 uVrms.
   * - The ``tune`` bench's steps alternated between odd and even codes (3.33, 2.95, 3.03 and 2.69 % for
       the first four at ss_cold).
     - The AC sweep had 40 points a decade, and the cutoff is a straight line between the two points that
       bracket it. That leaves up to 0.17 % of error in each cutoff (computed on an ideal Butterworth), a
       twentieth of a step, and it changes from code to code.
     - 200 points a decade up to 5 MHz, with ``test_cutoff_on_the_tune_grid`` for the resolution
       (0.008 %). The steps now fall smoothly with the code. The first step at tt then read 3.007 % at
       K = 22.5, which the tuning entry above takes up.
   * - Runs of one bench at several corners started together left no figures.
     - ``signoff sim`` empties the bench's own folder under build/signoff at the start of every run.
     - One corner at a time in a tree, or each corner in its own copy of the tree.
   * - The first filter model read the cutoff 1.2, 0.8 and 1.9 % above the transistors (tt, ss_cold,
       ff_hot; model bench, extracted core). A single lossless integrator on its capacitor gave 1.7 % more
       gain at 1 and 2 MHz than the model built from the same cell's benches.
     - The cell benches hang a 10 MOhm stand-in for the DAC's output resistance on IB and ID. Fed the DAC
       current read in the top, which already holds that resistance's share, the bench added about 0.1 uA
       (2.4 %) to the cell's bias, and Rx fell by 1.4 %.
     - The model bench drops the two stand-ins when it runs a cell bench at the DAC's measured currents
       (``test_the_cell_benches_keep_the_lines_the_model_bench_sets``). REF from the reference buffer
       (85 Ohm and 5.7 uH at 2 MHz at tt) then took the rest: the cutoff error is 0.07, 0.28 and 0.20 %.
   * - The model's output noise fell 12 % short of the transistors' between 300 kHz and 1 MHz (tt), with
       every cell's own share within 1 % of its device contributions.
     - The DAC's noise that all outputs share (its output reference and offset devices) moves every
       cell's bias together. At 1 kHz a unit share of bias moves the Z current by 0.54 uA (code 32, tt), but
       by 4.2 uA at 1 MHz: above about 30 kHz the fold's two paths to Z no longer cancel. The DAC gave 24 %
       of the output noise power at 500 kHz (ngspice's device contributions of the trimmed top).
     - The ports bench reads the Z and O currents' response to the bias over frequency and a DAC bench its
       shared and own noise; the model adds them: 163.4 against 164.0 uVrms at tt. The fold's imbalance
       stays as it is: the noise row holds with 55 uVrms to spare at ff_hot.
   * - A run read the stop tone's rejection as 203, 197 and 186 dB (tt, ss_cold, ff_hot) and the saturation
       margin as 62 mV, where the run before read 49.4, 48.5 and 50.1 dB.
     - The testbench's source resistor line became ``Rin vin_source vin 1000`` when its value moved into a
       constant for the model. The two-tone bench moved that line onto the 8 MHz source's node by a plain
       text replacement of ``... 1k``, which no longer matched, so the 8 MHz source hung unconnected and
       no tone reached the filter.
     - The replacement now fails unless it matches exactly once, and
       ``test_two_tones_puts_the_8mhz_source_in_series_with_the_1k`` reads the deck. The run was repeated.
   * - ``make`` on a fresh clone printed trim code 21, -5.32 dB and 1.989 MHz at tt, where signoff's ``trim``
       bench on the same schematics picks code 25 at 2.012 MHz.
     - signoff starts ngspice with the kit's settings in its own ``.spiceinit`` (``ngbehavior=hsa`` among
       them); the project's own runs started without them. A two-finger nfet_01v8_lvt (W 8, L 2, the DVCC
       pair) then carries 12.84 uA at VGS = VDS = 0.6 V against 12.04 uA with them (tt).
     - Every own ngspice run goes through ``ratlaf/spice.py``, which points ``SPICE_USERINIT_DIR`` at those
       settings unless signoff already has (``tests/test_spice.py`` runs that device both ways). ``make`` now
       prints code 25 and 2.0119 MHz, as the bench does.
   * - With the settings in place, ``make`` printed 2.0118 MHz where the trim bench printed 2.0119 MHz for the
       same code.
     - ``make`` read the cutoff from a sweep to 100 MHz, the bench from one to 20 MHz. ngspice spreads a
       sweep's points over its whole span, so the two grids differ by up to 0.24 % and the interpolated
       crossing moves by 2.5e-5.
     - ``make`` reads its figures from the bench's own sweep and plots the wide one.
   * - A tester table whose gains were all scaled by 1.2 trimmed without a complaint: the tt corner's table
       (extracted core), which trims to code 24, gave code 25.
     - The trim checked the table's form, the grid and the fit, but nothing that only this filter's curve
       can give.
     - The passband gain, the gain at half the cutoff and the attenuation at twice the cutoff are carried to
       the picked code and held to windows from 253 simulated tables (the datasheet, section Trim
       procedure). Every simulated table scaled by 1.2 is now refused by the slope, and by the passband
       too when its gain is below -6.1 dB.
   * - A passband window 0.6 dB beyond the three corners' trimmed gains (-6.85 to -5.63 dB) refused 7 of 40
       mismatch samples at ff trimmed at 27 C and 1.98 V, and 13 of 40 at 27 C and 1.62 V (trim bench,
       extracted core, ``--at temp=27``).
     - The passband gain moves with the trim's conditions: the nominal part reads -6.25 dB at ff_hot, -6.52
       dB at ff at 27 C and -6.72 dB at ff at 27 C and 1.62 V. The drift bench trims at 27 C, as a tester
       would, and no sampled row runs there.
     - The window stands 0.6 dB beyond the nominal parts and crossings (-7.32 to -5.15 dB), and the
       attenuation at twice the cutoff refuses a scaled gain column by itself.
   * - One of 40 mismatch samples at ff trimmed at 27 C and 1.98 V peaked by 1.01 dB (trim bench, extracted
       core, ``--at temp=27``), over the 1 dB that row peaking_yield holds at ss_cold.
     - Not analysed. Peaking is highest at ff: the nominal part reads 0.78 dB at ff_hot and 0.72 dB at ff
       at 27 C, the 40 samples at ff_hot reach 0.999 dB, and no sampled row runs at ff.
     - None yet; the peaking of sampled parts at ff is to be read again on the re-sized cell.
   * - THD within -40 dB in only 19 of 40 samples at ss_cold (``thd``, 40 samples, schematic: median
       -39.8 dB, worst -27.9 dB), second harmonic. ``lin_x`` read ``xf_hd2_db`` up to -40 dB.
     - The DVCC mirror load (pfet_01v8_lvt W 2.1 L 0.5, 10.6 mV a device) leaves a constant current that the
       FB pair has to supply at an offset, where its curvature bends XF. Gate-source probes put the load's
       share of i(Z)'s second harmonic at -47 dB, 12 to 14 dB over the next group (see Linearity).
     - Pairs degenerated by 10 kOhm between split sources at 15 uA a side, load at 30 uA and W 6.3, fold
       mirror W 2.5 L 2.5, PMOS half W 8. 38 of 40 within -40 dB, median -47.8 dB, worst -39.4 dB.
   * - ``lin_dvcc`` read 0.0009 to 0.0050 mV of second harmonic under mismatch while the DVCC set the filter's.
     - It holds Y2 on REF, so both pairs see almost no differential signal and their curvature is never used.
     - The DVCC's share under mismatch is read from ``xf_hd2_db`` of ``lin_x`` and the probes.
       ``lin_dvcc`` stays as the nominal check.
   * - Cell loop margin 38 to 48 degrees (``xloop``, schematic) with the mirror load, the output stage and the
       zero device's replica at L 1.
     - The output stage lost gm and doubled its gate capacitance, while the triode zero device, biased from
       the longer replica, fell under 1/gm of the output stage.
     - Not kept. A zero device of W 1.3 with an 8 x 8 um capacitor gave 59 to 74 degrees, but the DVCC then
       lagged 1.67 degrees at 2 MHz at ss_cold (allowance 1.5). The load stays at L 0.5.
   * - ``headroom`` stopped with "no such vector @m.xlpf.xi1.xcore.xmn_taila...[vds]".
     - Its device list still named the DVCC's common tails, which the re-size split into four sources.
     - The list names XMN_taila1, XMN_taila2, XMN_tailb1 and XMN_tailb2.
   * - Output offset sigma 15.9 mV at tt over 40 samples (``offset``, schematic), 10.6 mV before the re-size
       (stretch row offset_sigma, 8 mV).
     - The load carries three times the current at the same density, so its mismatch current is about 1.75
       times larger, and the pairs' Gm is what it was.
     - Open. A load at L 1 would take it back, but costs the loop (entry above).
   * - Two of 40 samples still outside -40 dB at ss_cold (-39.37 and -39.89 dB, seeds 18 and 23).
     - Cancelling each group's drawn mismatch on copies of the two decks: the mirror load (through the DC
       offset at X) and the reference buffer's offset give the most, the DAC and the translinear devices
       less (see Linearity).
     - Open. Row thd_yield holds on the schematic with no sample to spare.
   * - Output noise 184.6, 174.4 and 204.4 uVrms at tt, ss_cold and ff_hot after the re-size (``noise``,
       schematic), against 162.4, 139.3 and 192.5 before, and a design budget of 200 (row 250).
     - ngspice's noise summary of the trimmed filter at ff_hot (a copy of the bench's deck, not kept) gives the
       DVCC 41 % of the output noise power: mirror loads 14.4 %, pairs 12.4 %, their four sources 9.2 % and
       the degeneration resistors 5.2 %.
     - Open. The row keeps 46 uVrms.
   * - Without mismatch the output sat 8.8, -0.9 and 19.4 mV off VCM at the trimmed codes, and the supply
       reached VOUT 16.4, 14.8 and 16.6 dB under the passband gain (tt, ss_cold, ff_hot; the offset and psrr
       benches on the schematic, before the change). On the cell alone Z took 1.8 uA and O 2.9 uA per volt of
       VDD at tt.
     - Each PMOS source at Z and O had its drain at VCM while its twin's drain followed VDD. fold2 carried
       0.3 uA more than fold1, and the TA mirror's output 0.3 uA (tt) to 1.0 uA (ff_hot) more than its diode.
       The common gate sat on vfold, so ndrain followed VDD, and the native follower's drain conductance put
       1.3 uA/V of the supply on Z through the X current.
     - fold2 has a cascode on the common gate's bias, so its drain sits at fold1's. That bias now hangs from
       ngate, so ndrain no longer follows VDD. The TA pair and mirror are cascoded on both sides. The cell
       alone now reads 0.41 uA/V at Z and 0.07 uA/V at O (tt).
   * - With ndrain moved off VDD, the cell's standing current at Z went from +0.28 to -0.35 uA (tt), about
       -6 mV at VOUT.
     - The copies of the two Z mirrors had their drains at Z, 0.25 to 0.4 V above their diodes, and took
       0.3 uA more than the diodes. That had cancelled the NMOS follower's excess current, which the VDD-borne
       ndrain gave it.
     - Both copies are cascoded so that their drains sit at their diodes'. The copies' drain error no longer
       depends on the mirrors' size.
   * - Wide-swing cascodes on REF on both Z mirrors left the bottom mirror's diode-side cascode 38 mV out of
       saturation at ff_hot under the two tones (headroom bench).
     - The class-AB PMOS follower's current nearly stops at its valley, and pdrain falls with it.
     - The bottom mirror keeps its diode and has a native output cascode on a replica stack of bot1 and
       itself. The fold mirror, whose current never stops, keeps the wide-swing cascodes.
   * - The bottom cascode's gate taken from pdrain by a PMOS follower left that follower's current source
       114 mV out of saturation at ss_cold and code 63, and its drain 0.15 V off bot1's at ff_hot.
     - An lvt NMOS cascode's VGS plus the mirror's VGS is 1.55 V at -20 C, and a PMOS VSG does not track an
       NMOS VGS over the corners.
     - A replica stack of NMOS devices, with a native cascode (VGS about 0.2 V), fed from the IB diode.
   * - The TA pair's cascodes on REF left the pair in triode at ss_cold (VDS 0.16 V, Vdsat 0.20 V).
     - An lvt cascode's VGS is 0.62 V at -20 C.
     - The pair's cascodes sit on vtop, about 1.2 V.
   * - The TA mirror's cascodes on a bias under ngate turned the diode-side cascode round at ff_hot.
     - The mirror's gate sits a VSG under VDD, and a bias that does not follow VDD cannot keep its cascode
       above it at 1.98 V.
     - The cascodes sit on vcp, a long pfet_01v8 diode's VSG under VDD.
   * - With vcp's diode at L 3 the headroom bench read 41.7 mV at I1.xmp_ta2 at ss_cold under the two tones.
       At L 4 the diode-side cascode XMP_tac1 keeps 9 mV at ff_hot under the two tones.
     - The bias's VSG less the cascode's grows from 0.25 V at ss_cold to 0.37 V at ff_hot, while the lvt
       mirror's VSG falls to 0.48 V, which leaves about 0.2 V for both margins at ff_hot.
     - L 4, because row headroom holds at ss_cold. The margin at ff_hot is listed here. THD at ff_hot reads
       -47.1 dB.
   * - A static copy of ngate (a native stack on REF) for the fold's bias left the output 4.2 mV off VCM at
       ff_hot, the NMOS follower 41 mV out of saturation there under the two tones, and the trim 2 to 5
       codes higher.
     - With ndrain fixed at ngate the follower has no drain room at its peak. The offset is the X stage's own
       standing current (-0.27 uA at ff_hot, +0.21 uA at ss_cold), from its two bias sources and the PMOS
       follower's drain.
     - vtop comes from a native follower on ngate, so ndrain follows the signal: -1.3, -0.3 and -1.6 mV
       (tt, ss_cold, ff_hot, offset_trimmed bench). The X stage's standing current is now what sets the
       offset, and it is left to the X stage.
   * - Row psrr stays at 19.5 to 20.4 dB (tt, ss_cold, ff_hot) after the fix. At 10 kHz the supply reads
       -40.5, -33.0 and -39.6 dB at VOUT, and the least rejection sits at 1.3 MHz at every corner.
     - The rest is the X current. On the cell alone it takes 0.41 uA/V of the supply at 10 kHz and 2.0 uA/V at
       1 MHz (tt), because XF moves 11 mV/V at 1 MHz (the DVCC's output stage), and at ss_cold 1.1 uA/V at
       10 kHz, where XMP_ib1 runs near its Vdsat and its current follows VDD.
     - None in the Z node. The row stands in signoff/pending.
   * - After the Z node's cascodes the tuning step read 3.14, 3.25 and 2.92 % (tt, ss_cold, ff_hot; tune bench
       on the schematic), against 2.93 and 3.13 % for the same core before the change (tt, ss_cold). The span
       rose to 39.8, 40.7 and 37.9 %.
     - The old common gate on vfold left the NMOS follower 0.30 V of extra drain at code 0 and 0.18 V at
       code 63, so it carried 10.6 % more than its diode at code 0 and 4 % more at code 63. That lifted the
       cell's speed most at the lowest codes and flattened the cutoff's exponent there. With ndrain at ngate
       the follower carries its diode's current at every code.
     - None in the cell. With the span's new room, K = 26 in a scratch copy of the tree read steps of 2.75,
       2.83 and 2.57 % and spans of 37.3, 38.1 and 35.5 % (tune bench, schematic). That run did not check
       the trim, headroom or THD at K = 26. Once the re-sized DVCC and the cascodes were merged, K = 26
       read steps of 2.77, 2.94 and 2.58 % and spans of 37.8, 39.2 and 35.5 % (tune bench, schematic, run
       of the merged cell), with trim, THD, headroom and the cutoff at 85 C and 1.62 V met at the same
       codes, so the DAC now takes K = 26.
   * - The output offset's sigma over 40 samples at tt rose from 10.6 to 11.6 mV (offset bench, schematic,
       row offset_sigma, a stretch row already missed).
     - Not traced. The lossy cells' terminations are about 4 % lighter now that Z and O have high output
       resistance, and the new devices add their own mismatch.
     - None yet.
   * - The planted fault ``ta_tail_row_short`` was not caught: ``signoff run signoff/ratlaf.toml --only faults``
       read no termination figure at any corner, an error where the check needs a row to go from pass to fail.
     - With 28 of the 42 tail fingers the trim's shape check refuses the part (passband gain -4.76 dB at code 20
       at tt against the window of -7.32 to -5.15 dB), so the model bench exits without a code to compare at.
       The refusal comes from the trim, not from the drawing, and the clean run's termination read 0.985 to
       0.988 on the schematic.
     - The model bench compares a part whose curve the trim refuses at the code that the trim's fit picks,
       and says so in its log, so the termination row reads the faulted cell there. The fault itself is
       unchanged.
   * - With the re-sized DVCC and the Z node's cascodes merged, the trimmed offset read -2.9, -4.4 and +0.2 mV
       (tt, ss_cold, ff_hot; offset_trimmed bench, schematic), outside row offset_nominal at ss_cold. Each
       part alone had held the row.
     - At DC the lossless cells null their own inputs, and what is left at VOUT is about twice a lossy
       cell's standing Z current times Rx, plus its TA's offset. The merged cell's mirrors leave that
       current about 0.1 uA short at every corner, with a spread of 4.6 mV between ss_cold and ff_hot.
     - A long narrow source beside fold2 (XMP_ftrim, pfet_01v8 W 0.46 L 8) adds about 0.1 uA at Z and moves
       the offset by +2.1 mV at each corner: -0.85, -2.25 and +2.34 mV. At L 2 the same width moved it by
       +8.5 mV, far more than its share of fold2's width, so the device is long rather than wider fingers in
       the matched fold.
   * - After the Z node's cascodes were drawn, ``patch -p1 --dry-run`` refused the layout hunks of the
       planted faults ``no_miller_cap`` and ``ta_tail_row_short``.
     - Both hunks quote rows of the layout script's placement that the new devices changed (the ratio
       mirror's third row and the supply mirrors' row).
     - The hunks were written afresh from the edited script, with each patch's description and schematic
       hunk unchanged. Each patch then applies and ``make layout`` builds in a copy of the tree.
   * - Row psrr read 20.8, 19.1 and 20.65 dB (tt, ss_cold, ff_hot; psrr bench, schematic, no samples) on
       the merged Z node cascodes, the least at 1.26 MHz. On the cell alone at tt XF moved 4.95 mV/V at
       10 kHz and 10.6 mV/V at 1 MHz, and a probe with the DVCC's three PMOS on a quiet supply took the
       filter's supply gain at 1.3 MHz from -26.6 to -31.7 dB (code 27).
     - The Miller capacitor ran from dvcc_out to XF. Above the DVCC's dominant pole it holds XMP_out's gate
       to XF, so the supply lands on XMP_out's VSG, and the pairs must supply the capacitor's current, which
       leaves an error of about f/fu at XF. At low frequencies XMP_out's drain conductance (gm ro of 24 at
       L 0.5) against a first stage gain of about 8 leaves another 5 mV/V.
     - Attempt on psrr, on a copy of the cell, not kept: NMOS cascodes XMN_dco and XMN_dcd (W 64, L 0.5,
       gates on vtop) under the load mirror, and XC_comp
       (now 9 x 9 um) from XF into the output side's cascode source dvcc_outc. The zero device XMP_zero,
       its replica XMP_zrep and sink XMN_zbias are gone, because nothing feeds forward through the
       capacitor any more. The DVCC's share at VOUT went from -33.2 to -42.7 dB at 1.3 MHz (tt probe), and
       row psrr reads 23.76, 21.27 and 23.22 dB. Loop margin 62.1, 61.6 and 61.9 degrees (xloop), down from
       76, 85 and 73, with the loop's crossing at 50 MHz instead of 100. DVCC lag at 2 MHz 0.44, 0.54 and
       0.47 degrees, THD -53.1, -43.3 and -48.3 dB (before -52.4, -45.1 and -47.0). With a quarter-ID
       sink finger for the replica current that no longer flows, the offset read -1.27, -2.54 and +2.58 mV.
       It was not kept, because only 33 of 40 mismatch samples at ss_cold then held THD within -40 dB (thd
       bench, schematic, 40 samples, -50.2 to -37.8 dB) against 38 for row thd_yield, likely from the loop's
       crossing at half the frequency, and the loop margin kept only 1.6 degrees over the row before any
       extraction.
     - On a probe at the trimmed codes the supply gain at 10 kHz fell from -37.0 to -43.8 dB at tt, but the
       cell's loop margin at code 63 read 46 degrees, and 51 degrees with XC_comp at 12 x 12 or 14 x 14 um
       (xloop cell bench on a copy of the core). With 12 x 12 row psrr read 22.48 and 25.46 dB (ss_cold,
       ff_hot), and at tt the trim refused the part (fit residual 1.99 %), because the slower DVCC bends
       the tuning curve.
     - Not kept. The load's and output stage's gate capacitance sets a pole near the loop's crossing that a
       larger capacitor does not move.
   * - Attempt on psrr: the IB family (XMP_ib, XMP_ib1, XMP_ibref, XMP_bsi) at L 4 and twice the width, with a
       copy of the native stack under XMP_ibref, so that the reference branch's drain sits near ngate and
       follows VDD as XMP_ib1's does.
     - Row psrr read 24.51, 22.02 and 23.80 dB (tt, ss_cold, ff_hot), 0.6 to 0.8 dB better. At L 4 the
       input branch source's drain conductance halves, but its drain junction doubles and couples VDD
       into ngate at 1 MHz, and the reference copy still reaches XMN_ib1 only through ib_ref, whose pole
       sits near 200 kHz under about 1900 um2 of L 4 gates.
     - Not kept: four times the gate area for 0.7 dB. The analysis below shows why no single path closes
       the row.
   * - With the redrawn core extracted, the trim refused the part at ff_hot (passband gain -4.66 dB at code
       24, outside -7.32 to -5.15 dB), while the schematic trimmed at code 19; model_cutoff read 3.8 to 9.8 %
       (full ``signoff run``). The trim bench's table at ff_hot rose from -4.57 dB at 100 kHz to -4.16 dB at
       170 kHz and fell back to -5.6 dB at 1 MHz (code 8); the schematic's was flat within 0.1 dB.
     - The two lossless cells left their TA output O open, so O ran at the TA's whole open-loop gain. In the
       drawing O's met3 riser lay beside ib_stack's, 4.5 fF between them, with more to id_ref, vfold and vtop:
       O's swing reached the fold's and the TA's bias, which feeds back into Z. Probe decks at ff_hot, code 32
       (not kept): with the extracted core in I2 or I3 alone the bump appears, in I1 or I4 (O on Z) it does
       not; the lossless cell's Z node read a conductance of -3.3, -7.8 and -9.7 uS at 100, 200 and 316 kHz
       against +0.2 to +0.6 uS on the schematic, and +0.2 to +0.6 uS again with the 4.5 fF taken out of
       the extracted netlist.
     - The lossless cells tie O to VDD (``cells/ratlaf_lpf.sp``, now ``cells/ratlaf_ladder.sp``): both halves of the TA then draw from VDD,
       the supply takes the tail's constant current, and O has no swing. On the same probe the passband lies
       within 0.1 dB of the schematic's from 10 kHz to 1 MHz with either drawing. O's risers also keep a free met3 slot on
       each side (2.3 fF left to ib_stack), since in the lossy cells O carries Z's signal.
   * - thd_yield read 0.90 (36 of 40 samples within -40 dB) on the extraction at ss_cold, with the nominal
       part at -43.0 dB there (full ``signoff run``, after the lossless cells' O went to VDD).
     - The X stage's second-harmonic null moves with the corner. ``lin_x`` at the trimmed codes' bias
       (schematic, probe decks on copies of the core) put it near a PMOS width of 7.25 at ss_cold, 8.5 at tt
       and 9.5 at ff_hot, so W 8 left ss_cold, where the samples spread most, 4 dB from the row.
     - XMP_diode and XMP_follow at W 7.5. Filter THD on the schematic -52.9 / -46.6 / -46.4 dB (tt /
       ss_cold / ff_hot), and 39 of 40 samples at ss_cold on the extraction (``signoff sim ... thd --corner
       ss_cold --samples 40``, nominal -46.1 dB).
   * - Attempt on the sample spread, not kept: the DVCC loads and output stage in pfet_01v8, which matches
       about twice as well as pfet_01v8_lvt at the same area.
     - At 1.62 V the higher VT took the pairs' drains down: the headroom margin read -2 mV at tt, the
       trim refused the part at ss_cold (fit residual 3.5 %), and the cell's loop margin fell to 46 degrees
       at ff_hot (schematic).
     - Not kept.
   * - offset_nominal read +3.10 mV at ff_hot against -2.89 mV at ss_cold (full ``signoff run`` with the X stage
       at W 7.5).
     - Every cell's DVCC carried the same systematic offset, -3.2 mV at ss_cold and +1.3 mV at ff_hot
       (cell operating point, schematic, code of the trim). XMP_out carries 11 % more than a load at L 0.5,
       and its drain follows VDD, so its gate, and with it the load's drain, moved with the supply.
     - XMP_out at L 0.75 and W 15: the cell reads -2.1 to +0.5 mV and the trimmed output -0.40, -0.24 and
       +0.98 mV (schematic). The larger gate wanted the Miller capacitor at 7.5 x 7.5 um and the zero
       device at W 3.4 to keep the loop margin (74.6, 79.0 and 70.1 degrees, cell bench, schematic). At L 1
       and W 24 the spread fell to 1.1 mV, but the loop margin read 50 degrees at ff_hot and needed a
       10 x 10 um capacitor, which lagged the DVCC by 2.4 degrees at 2 MHz (the allowance is 1.5).
   * - The model's I/Q record, tried on the I-path-only signoff run of 0764afe with the DAC's I outputs
       standing for both paths (``python3 -m ratlaf.records iq --parts 40 --jobs 2`` on a copy of that run's
       ss_cold model folder, model on the extracted cell benches), read 36 of 40 parts at 20 dB of image
       rejection (budget 38 of 40), the least at 17.4 dB, a median of 29.4 dB, and 19 of 40 at 30 dB.
     - The four misses are exactly the four parts whose two paths' cutoffs lie furthest apart, 7.2 to
       11.1 % (the difference has a sigma of 4.1 % over the 40 parts), from the eight cells' own Rx and gm.
       Both paths sit at one untrimmed code, so nothing takes that difference out. The trial leaves out the
       Q outputs' own DAC mismatch, which adds to the difference on the macro.
     - Not fixed. The figure to judge is the record on the macro's own run, beside its trim bench's samples.
       The architecture's fallback (a code per path, each trimmed on its own path) and the 3 % Rx target both
       aim at this spread.

The supply paths after the compensation trial
---------------------------------------------

We split the supply between groups of devices on probe decks of the trimmed filter with that trial's DVCC
(schematic, codes 28 and 37, not kept): each group's VDD pins alone carry the AC, every other group sits on a quiet copy of the
supply, and the contributions add exactly. The figures below are each group's share at VOUT at 1.26 MHz,
where the row's least lies, with the sum at the bottom. The row needs the sum under about 16 mV/V.

.. list-table::
   :header-rows: 1

   * - Group
     - tt (mV/V, phase)
     - ss_cold (mV/V, phase)
     - Mechanism
   * - IB family (XMP_ib, XMP_ib1, XMP_ibref, XMP_bsi)
     - 11.8, -10 deg
     - 20.8, -30 deg
     - XMP_ib1's drain conductance moves the NMOS half's current (13 %/V at tt, 31 %/V at ss_cold, where
       its VSD is 0.23 V). The PMOS half follows through ib_ref only below about 200 kHz, and at ss_cold
       not even there, because XMP_ibref's drain sits 0.32 V under ngate.
   * - Reference buffer (vcm_buf)
     - 9.5, -36 deg
     - 10.0, -35 deg
     - Its own Miller capacitor from OUT1 to REF does to XMP3 what XC_comp did to XMP_out. It peaks at
       -37.3 dB near 1.8 MHz.
   * - DVCC (loads and output stage)
     - 7.3, -41 deg
     - 8.3, -36 deg
     - XMP_out's drain conductance against the first stage gain, flat from DC.
   * - bias_dac outputs
     - 5.4, -8 deg
     - 5.4, -5 deg
     - The cell bias currents follow VDD above 100 kHz.
   * - Fold, TA and ID family
     - 3.3 together
     - 3.3 together
     - Small and partly out of phase.
   * - Whole filter
     - 33.4, -18 deg
     - 44.2, -25 deg
     - -29.5 and -27.1 dB.

The shares have nearly the same phase, so they add. Even with the IB path removed the sum at tt stays near
21.7 mV/V (-33.3 dB), so the row needs the IB path, the buffer and the DVCC's low-frequency term cut together.
The next steps are a reference buffer whose output stage is compensated into a node that follows neither
supply nor output (as planned for its low impedance), an input branch source whose current does not
follow its drain at 0.23 V of VSD, and more first stage gain in the DVCC without the loop margin that the
L 1 attempt lost.

The reference buffer's output stage
-----------------------------------

These come from scratch decks of the ``vcmbuf`` bench's load on the buffer's schematic at the three
corners, which were not kept. The final cell's figures are in the ``vcmbuf`` bench.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Symptom
     - Cause
     - Fix
   * - The first flipped follower read 91 Ohm flat from 2 to 12 MHz with its gate held by an ideal
       capacitor, and 94 Ohm at 12 MHz in the loop.
     - The fast loop's gain is the shunt's gm times the follower's gm ro. At L 0.5 the follower's gm ro is
       about 23, and its sink at L 1 halved the drain resistance again.
     - Follower at L 1 and its sink at L 2, which leaves about 32 Ohm with the gate held.
   * - REF oscillated at 63 to 96 MHz with 130 to 280 mVpp, at every corner and with either outer loop speed,
       while the outer loop's break at the inverting gate read 62 to 105 degrees. The start-up transient
       showed it first, as a REF that never settled.
     - With only the second stage on the follower's gate, REF drags that gate along through the follower's
       Cgs (about 150 fF), and the fast loop around the follower and the shunt loses its phase. The outer
       loop's break does not see this loop.
     - 2 pF MIM from the gate to VSS, and the outer loop slowed to about 3.6 MHz (2 pF Miller capacitor, Rz
       above the second stage's 1/gm) to keep its margin with the gate's new pole.
   * - REF's impedance is 45 to 63 Ohm at 12 MHz against 30 Ohm.
     - With the gate held, the fast loop alone reads 32 to 34 Ohm at 2 MHz and 39 to 48 Ohm at 12 MHz, and the
       slow loop no longer helps there. A fast outer loop (26 MHz crossing) read 16 to 21 Ohm, but only with
       the gate left free, which oscillates.
     - The shunt at L 0.25 and 97 uA, the follower at 31 uA with its sink at L 4, and XMPS at 127 uA (36 uA
       more from VDD) read 18 to 28 Ohm at 12 MHz.

The reference buffer with cascode compensation
----------------------------------------------

These come from the ``vcmbuf`` bench (``signoff sim signoff/ratlaf.toml vcmbuf --corner C --samples 0``,
buffer schematic) and from scratch decks of its load with a fine frequency sweep, which were not kept.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Symptom
     - Cause
     - Fix
   * - The first cascode-compensated buffer never settled in the start-up transient at tt and ss_cold, and
       ref_err read 7.6 mV at ff_hot.
     - The second stage (W 14 L 0.5) needed only 0.24 V of VSG at ff_hot, which put OUT1 0.24 V under VDD and
       the mirror's output device out of saturation. Its larger gm also made the local loop through the
       cascode oscillate.
     - XMP4 at L 2 with the mirror's VSG at its current, so OUT1 sits at MIR, and its gm is halved.
   * - REF's impedance read 15 to 23 Ohm at 12 MHz, but a fine sweep showed a narrow peak near 21 to 23 MHz,
       between the bench's points (190 to 380 Ohm at tt and ff_hot, 1.2 to 2.9 kOhm at ss_cold).
     - With the cascode gates tied to VCM, the compensation current at S1 reached the non-inverting gate
       through their Cgs and VCM's 10 kOhm source.
     - The cascode gates see VCM through 100 squares of poly and a MIM capacitor.
   * - A peak of about 200 Ohm near 20 MHz remained, and the loop broken at the inverting gate read 85 to 93
       degrees of phase margin but only 0.9 to 1.4 dB of gain margin there.
     - Above gm/Cc of the cascode (about 5 MHz) the compensation path is resistive, and the local loop of the
       second stage through the cascode has two nearly integrating poles. More second stage gm made it worse
       (0 dB of margin). A resistor in series with the capacitor turned the compensation off, and the loop
       oscillated near 17 MHz while the AC impedance read 6 to 12 Ohm at 12 MHz.
     - A series RC from OUT1 to VDD (200 squares of poly and a 16 um MIM) gives 5.7 to 6.8 dB of gain margin.
       REF's impedance at 12 MHz rises from about 18 to 22 Ohm at tt, since the peak had lent it gain.
   * - The fast loop's impedance peak near 250 MHz grew from about 1.3 kOhm to 1.8 to 2.4 kOhm with the
       faster shunt.
     - The shorter shunt lightens the follower's drain, and the fast loop crosses higher into REF's 2 pF.
     - A damped 3.3 pF (40 um MIM) behind a short poly resistor on REF, which leaves about 450 Ohm.

The I/Q macro's benches
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Symptom
     - Cause
     - Fix
   * - The trim bench on the macro stopped with "the Q sweep's points are not the I sweep's".
     - ngspice spreads a decade sweep's points so that the last one lands on the stop frequency, so a Q sweep
       from 10 kHz to 5 MHz had other points than the I sweep from 10 kHz to 100 MHz.
     - The Q sweep runs over whole decades of the same grid (100 kHz to 10 MHz), and the bench checks that its
       points are the I sweep's before it divides the two responses.
   * - The first whole ``signoff run`` of the macro had finished only the trim bench's 45 runs after 17
       minutes on 8 cores, on its way to about an hour.
     - Every operating point of the macro went through gmin stepping (about 20 s each, against 8 s for one
       path), and a trimmed bench takes five of them. Newton's method alone does not find the ladders' states,
       whose DC level is set only through the integrators' loops, nor the reference buffer's inner loop.
       Node sets on the states, the references, the buffers and the DAC let one path converge directly with
       1000 iterations, but not the whole macro.
     - Source stepping with KLU (``.options klu noopiter gminsteps=-1``) takes about 9 s an operating point on
       the macro. The trim bench's figures are unchanged to the last printed digit at the three corners, except
       the ss_cold cutoff at 85 C and 1.62 V (1.9808 against 1.9810 MHz). Noise decks keep the default solver,
       because KLU breaks ``.noise``. The thd bench's samples, the tune deck and the offset deck hold the I path
       alone on the shared DAC.
   * - In the clean-clone run of 558105e, one trim sample at ss_cold (seed 34) hung for 15 minutes in its
       second operating point and was stopped by the bench's 900 s limit, so peaking_yield and iq_yield had 39
       values and the run ended SIGNOFF FAIL.
     - To save a parse of the macro at every code, the code was put on the D pins by altering their sources
       without reloading the deck. After the alter, source stepping on that sample did not converge.
     - Every code reloads the deck again (``alterparam`` and ``reset``), which the runs before had done
       without a hang at 43 trim runs. The tune deck goes back to the same.
   * - The offset deck's operating point in that run converged only by ngspice's transient fallback (signoff's
       note), so a node could have been left unsettled.
     - With ``.options klu noopiter gminsteps=-1`` ngspice's source stepping did not find the one-path
       operating point in at least one run, and ngspice fell back on a transient.
     - The offset deck keeps ngspice's default gmin stepping.
   * - The supply rejection fell from 19.4, 18.2 and 19.2 dB to 8.35, 8.10 and 7.85 dB (tt, ss_cold, ff_hot)
       with the new reference buffer.
     - The buffer's Miller capacitor ran from GATE to OUT1. Above the outer loop's dominant pole it pinned OUT1
       to GATE, so the PMOS second stage (source on VDD) acted as a diode from VDD into GATE, and REF follows
       GATE. A probe at tt read VDD to GATE at -43.5 dB at 10 kHz and -6.9 dB at 2 MHz, with OUT1 at 0 to
       +2 dB, and the ``vcmbuf`` bench's new ``ref_supply_db`` read -7.1, -7.2 and -6.8 dB.
     - The Miller current now goes into the source of an NMOS cascode above the input pair (cascode
       compensation), so OUT1 follows VDD through the mirror and GATE stays quiet. ``ref_supply_db`` reads
       -38.6, -37.6 and -39.1 dB.
   * - A whole ``.ci/run`` of the macro took 36 minutes on a clean clone against 25.
     - The eight extracted cores make each operating point of the macro cost about 9 s (source stepping, KLU)
       against 20 s with gmin stepping, and a trimmed bench needs four or five of them. The 40 samples of
       the trim bench (whole macro) and of the thd bench (one path) take more than half of the run.
     - Both paths are read from one AC with the Q input in quadrature, the supply rejection and the offset
       ride on the noise bench's trim, and the sampled thd, offset and tune runs hold one path. The run still
       exceeds 25 minutes; keeping the ngspice session open across the trim (one parse, no reloads) is the
       next step.
   * - The clean-clone ``.ci/run`` of 6adb204 took 32.6 minutes (28.8 in the landing CI), still over 25.
     - A probe of one trim sample at ss_cold (seed 7) found each of its four operating points of the macro at
       about 3500 source-stepping iterations of 8 ms, 28 s each, and every ``ac`` started its own operating
       point afresh. Parsing the macro with the mismatch models took another 7 s a deck, and a reset reloads it.
     - A bench now finds the I path's own operating point once, by source stepping at code 32 (about 1900
       iterations, 6 s at ss_cold), and every deck of that bench starts from it as nodesets, copied onto both
       paths for the macro. Newton then converges in 12 to 16 iterations at any code, and a session moves
       from code to code by altering the D pins' sources, so the deck is parsed once. The figures of a trim
       sample are unchanged to the last printed digit. The tune deck became a command of one such session,
       the THD transient runs at a 20 ns step and the two-tone transient settles for 5 us instead of 10 (each
       checked against the old setting, see ``ratlaf/bench.py``).
   * - With a nodeset taken at code 32, the operating point at codes 0 to 31 fell back to source stepping,
       while codes 36 to 63 converged in about 12 iterations, on the macro and on one path alike.
     - The nodesets held the D pins and the DAC's bit nodes at code 32's levels. Newton failed whenever the new
       code turned a bit off (32 to 31, 8 to 4, 8 to 32), and converged whenever it only turned bits on.
     - The D pins and the bit nodes are left free.
   * - The tones and headroom benches stopped with "doAnalyses: out of memory" at their transient, once they
       started from nodesets.
     - The two-tone deck puts the 8 MHz source between the 300 kHz source and the 1 kOhm, so ``vin_source``
       joins two voltage sources and has no diagonal entry in the matrix. KLU cannot add one for a nodeset,
       and ngspice reports that as a failed allocation.
     - Every source's own node is left free as well; such nodes need no start anyway.
   * - The tune bench's step at ss_cold read 2.883 % with source stepping and 2.924 % from the nodesets, and
       single cutoffs differed by up to 0.17 %.
     - At ngspice's default reltol of 1e-3 an operating point may stop about 1 mV from the solution, which
       moves a cutoff by up to 0.18 % (code 9 at ss_cold against a reltol of 1e-6). Source stepping does not
       converge at 1e-6.
     - Decks that start from nodesets solve their operating point to a reltol of 1e-5, within 10 Hz of 1e-6
       at codes 0, 1 and 9. Transients keep their own tolerance (1e-4 for THD, the default for the tones).
   * - Two faster ways to the operating point gave a wrong one without an error.
     - ngspice's transient operating point (``optran``) stopped after 4 us with VOUT still 1.0 V under VCM,
       and source stepping in a fixed number of steps (``srcsteps`` of 10 or 30) converged to a state with
       VOUT 1.016 V under VCM. Both were returned as the operating point.
     - Neither is used. The seed comes from ngspice's dynamic source stepping, as the operating points did
       before, and a bench refuses a seed whose VOUT lies more than 0.2 V or whose REF lies more than 50 mV
       from VCM. Since the DC equations hold a false state, the new ``startup`` bench powers the whole macro
       up from zero (own rows startup and startup_settled): at ss_cold both outputs sit within 0.47 mV of VCM
       20 us after the ramp.
   * - The first clean-clone run with the startup row failed it at ff_hot: 3.98 mV against 3 mV.
     - The row had taken offset_nominal's window, but it reads code 32, where the DC offset at ff_hot is
       3.98 mV (offset_nominal reads the trimmed code 19). A transient run on to 60 us stayed at 3.984 mV, so
       the part had started and settled.
     - The row holds both outputs within 20 mV of VCM, far inside the false state's 1 V, and row
       startup_settled holds their movement between 15 and 20 us after the ramp under 100 uV.
   * - After the new reference buffer the tuning span at ff_hot read 34.93 %, under the locked 35 %, while the
       step at ss_cold read 2.92 % against 3 %.
     - The old buffer's REF read about 18 Ohm, mostly inductive, at 2 MHz, and lifted the cutoff at the
       high codes by about 0.2 %. The new one reads 6.6 Ohm there. K = 26 had left only that much margin on
       each side, and K cannot move without costing the other row.
     - The DAC's MSB carries 33 units, one over binary. Code 63 gains 1.1 % of current, the span at ff_hot
       reads 35.15 % and the jump from code 31 to 32 stays near 2.2 % at ss_cold. The trim fits the cutoff
       against the DAC's units, not the code. Fitted against the code, the kink put the residual at 85 C and
       1.62 V (ss_cold) at 1.78 %, over the 1.5 % guard.
   * - Row iq_yield read 40, 39 and 37 of 40 samples at 20 dB in three netlists of the macro (the clean-clone
       run of 6adb204, the run with the cascode-compensated buffer and the one with the 33-unit MSB), against
       38 of 40. The model's record reads 37 of 40.
     - Each netlist draws its own mismatch samples, since the draws follow the device list, and the design
       sits at about the row's yield. In the failing samples the Q path's cutoff lies 9 to 11 % from the I
       path's at the code that the I path trims to (the trim bench's 40 samples at ss_cold spread the
       difference with a sigma of 4.2 %). The DAC's outputs of the two paths differ by only about 1 % in
       those samples (the macro's operating point), so the cells' own mismatch sets the difference, more
       than the 2 % per path that 4 % of Rx per cell would give.
     - Not yet fixed. The row stays in ``signoff/pending``. The fallback that the plan records is a code per
       path, trimmed on each, which takes the difference down to a fraction of a code step; the other way is
       the cells' Rx match (design target 3 % a cell).

The slow part at 85 C and 1.62 V
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Symptom
     - Cause
     - Fix
   * - At ss with res and cap high, 85 C and 1.62 V, the trim refused slow parts and THD missed -40 dB.
       On the extracted macro of 074bfbd the nominal part trimmed to code 58 and read -40.2 dB, two of the
       first four mismatch samples of the thd bench were refused, and the headroom bench read -29.8 mV (I1's
       fold mirror XMN_fd under the two tones; -6.3 mV with the THD tone, 12.1 mV at code 63 at rest).
     - The slow part needs the top of the DAC at 85 C, and the stacks lose room there. The fold mirror (W 2.5
       L 2.5) reached 371 mV of Vdsat at code 63 under its cascode on REF, and the fold sources (W 64) 154 mV.
       A part whose output sat about 20 mV above VCM clipped its fold sources at the tone's peaks, so the
       second harmonic followed the sample's DC offset (operating-point probes and the harmonics of the thd
       bench's files). Samples asked for codes beyond 63 (code 64 on the schematic), and fc^2 bends against the units
       at 85 C: the nominal part's fit read a residual of 1.47 % (extracted) and 1.59 % on the schematic
       with the first new fold mirror, against the 1.5 % guard.
     - Attempts at 85 C and 1.62 V, thd bench, the schematic unless marked. (1) Fold mirror W 7 L 1.8
       (Vdsat 181 mV at code 63): the nominal part read -39.2 dB at code 61, and samples 1 to 8 held 3 within
       -40 dB; the PMOS half at W 8 and W 8.75 lowered the codes but not the THD. (2) With the capacitors 6 %
       smaller, 4 of 8; with fold sources of W 128 as well, 8 of 8, the worst -40.1 dB. (3) The common
       gate's replica at W 8, which sets ndrain and zfold lower: 8 of 8, the worst -41.5 dB, but on the
       extracted macro ss_cold's THD yield fell to 35 of 40, the headroom row to 47.8 mV (the NMOS follower
       under the two tones) and offset_nominal to -3.3 mV at tt, so it went back. On the extracted macro,
       with the fold mirror at W 5 L 2 (its pole near the bottom mirror's): the capacitors 6 % smaller read
       19 of 20 at 85 C but 36 of 40 at ss_cold; the old fold mirror 35 of 40 at 85 C; 15 kOhm of DVCC
       degeneration 39 of 40 at ss_cold but 15 of 20 at 85 C; the capacitors 3 %
       smaller 39 of 40 at ss_cold and 34 of 40 at 85 C (18 of samples 1 to 20). Fold sources of W 96 L 1.5
       (schematic) read 18 of 20 at 85 C. Wider fold sources took 0.14 % off the span at ff_hot (34.94 against
       35.08 %, schematic), so the DAC's MSB carries 34.5 units.
       Kept: fold mirror W 5 L 2, fold sources W 128, capacitors 3 % smaller, MSB 34.5 units and the guard at
       2.5 %, which still refuses the garbled case at 3.7 %. On the extracted macro (the clean-clone run of
       7f9755c) the trim accepts all 20 samples at 85 C and 1.62 V,
       each within 1.92 to 2.08 MHz at codes 48 to 60 (row trim_yield_hot_low); the fits read residuals of
       up to 1.63 %, and the passband gains reach -5.17 dB, 0.02 dB inside the trim's window. THD holds in
       18 of 20 (row thd_yield_hot_low, pending): the THD tone leaves the nominal part's stacks 71.5 mV, and the failing samples' second harmonic comes from their mismatch. The headroom at 85 C reads
       20.5 mV, I1's PMOS follower under the two tones (row headroom_hot_low, pending), and 97.4 mV at code 63
       at rest. At ss_cold THD holds in 39 of 40 and the headroom row reads 61.1 mV. Across the variants
       ss_cold's THD yield read 35 to 39 of 40, since each netlist draws its own samples, with medians near
       -47.5 dB and a spread of 4 to 5.5 dB, like the earlier record's median of -47.8 dB: the row sits near
       its yield in all of them.

Fast silicon at -20 C
---------------------

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Symptom
     - Cause
     - Fix
   * - At ff with res and cap low, 1.98 V and -20 C the trimmed part reads -36.34 dB of THD at code 8, and
       at 1.62 V and -20 C -38.49 dB at code 11, against at most -40 dB (thd bench, extracted core,
       ``signoff sim signoff/ratlaf.toml thd --corner ff_hot --at temp=-20 [--at vdd=1.62] --samples 0``).
       The rows had run THD at tt, ss_cold and ff_hot alone, and the crossings had no fast, cold case.
     - The X stage's second harmonic. ``lin_x`` at ff, -20 C and code 8 reads x_hd2_db -34.7 dB against
       -55.8 dB at ss_cold and code 32 (extracted); the DVCC's share is small there (xf_hd2_db -54.7 dB,
       ``lin_dvcc`` hd2_mv 0.0009), and so is the TA's (``lin_ta`` hd2_db -58.6 dB at code 10). Each half
       of the class-AB stage carries a second harmonic 23 to 27 dB under i(Z)'s fundamental, and the
       stage keeps their difference, so it cancels only where the native and PMOS curvatures match. The
       PMOS width puts that null at ss_cold for the THD yield. Probes on a scratch copy of the core in the
       ``lin_x`` drive (schematic, not kept) read the signed second harmonic of i(Z) at +1.68 % of the
       fundamental at ff, -20 C, code 8 and +0.02 % at ss_cold, code 32; process and supply account for
       about 1.15 % of that, the code for 0.5 %.
     - Not fixed: row thd_cold_fast stays pending at -36.34 dB. Three attempts on the thd bench of the macro,
       each judged against the rows that hold now. (1) The null moved towards fast silicon, the PMOS diode and
       follower from W 7.25 to W 8.5 and 9 (extracted): -40.04 and -40.91 dB at ff, -20 C, 1.98 V (codes 7 and
       6), but the nominal part at ss_cold fell from -48.5 to -40.85 and -39.22 dB, so the thd row fails at
       ss_cold at W 9; at W 8.5 the samples at ss_cold, which spread 4 to 5.5 dB, were not run. (2) The PMOS
       wells on ngate, which gives the PMOS a reverse body bias of the native stack's VGS, W 5.0 to 5.5
       (schematic); in the probes the spread between ss_cold and fast, cold silicon fell from 1.7 to 1.15 %.
       The fast, cold part read -38.8, -40.4, -42.1 and -43.6 dB at W 5.0, 5.15, 5.3 and 5.5, and the nominal
       ss_cold part -49.3, -45.5, -42.9 and -40.5 dB. At W 5.3 the THD yield at ss_cold held (39 of 40), but
       pgate sits about 90 mV lower: the headroom row read 45.8 mV at W 5.0 (I1's XMN_ib1 under the two tones),
       and at 85 C and 1.62 V the trim refused 8 of 40 samples at W 5.3 (passband gain up to -4.92 dB, as gm Rx
       fell 4 %). (3) The PMOS wells on vtop, 0.20 to 0.27 V above XF, W 5.4, and the TA tail at 45 fingers to
       restore gm Rx (extracted, a whole signoff run of that tree): thd_cold_fast read -41.89 dB and the
       headroom row 64.1 mV, but thd_yield fell to 34 of 40 (median -42.0 dB), tune_span to 33.05 % at ff_hot
       against 35 (1.558 MHz at code 0, 3.096 MHz at code 63), thd_yield_hot_low to 14 of 20 and
       headroom_hot_low to -2.9 mV. Two rows that hold would have been lost, so the core stays at W 7.25 with
       its wells on the sources. In the probes neither a native stack of two or four devices, nor a PMOS of L
       0.5 to 2, nor a 5 V native took the spread under about 1.1 %, and with 1.5 or 2 times the X branch
       current the second harmonic at ss reached 2 to 4 % of the fundamental. Wells held 0.6 V above REF by an
       ideal source took the spread between ss_cold and fast, cold silicon near zero, but wells on VDD took
       0.14 V from pgate at ss_cold, where XMN_ib1 has no such room. Not tried: an X stage whose two halves are
       of one kind (a balanced stage), which needs a second DVCC output and a second X stage in each cell.

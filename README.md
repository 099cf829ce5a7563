# Ratlaf

Ratlaf is the channel-select filter pair of a low-power zero-IF receiver on SKY130: an I/Q macro of two
matched fourth-order Butterworth low-pass filters with a trimmed 2.0 MHz cutoff and -6 dB of passband gain.
Each path is a leapfrog simulation of the doubly terminated LC ladder (Rs = RL = 1, L1 = 0.7654, C1 = 1.8478,
L2 = 1.8478, C2 = 0.7654), built from four DVCCCTA integrators on grounded MIM capacitors. The macro runs from
1.62 to 1.98 V and from -20 to 85 C, and ships as a hard macro with its production trim procedure.

Each time constant is set by the intrinsic X resistance Rx of a class-AB translinear loop and by the Z-to-O
transconductance gm of the same cell. One bias current sets both through a fixed mirror ratio, so gm Rx stays
near one while a 6-bit DAC moves the bias, and the cutoff follows the square root of the bias current. Both
paths take their bias from one DAC at one code, which the trim picks on the I path, so the DAC's own
variation moves the two paths together. Each path has its own reference buffer, so that one path's X
currents stay off the other path's cells.

```
 VCM ──┬─► vcm_buf (I) ──► REFI ──► every X and reference input of the I ladder
       └─► vcm_buf (Q) ──► REFQ ──► the same for the Q ladder
 IREF ─┐
 D[5:0]┴─► bias_dac ──► IB/ID 1..4 of I, IB/ID 1..4 of Q (scaled by the code), IBUFI, IBUFQ (fixed)

 VINI ─► I ladder ─► VOUTI        VINQ ─► Q ladder ─► VOUTQ
```

Each ladder (`cells/ratlaf_ladder.sp`) is the same leapfrog of four integrators:

```
         +---------- V2 <-----------+   +---- VOUT <---------+
         v                          |   v                    |
 VIN -->[Y1 Y2] I1 --> vI1 -->[Y1 Y2] I2 --> V2 -->[Y1 Y2] I3 --> vI3 -->[Y1 Y2=REF] I4 --> VOUT
        lossy C1              lossless C2          lossless C3    |      lossy C4
                     ^                                             |
                     +------------------ vI3 <---------------------+
```

The reference buffer is a PMOS follower with its source on REF, a current source from VDD and an NMOS shunt
driven from the follower's drain, inside a slow two-stage loop that holds REF at VCM. The fast local loop
keeps REF low in impedance far above the band, where the first integrator's X current is VIN/Rx, so the
stopband keeps falling to 100 MHz. The slow loop's compensation current returns into the source of a cascode
above its input pair, so its second stage does not carry the supply onto the follower's gate.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VINI, VINQ | in | the mixer's I and Q outputs, at VCM (source impedance 1 kOhm) |
| VOUTI, VOUTQ | out | filtered signals at VCM, each drives a gate of up to 0.2 pF |
| VCM | in | common-mode reference, 1.015 V at every supply (a gate input) |
| IREF | in | 10 uA bias current into the pin |
| D0..D5 | in | trim code of both paths, static CMOS levels, D5 is the MSB (34.5 DAC units, one and a half over binary) |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Results

The figures below come from one `signoff run signoff/ratlaf.toml`, the one inside `.ci/run` on a clean
clone of c11c6f9 on 2026-12-25 (the netlists of 7f9755c, whose run read the same figures; the row at fast
silicon and -20 C is new), with the DVCCCTA core as its drawn layout, extracted with capacitance only
(`make layout`), in all eight integrators, and the DAC and reference buffers as schematics. signoff labels these rows "on the schematic" because those blocks are not
drawn; the netlists in the run folders carry the core's extraction. Every row is read on the I path of the
macro, with the Q path present and its input at VCM through 1 kOhm, and the part is trimmed by the
production procedure at each corner. The sampled rows come from fixed-seed mismatch runs: 40 at ss_cold, and
20 at ss with res and cap high, 85 C and 1.62 V. The trim bench's samples are of the whole macro and serve
both the peaking and the image rejection. The thd bench's samples, the offset deck and the tune bench hold
the I path alone on the shared DAC. The rows marked "own" are the project's.

| Row (limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Trim code | 24 | 32 | 16 | trim |
| Cutoff (1.92 to 2.08 MHz) | 2.004 | 2.019 | 1.992 | trim |
| Attenuation at 4 MHz (at least 20 dB) | 26.8 | 26.2 | 27.5 | trim |
| Peaking at most 1 dB, share of 40 samples (at least 0.95) |  | 1.00 |  | trim, ss_cold |
| Stopband, least rejection 12 to 100 MHz (own, at least 60 dB) | 66.8 | 65.7 | 68.1 | trim |
| Q path's cutoff at the I path's code (own, 1.92 to 2.08 MHz) | 2.004 | 2.019 | 1.992 | trim |
| Image rejection at least 20 dB, share of 40 samples (own, at least 0.95) |  | 0.875, pending |  | trim, ss_cold |
| Image rejection at least 30 dB, share of the same samples (stretch, at least 0.95) |  | 0.325 |  | trim, ss_cold |
| THD at 100 mVpp out, 300 kHz (at most -40 dB) | -50.0 | -48.5 | -44.9 | thd |
| THD within -40 dB, share of 40 samples (own, at least 0.95) |  | 0.975 |  | thd, ss_cold |
| THD at 100 mVpp out at ff with res and cap low, 1.98 V, -20 C (own, at most -40 dB) |  |  | -36.3, pending | thd, ff at -20 C |
| Trim accepted, cutoff within 1.92 to 2.08 MHz, share of 20 samples at 85 C and 1.62 V (own, at least 0.95) |  | 1.00 |  | thd, ss at 85 C |
| THD within -40 dB, share of the same samples (own, at least 0.95) |  | 0.90, pending |  | thd, ss at 85 C |
| Output noise 1 kHz to 4 MHz (at most 250 uVrms) | 201 | 189 | 223 | noise |
| Supply current at code 32, one path's share (at most 0.9 mA) | 0.875 |  |  | idd |
| Tuning span (at least 35 %) | 37.45 | 38.81 | 35.07 | tune |
| Tuning step (at most 3 %) | 2.73 | 2.91 | 2.55 | tune |
| Pass tone gain (-7 to -5 dB) | -6.05 | -6.10 | -6.02 | tones |
| Stop tone rejection (at least 40 dB) | 51.3 | 50.6 | 52.1 | tones |
| Crosstalk to the quiet Q output (own, at least 50 dB) | 108 | 107 | 107 | tones |
| X-follower phase margin in the filter (at least 60 deg) | 68.3 | 75.4 | 64.4 | xloop |
| Buffer phase margin (at least 60 deg) | 83.0 | 87.4 | 78.2 | vcmbuf |
| REF - VCM (own, within 5 mV) | 0.02 | 0.00 | 0.05 | vcmbuf |
| REF impedance at 12 MHz (own, at most 30 Ohm) | 21.9 | 18.3 | 27.5 | vcmbuf |
| REF impedance at 30 MHz (own, at most 100 Ohm) | 43.9 | 39.1 | 51.2 | vcmbuf |
| REF impedance at 100 MHz (own, at most 300 Ohm) | 119 | 92 | 159 | vcmbuf |
| Supply to REF, 10 kHz to 2 MHz (own, at most -30 dB) | -38.6 | -37.6 | -39.1 | vcmbuf |
| Saturation margin (own, at least 50 mV, ss_cold) |  | 61.1 |  | headroom |
| Saturation margin at 85 C and 1.62 V (own, at least 50 mV, ss) |  | 20.5, pending |  | headroom |
| Cutoff at 85 C and 1.62 V (own, 1.92 to 2.08 MHz) |  | 2.008 | 2.017 | trim |
| VOUT - VCM, trimmed, no mismatch (own, within 3 mV) | -1.77 | -1.16 | -1.42 | noise |
| Outputs 20 us after a power-up ramp, code 32 (own, within 20 mV) | 0.45 | 1.16 | 3.15 | startup |
| Supply rejection, 10 kHz to 2 MHz (own, at least 30 dB) | 19.4, pending | 18.5, pending | 19.1, pending | noise |
| Drift after a 27 C trim, -20 / 85 C (stretch, at most 12 %) | 8.5 / 6.6 | 9.1 / 6.7 | 7.9 / 6.5 | drift |
| Output offset sigma, 40 samples, code 32 (stretch, at most 8 mV) | 16.9, missed |  |  | offset |
| Termination gm Rx / (alpha beta) at the trimmed code (own, 0.94 to 1.06) | 1.000 | 1.002 | 0.998 | model |
| Model cutoff against the transistors' (own, at most 3 %) | 0.42 | 0.18 | 0.60 | model |

The macro draws 1.750 mA at tt and code 32, so one path's share is 0.875 mA. One THD sample at ss_cold
reads -37.3 dB and the rest lie within -40 dB. The outputs also settle: neither moves by more than 100 uV
between 15 and 20 us after the power-up ramp (own row startup_settled).

At ss with res and cap high, 85 C and 1.62 V, the slow part trims to code 51 and its 20 samples to codes 48
to 60, every one accepted and within 1.92 to 2.08 MHz. The fold mirror's and the fold sources' Vdsat, which
had run out of room there, and the capacitors, which had put some samples beyond code 63, were re-sized
(`doc/failures.rst`, The slow part at 85 C and 1.62 V). The THD there holds in 18 of the 20 samples, and the
saturation margin under the two tones reads 20.5 mV, at I1's PMOS follower; both rows stay pending after
three recorded attempts.

At ff with res and cap low and -20 C the trimmed part reads -36.3 dB of THD at 1.98 V (code 8) and
-38.5 dB at 1.62 V (code 11), against -40 dB (extracted core, no mismatch; the clean-clone run of
c11c6f9 at 1.98 V and `signoff sim` of the same netlists at 1.62 V). The X stage's second harmonic cancels between its native and PMOS halves only near ss_cold,
where the null sits for the THD yield; own row thd_cold_fast stays pending after three recorded attempts
(`doc/failures.rst`, Fast silicon at -20 C).

Five own rows stay in `signoff/pending`: the supply rejection, the image rejection, the THD and the
saturation margin at 85 C and 1.62 V, and the THD at fast silicon and -20 C. The tuning step meets its locked 3 % at every corner and is judged
by signoff. The supply rejection misses its own 30 dB at every corner; the cells and the DAC hold it near
19 dB (`doc/failures.rst`). The image rejection reaches 20 dB in 35 of the 40 samples,
against 38 (the least 16.4 dB, the median 26.5 dB). Earlier netlists of the macro read 40, 39 and 37 of 40,
and the model predicts 37, so the design sits near the row's yield. In the failing samples the Q path's
cutoff lies 6 to 10 % from the I path's at the shared code, which the cells' own mismatch sets. The fallback
that the plan records, a code per path, is the next step. The output offset sigma and the 30 dB image
rejection, both stretch rows, are missed as well.

A whole `.ci/run` on a clean clone of c11c6f9 took 16.4 minutes on 8 cores, with nothing else running on
the machine. Every deck starts its operating point from the I path's own one, found once per bench by source
stepping and copied onto both paths as nodesets, so Newton converges in about 15 iterations instead of
thousands of source steps (`doc/failures.rst`, The I/Q macro's benches).

The drawn core (`signoff run signoff/dvcccta.toml`, SIGNOFF PASS in the same run) has zero DRC errors in the
kit's KLayout deck and in Magic, matches its schematic in LVS, and takes 12676 um2 against a target of about
6000 um2. Its picture is `doc/dvcccta_layout.png`. The crossings (`doc/crossings.rst`) were run again on
the tree of 7f9755c: every block works at all four, but the tuning span falls to 34.9 % at ff_hot_low and
ff_hot_rc_high, and REF reads just over 30 Ohm at 12 MHz at the two hot crossings at 1.62 V.
`doc/linearity.rst` gives each distortion mechanism's share and `doc/headroom.rst` the windows, the
buffer's among them. The datasheet's Limits section lists the architecture's design budgets that the macro
misses while its rows hold.

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, every characteristic at each
corner with its source, the model beside the transistors, the I/Q match against the model, the typical
curves and the trim procedure as a tester runs it.

## Model

`ratlaf/model.py` builds the leapfrog from four non-ideal integrators and solves it node by node: each cell's
Rx, alpha, beta, gm, excess phase (one pole at its 2 MHz lag), port admittances, rest currents and noise
densities, all read by the cell benches of `benches/cell/` on the extracted core at the trimmed code's bias,
with REF's impedance and noise and the DAC's noise from `benches/blocks/`. The `model` bench trims the part,
runs those benches and prints the model's cutoff, gain, peaking, attenuation and noise beside the
transistors'; row model_cutoff holds the cutoff to 3 %. `make records` (outside CI) writes
the long records from the last `make signoff` run: THD against output level, the cutoff over temperature
after one trim at 27 C, and the peaking and the I/Q image rejection of sampled parts at ss_cold; `make datasheet`
draws the curves.

## Use

The two commands do all the set-up on a fresh machine with ngspice, the SKY130 kit under `$PDK_ROOT` and
`signoff` installed (`.ci/run` installs the Python packages first).

```
make          # gm/ID tables, corner headers, and the filter trimmed at typical: its response printed and plotted
make check    # the Python tests, then signoff run on signoff/ratlaf.toml and signoff/dvcccta.toml
```

`make` also draws the core into `build/layout/` and leaves the plot in `build/response/response_tt.png`.
Its trim code and cutoff are those of signoff's `trim` bench on the schematic at tt, because every own
ngspice run (gm/ID sweeps, `make`'s response, the records) goes through `ratlaf/spice.py`, which starts
ngspice with the kit's settings that signoff writes into its own `.spiceinit`.
`make crossings` runs each block's shortest bench at the four crossings, and `make headroom` writes the
windows of `doc/headroom_windows.rst` from the gm/ID tables. The trim procedure runs on its own on a tester's
table of code, frequency and gain in dB at codes 8, 32 and 56, on the grid of 100 kHz to 10 MHz at 50 points a
decade:

```
python3 -m ratlaf.trim table.csv
```

It prints each cutoff, the fit residual, the shape of the curve at the picked code and the code, or refuses
the table with the reason. The shape's windows come from the trim bench's tables at the corners, their
mismatch samples and the crossings; `make trim-tables` reruns those and copies the extremes into
`tests/cases/trim/`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine. It runs every bench at the three corners
of the limits (tt; ss, 1.62 V, -20 C; ff, 1.98 V, 85 C), the fixed-seed mismatch runs, and the planted
faults in `tests/faults/`, and holds each figure to the specification. `signoff/ratlaf.toml` holds the
filter's rows on the extracted core; `signoff/dvcccta.toml` checks the drawn core (DRC, LVS, extraction and
its own loop margin) and runs the cell benches of `benches/cell/`. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, which `.ci/run` prints.

## Files

| Path | Content |
|---|---|
| `cells/` | dvcccta_core, bias_dac and vcm_buf (the listed cells), the dvcccta wrapper, one path's ladder ratlaf_ladder and the I/Q macro ratlaf |
| `benches/` | plain ngspice decks of the filter, the shared pin drive, cell benches under `cell/` and block characterisation decks under `blocks/` |
| `layout/` | the drawing script of dvcccta_core (gdstk) and its picture |
| `crossings/` | the configuration of the crossing runs |
| `ratlaf/` | gm/ID tables, corner headers, trim procedure, measurements, command benches, headroom windows, the filter model and its long records |
| `signoff/` | configuration, the locked limits and the pending list |
| `tests/` | Python tests, trim cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet and its curves (drawn by `doc/plots.py`), headroom, linearity, crossings, design review, design failures and the layout picture |

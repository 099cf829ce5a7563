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
stopband keeps falling to 100 MHz.

## Pins

| Pin | Direction | Use |
|---|---|---|
| VINI, VINQ | in | the mixer's I and Q outputs, at VCM (source impedance 1 kOhm) |
| VOUTI, VOUTQ | out | filtered signals at VCM, each drives a gate of up to 0.2 pF |
| VCM | in | common-mode reference, 1.015 V at every supply (a gate input) |
| IREF | in | 10 uA bias current into the pin |
| D0..D5 | in | trim code of both paths, static CMOS levels, D5 is the MSB |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Results

The figures below come from one `signoff run signoff/ratlaf.toml`, the run of 0764afe on 2026-12-24 (the report in
`build/signoff/ratlaf/`; the datasheet takes its figures from the same run),
with the DVCCCTA core as its drawn layout, extracted with capacitance only (`make layout`), and the DAC and
reference buffer as schematics. signoff labels these rows "on the schematic" because those two blocks are
not drawn; the netlists in the run folders carry the core's extraction. The part is trimmed by the
production procedure at each corner. The peaking and THD yields and the offset sigma come from 40 fixed-seed
mismatch samples. The rows marked "own" are the project's: the cutoff at 85 C and 1.62 V (the ss_cold and
ff_hot corners moved to that temperature and supply, with their res and cap), the termination, the model,
REF's error, the headroom, the THD yield, the supply rejection and the trimmed offset.

| Row (limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Trim code | 26 | 36 | 19 | trim |
| Cutoff (1.92 to 2.08 MHz) | 1.989 | 2.011 | 2.013 | trim |
| Attenuation at 4 MHz (at least 20 dB) | 26.8 | 26.1 | 26.9 | trim |
| Passband peaking (dB) | 0.58 | 0.43 | 0.83 | trim |
| Peaking at most 1 dB, share of 40 samples (at least 0.95) | | 1.00 | | trim, ss_cold |
| THD at 100 mVpp out, 300 kHz (at most -40 dB) | -50.3 | -49.1 | -45.4 | thd |
| THD within -40 dB, share of 40 samples (own, at least 0.95) | | 0.975 | | thd, ss_cold |
| Output noise 1 kHz to 4 MHz (at most 250 uVrms) | 197 | 186 | 219 | noise |
| Supply current at code 32 (at most 0.9 mA) | 0.784 | | | idd |
| Tuning span (at least 35 %) | 37.6 | 39.0 | 35.4 | tune |
| Tuning step (at most 3 %) | 2.75 | 2.94 | 2.58 | tune (see below) |
| Pass tone gain (-7 to -5 dB) | -5.95 | -6.02 | -5.87 | tones |
| Stop tone rejection (at least 40 dB) | 50.5 | 50.0 | 51.3 | tones |
| X-follower phase margin in the filter (at least 60 deg) | 68.3 | 75.0 | 64.1 | xloop |
| X-follower phase margin, drawn cell alone (at least 60 deg) | 68.4 | 75.5 | 64.4 | xloop (dvcccta) |
| Buffer phase margin (at least 60 deg) | 65.9 | 68.3 | 66.6 | vcmbuf |
| REF - VCM (own, within 5 mV) | 0.23 | -0.43 | 1.35 | vcmbuf |
| Saturation margin (own, at least 50 mV, ss_cold) | | 53.6 | | headroom |
| Cutoff at 85 C and 1.62 V (own, 1.92 to 2.08 MHz): code, MHz | | 57, 1.993 | 22, 2.001 | trim |
| VOUT - VCM, trimmed, no mismatch (own, within 3 mV) | -0.60 | -0.42 | 0.88 | offset_trimmed |
| Supply rejection, 10 kHz to 2 MHz (own, at least 30 dB) | 19.4, missed | 18.2, missed | 19.2, missed | psrr |
| Drift after a 27 C trim, -20 / 85 C (stretch, at most 12 %) | 7.7 / 7.3 | 9.2 / 7.2 | 7.7 / 6.6 | drift |
| Output offset sigma, 40 samples (stretch, at most 8 mV) | 18.0, missed | | | offset |
| Termination gm Rx / (alpha beta) at the trimmed code (own, 0.94 to 1.06) | 0.994 | 0.996 | 0.988 | model |
| Model cutoff against the transistors' (own, at most 3 %) | 0.41 | 0.25 | 0.54 | model |

The headroom bench trims on the extraction and then reads the saturation margins from the core's
schematic, because the extraction renumbers devices. The drawn core (`signoff run signoff/dvcccta.toml`,
SIGNOFF PASS in the same session) has zero DRC errors in the kit's KLayout deck and in Magic, matches its
schematic in LVS (67 devices), and takes 10807 um2 against a target of about 6000 um2. Its picture is
`doc/dvcccta_layout.png`.

The THD yield holds with one sample to spare: seed 27 reads -39.3 dB, and the next two -40.1 and -41.2 dB.
Taken apart on the operating point, the failing samples carry cell offsets of 20 to 50 mV, mostly the DVCC
mirror load's mismatch, which puts a DC current of up to about 4 uA through a lossy cell's X stage. At tt and
ff_hot 19 of 20 samples each lie within -40 dB, the worst at -39.2 and -38.7 dB (`make yield`, recorded in
`doc/linearity.rst`).

Two rows stay in `signoff/pending`. The tuning step meets its locked 3 % at every corner, but signoff reads
each of the locked row's out_of_reach entries as the path of a record file, and the locked entries are
sentences, so the row ends in an error before it is judged. Until that is settled `make signoff` holds the
row to the locked limit itself (`python3 -m ratlaf.standin tune_step`, which fails on a missing or garbled
figure as well as on a miss). The supply rejection misses its own 30 dB at every corner after four recorded
attempts, with its analysis in `doc/failures.rst`. The output offset sigma, a stretch row, is missed as well.
The crossings (`make crossings`, `doc/crossings.rst`) trim at every pairing of the specification's ranges.
`doc/linearity.rst` gives each distortion mechanism's share and `doc/headroom.rst` the windows.
The datasheet's Limits section lists the architecture's design budgets that the cell misses while the rows
hold: the integrators' excess phase, gm Rx over the codes, REF's impedance and the area.

The datasheet, `doc/datasheet.rst`, gives the pins, operating conditions, every characteristic at each
corner with its source, the model beside the transistors, the typical curves and the trim procedure as a
tester runs it.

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

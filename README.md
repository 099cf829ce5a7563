# Ratlaf

Ratlaf is the channel-select filter of the I path of a low-power zero-IF receiver on SKY130: a fourth-order
Butterworth low-pass with a trimmed 2.0 MHz cutoff and -6 dB of passband gain. It is a leapfrog simulation of
the doubly terminated LC ladder (Rs = RL = 1, L1 = 0.7654, C1 = 1.8478, L2 = 1.8478, C2 = 0.7654), built from
four DVCCCTA integrators on grounded MIM capacitors. It runs from 1.62 to 1.98 V and from -20 to 85 C, and
ships as a hard macro with its production trim procedure.

Each time constant is set by the intrinsic X resistance Rx of a class-AB translinear loop and by the Z-to-O
transconductance gm of the same cell. One bias current sets both through a fixed mirror ratio, so gm Rx stays
near one while a 6-bit DAC moves the bias, and the cutoff follows the square root of the bias current.

```
              VCM --> vcm_buf --> REF (signal ground: every X and every reference input)
 IREF --+
 D[5:0] +--> bias_dac --> IB1..IB4, ID1..ID4 (scaled by the code), IBUF (fixed)

         +---------- V2 <-----------+   +---- VOUT <---------+
         v                          |   v                    |
 VIN -->[Y1 Y2] I1 --> vI1 -->[Y1 Y2] I2 --> V2 -->[Y1 Y2] I3 --> vI3 -->[Y1 Y2=REF] I4 --> VOUT
        lossy C1              lossless C2          lossless C3    |      lossy C4
                     ^                                             |
                     +------------------ vI3 <---------------------+
```

## Pins

| Pin | Direction | Use |
|---|---|---|
| VIN | in | signal from the mixer, at VCM (source impedance 1 kOhm) |
| VOUT | out | filtered signal at VCM, drives a gate of up to 0.2 pF |
| VCM | in | common-mode reference, 1.015 V at every supply (a gate input) |
| IREF | in | 10 uA bias current into the pin |
| D0..D5 | in | trim code, static CMOS levels, D5 is the MSB |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated by `signoff sim
signoff/ratlaf.toml BENCH --corner CORNER --samples 0`, with the part trimmed by the production procedure at
each corner. The two mismatch figures come from the same command without `--samples 0` (40 fixed-seed
samples). `make check` runs all of them again in `signoff run`, whose report is the record.

| Row (limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Trim code | 31 | 53 | 17 | trim |
| Cutoff (1.92 to 2.08 MHz) | 2.006 | 2.002 | 2.011 | trim |
| Attenuation at 4 MHz (at least 20 dB) | 24.3 | 22.5 | 26.2 | trim |
| Passband peaking (dB) | 0.00 | 0.00 | 0.42 | trim |
| Peaking at most 1 dB, share of 40 samples (at least 0.95) | | 1.00 | | trim, ss_cold |
| THD at 100 mVpp out, 300 kHz (at most -40 dB) | -34.2, missed | -24.2, missed | -40.9 | thd |
| Output noise 1 kHz to 4 MHz (at most 250 uVrms) | 153 | 122 | 197 | noise |
| Supply current at code 32 (at most 0.9 mA) | 0.346 | | | idd |
| Tuning span (at least 35 %) | 36.9 | 38.7 | 35.3 | tune |
| Tuning step (at most 3 %) | 2.81 | 3.06, missed | 2.73 | tune |
| Pass tone gain (-7 to -5 dB) | -5.96 | -6.66 | -5.59 | tones |
| Stop tone rejection (at least 40 dB) | 47.2 | 43.5 | 51.1 | tones |
| X-follower phase margin (at least 60 deg) | 65.3 | 64.8 | 61.8 | xloop |
| Buffer phase margin (at least 60 deg) | 66.1 | 68.5 | 66.8 | vcmbuf |
| REF - VCM (within 5 mV) | 0.36 | -0.30 | 1.52 | vcmbuf |
| Saturation margin (at least 50 mV, ss_cold) | 114 | -90, missed | -22 | headroom |
| Drift after a 27 C trim, -20 / 85 C (stretch, at most 12 %) | 8.1 / 5.4 | 5.2 / 4.6 | 9.3 / 5.4 | drift |
| Output offset sigma, 40 samples (stretch, at most 8 mV) | 15.1, missed | | | offset |
| Model cutoff error (at most 3 %) | not built | | | model |

The rows that are missed stand in `signoff/pending` with their figures, and `doc/failures.rst` keeps what was
tried. The layout, the model and the datasheet are not built yet and are listed there too.

## Use

The two commands do all the set-up on a fresh machine with ngspice, the SKY130 kit under `$PDK_ROOT` and
`signoff` installed (`.ci/run` installs the Python packages first).

```
make          # gm/ID tables, corner headers, and the filter trimmed at typical: its response printed and plotted
make check    # the Python tests, then signoff run signoff/ratlaf.toml
```

`make` leaves the plot in `build/response/response_tt.png`. The trim procedure runs on its own on a tester's
table of code, frequency and gain in dB at codes 8, 32 and 56, on the grid of 100 kHz to 10 MHz at 50 points a
decade:

```
python3 -m ratlaf.trim table.csv
```

It prints each cutoff, the fit residual and the picked code, or refuses the table with the reason.

## Sign-off

The project needs `signoff`, the sign-off command of this machine. It runs every bench at the three corners
of the limits (tt; ss, 1.62 V, -20 C; ff, 1.98 V, 85 C), the fixed-seed mismatch runs, and the planted fault
in `tests/faults/`, and holds each figure to the specification. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, which `.ci/run` prints.

## Files

| Path | Content |
|---|---|
| `cells/` | dvcccta, bias_dac and vcm_buf (the listed cells) and the top ratlaf_lpf |
| `benches/` | plain ngspice decks, the shared pin drive, and block benches under `blocks/` |
| `ratlaf/` | gm/ID tables, corner headers, trim procedure, measurements, command benches, headroom windows |
| `signoff/` | configuration, the locked limits and the pending list |
| `tests/` | Python tests, trim cases in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | headroom, design review and design failures |

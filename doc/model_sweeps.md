# Model sweeps

The Verilog-A arm bank (`model/arm_bank.va`) holds, for each band state, a series R and a capacitor from each tap to vss. The capacitor's charge is q = C0 (v - k v^3 / 3), so its capacitance falls as C0 (1 - k v^2). The model bench (`python3 -m ringfilter.model_bench`) fits R and C of every tap of both transistor banks at 135 and 155 GHz, fits k from a tone of 0.05 V and 0.5 V on every tap at the state's centre, and runs the ring again with every bank replaced by the model. Each corner is fitted from its own run, and nothing is carried over from one run to the next.

The sweeps below use the same fits through the model_sweep bench:

- `make model-sweep` runs `signoff sim signoff/ring_filter.toml model_sweep --corner CORNER --samples 0` at tt, ss_cold, ss_hot and ff_hot. Each run writes the model ring from 90 to 220 GHz as Touchstone files (50 ohm) and a table of the passbands to `build/model/sweep/CORNER`.
- `make model-two-tone` runs the same bench at tt with `--at two_tone=1`, which adds the two-tone sweep against tone spacing and centre offset (`two_tone_sweep.csv` in the same folder).

Both targets were run once on 2026-12-24, on the model and bench sources committed in 2cbecb0, with arm_bank_z1 extracted. Every run finished and every intercept showed a third-order slope within 0.3 dB/dB of 3. The figures that the model rows judge met their limits in these runs (0.5 dB at tt, 10 dBm at every corner). `make model-two-tone` took 2 min 3 s and `make model-sweep` 3 min 15 s of wall time, with two ngspice processes at a time.

## Model against transistors

The model bench compares |S21| of the two rings at the transistor ring's centre. The model_agreement row (0.5 dB) is judged at tt only, and the figures at the other corners are given for reference.

| corner | worst S21 error (dB) | worst state | worst IIP3 (dBm) | worst state | group A capacitance (fF) |
|---|---|---|---|---|---|
| tt | 0.139 | 135narrow | 30.4 | 155 | 11.35 |
| ss_cold | 0.236 | 135narrow | 25.2 | 135narrow | 11.14 |
| ss_hot | 0.284 | 135narrow | 24.6 | 135narrow | 10.56 |
| ff_hot | 0.068 | 135narrow | 30.0 | 155 | 10.65 |

The error is largest in the states with units switched on. The on unit's series R falls by about 6 % from 135 to 155 GHz, and one R fitted over both frequencies leaves the model slightly less lossy than the transistors at 135 GHz.

## Passbands of the model ring

From the full-band sweep. Loss and return loss are taken at the centre, and the bandwidth is the 3-dB bandwidth.

| corner | state | centre (GHz) | loss (dB) | bandwidth (GHz) | return loss (dB) |
|---|---|---|---|---|---|
| tt | 155 | 152.92 | 5.74 | 18.83 | 11.6 |
| tt | 145 | 143.87 | 5.53 | 28.83 | 13.9 |
| tt | 135narrow | 135.54 | 8.63 | 24.77 | 12.6 |
| tt | 135wide | 134.83 | 7.77 | 26.85 | 12.1 |
| ss_cold | 155 | 148.44 | 5.28 | 18.89 | 13.2 |
| ss_cold | 145 | 140.37 | 5.77 | 28.18 | 13.1 |
| ss_cold | 135narrow | 132.59 | 8.91 | 24.80 | 11.6 |
| ss_cold | 135wide | 131.98 | 8.10 | 26.85 | 11.2 |
| ss_hot | 155 | 148.03 | 5.23 | 18.85 | 13.3 |
| ss_hot | 145 | 140.44 | 5.93 | 27.86 | 13.3 |
| ss_hot | 135narrow | 133.01 | 9.10 | 25.03 | 11.6 |
| ss_hot | 135wide | 132.41 | 8.34 | 27.09 | 11.1 |
| ff_hot | 155 | 157.92 | 6.39 | 18.76 | 10.1 |
| ff_hot | 145 | 148.45 | 5.52 | 29.08 | 15.5 |
| ff_hot | 135narrow | 140.00 | 8.65 | 25.13 | 13.8 |
| ff_hot | 135wide | 139.18 | 7.77 | 27.20 | 13.2 |

These are the model's own passbands at each corner's nominal supply and temperature. The specification's passband rows are judged on the transistors over the whole supply and temperature box, by the sparam bench.

## IIP3 against tone spacing and offset at tt

Two equal tones from a 50 ohm source at 0 and 5 dBm each, read from the worse third-order product. The offset is taken from the model ring's own centre, and each tone pair sits on the grid of a window of whole beat periods, so its middle can lie up to half a bin from the nominal point (0.25 GHz for the 1 GHz pair).

| spacing (GHz) | offset (GHz) | 155 (dBm) | 145 (dBm) | 135narrow (dBm) | 135wide (dBm) |
|---|---|---|---|---|---|
| 0.2 | 0 | 30.4 | 33.8 | 31.5 | 32.3 |
| 0.5 | 0 | 30.4 | 33.7 | 31.5 | 32.3 |
| 1 | 0 | 30.4 | 33.7 | 31.5 | 32.3 |
| 2 | 0 | 30.4 | 33.5 | 31.5 | 32.3 |
| 5 | 0 | 30.7 | 33.2 | 31.8 | 32.4 |
| 1 | -5 | 29.9 | 32.4 | 31.3 | 32.0 |
| 1 | -2.5 | 30.2 | 33.0 | 31.4 | 32.2 |
| 1 | +2.5 | 30.4 | 34.3 | 31.5 | 32.3 |
| 1 | +5 | 30.4 | 35.1 | 31.5 | 32.6 |

The intercept moves by less than 0.6 dB with spacing and by less than 1.4 dB over ±5 GHz of offset. The 1 GHz pair at the centre is the one that the model bench runs in every sign-off run.

## Notes on the two-tone transient

- At 40 points a period of the upper tone, ngspice varied its step, and a linear model ring showed spurious third-order products at -55 dBm for 5 dBm tones. At 80 points a period the step stays fixed and that floor drops to about -109 dBm, so the bench uses 80.
- The taps are nearly linear. The largest k is about 0.03 per V^2 at an on narrow tap, and off taps fit a small negative k (their capacitance rises with swing). The stretch row's 10 dBm is met by about 15 dB at every corner.

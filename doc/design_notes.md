# Design notes

Each entry is a failure met while designing, with its cause and the fix. Figures name the run that made them.

## Tuning unit

- **The first unit could not be absorbed by the rest state.** A unit of 2 x 160 um stacks with Ct = 45 fF and Cb = 20 fF had r = 1.45 and M = 3.7 at tt (unit bench, tt). With groups A, B and W off, the rest state needed more than the whole ring's capacitance: the optimiser drove Cm to its 2 fF minimum and shortened the lines, and 155 GHz still read 152.5 GHz in the synthesis model. Cause: an off load of about 0.64 C/(r - 1). Fix: a unit of 2 x 80 um with Ct = 45 fF and Cb = 15 fF, r = 1.71 and M = 2.80 at tt, r = 1.64 and M = 2.01 at ss_hot (`signoff sim signoff/ring_filter.toml unit`, each corner), with group A shared by all three tuned states.
- **A large Cb lowers Q_on.** Cb's reactance is in series with Ron in the on state, so raising Cb from 20 to 160 fF at fixed Ct took Q_on from 14.6 to 11.9 (scratch sweep of the unit deck, tt). Cb is kept below Ct.
- **Scaled units came out low in frequency.** The first ring netlist read 3 to 4 % below the synthesis in every state (sparam at tt). Cause: the unit's 2 fF wire loads and its rppd resistors do not scale with the unit, and the model scaled the whole reference unit. Fix: the unit bench measures a reference and a quarter-scale unit, and the synthesis takes capacitance and conductance as affine in scale. The ring then agreed with the synthesis to 0.3 % (sparam at tt).

## Ring synthesis

- **Nelder-Mead from the published cell did not converge.** Three runs of 4500 evaluations each stayed in their penalty terms. Fix: a least-squares solve with the design held inside what can be drawn (Cm of at least 2 fF, unit scale of at least 0.05, P of the wide taps at most 0.98).
- **Narrow taps at small P cost loss.** With P of the narrow taps held to 0.3, 135 narrow lost 8.91 dB at tt on the transistors (sparam at tt) and 9.7 dB at ss_hot in the synthesis model. With 0.5 the loss is 8.24 dB at tt and 8.80 dB at ss_hot (sparam, whole run). P = 0.5 is used; the wide taps sit at 0.98.
- **The bandwidth difference fell to 1.6 GHz** when the optimiser traded it for loss. Its weight was raised from 3 to 10 per GHz, which gives 3.3 to 3.7 GHz over the corners (sparam, whole run).
- **The rest state sits low.** Cm is at its drawable minimum, so the rest state cannot be lifted further and reads -1.0 % at tt and -3.9 % at ss_hot (sparam, whole run).

## Benches

- **ngspice loses vectors between plots.** Loop state kept in `let` vectors vanished after each transient of the compression bisection. Loop state is now kept in control variables.

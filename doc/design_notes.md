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
- **Group W did little on the z1 arms.** The synthesis gave it a scale of 0.05 there, yet each such unit and its wire still cost the rest state about 3 fF of fixed load. W now sits on the z2 arms only, which lowered 135 narrow from 8.38 to 8.14 dB at tt in the synthesis model.
- **The 155 GHz state reads low at the slow corners.** The rest state carries every off unit with Cm at its drawable minimum, so its window runs from -4.35 % (ss_hot) to +1.83 % (ff_hot) on the transistors (whole sign-off run). Centring trades directly against the loss of 135 narrow at ss_hot, as three recorded attempts show:
  1. Aim at the mean of tt, ss_hot and ff_hot: 155 GHz reached -3.89 % at ss_hot, but both 135 GHz states read +4.2 % at ff_hot (whole sign-off run).
  2. Aim at the middle of the tt, ss_hot, ss_cold and ff_hot window, W on the z2 arms only: 155 GHz reads -4.35 % at ss_hot, every other state is inside 3.7 %, and 135 narrow loses 8.94 dB at ss_hot (whole sign-off run). This is the design.
  3. The same with the 155 GHz aim raised by 0.5 %: -3.79 % at ss_hot, but 135 narrow rose to 9.06 dB at ss_hot (synthesis model, which agreed with the transistors to 0.03 dB in attempt 2). A harder centring weight gave every centre inside 3.8 % but 9.74 dB at tt.

  The row stays open. A unit with a higher on to off ratio at the same merit is the way out.

## Control path and stress

- **Long bias resistors destroy the off-state Q.** Bias and gate rppd resistors sized for 5 ns and 2 ns time constants (up to 270 um long) took the unit's Q_off at 155 GHz from 182 to 12 and its Coff from 17.9 to 20.3 fF (unit bench, tt), because the resistor body's distributed capacitance to the substrate loads every stack node. The unit keeps 20 um resistors (about 10 kohm), whose RF loading is the least of the lengths tried (8 um gave Q_off = 123), and the driver slows its own output edges instead.
- **Ideal drivers hid a corner shift.** With behavioural stand-ins that drove 1.2 V at every corner, both 135 GHz states read +4.2 % at ff_hot. With the transistor drivers, which follow vdd, the same ring reads +3.6 % (sparam, ff_hot).
- **The rail limit is met by 0.3 uV.** The largest voltage of any device is 1.3200003 V at ff_hot, on a decoder device (switching, whole sign-off run), which the bench prints as 1.32000 at its 0.01 mV resolution. Settling is 0.60 us at ss_cold.

- **Break-before-make pulled the driver outputs below ground.** A held output must supply the switches' gate-to-channel charge through a device that sits at its rail, and the plain scheme let the outputs reach 111 mV below ground. Fix: an NMOS follower from vdd on each output (`xag`, `xab`), gated with the device that moves the other output.
- **Fast edges overshot the rails by 10 to 20 mV.** The 100 ps code edges and fast internal edges coupled through gate-drain capacitance. Fix: a three-pole rppd and MIM filter on each code pin and a two-pole RC shaper in front of every stage input.
- **Held gate inputs were kicked past a rail.** A NOR or NAND input held at a rail rose 1.3 mV past it when the output moved, and isolated stack nodes moved by up to 170 mV at ss_cold (a NAND3 middle node reached -68 mV). Fix: the held input at the rail end of each stack, minimum devices, 1 pF on the filtered code nodes, off devices as leakers on shaped nodes, and no three-high stacks.
- **Group B could glitch on 00 to 11.** Fix: early and late copies of the code bits in the B term.
- **Taps dip when other groups turn on.** An off unit's Ct then saw 1.32024 V at ff_hot. Fix: a bleed NMOS on each bias net holds an off group's bias about 0.57 mV below vdd; a series resistor on the bias line instead broke the assist timing (3.4 mV of overshoot).

## Benches

- **A false spike from the timestep control.** Default ngspice timestep control showed a 318 uV spike where the excursion was 40 uV. The switching and idle benches use gear integration with `trtol=1`.
- **A `run` inside the idle deck's control block simulated twice,** and the second set of measures read as failed. The deck has no `run`.

- **ngspice loses vectors between plots.** Loop state kept in `let` vectors vanished after each transient of the compression bisection. Loop state is now kept in control variables.

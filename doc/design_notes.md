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
- **The 155 GHz state read low at the slow corners.** On the landed schematic the rest state ran from -4.35 % (ss_hot) to +1.83 % (ff_hot) (whole sign-off run of the landed sources). Three attempts at the time traded its centring against the loss of 135 narrow at ss_hot: aiming at the mean of tt, ss_hot and ff_hot (155 GHz at -3.89 %, both 135 GHz states at +4.2 %), aiming at the middle of the four corners' window (155 GHz at -4.35 %, 135 narrow 8.94 dB), and the same with the 155 GHz aim raised by 0.5 % (-3.79 %, but 9.06 dB in the synthesis model). The work over the whole box below supersedes them.

## Supply and temperature box

- **The corners held each temperature at one supply only.** The landed ring read 135 narrow from -3.69 % (ss, cap wcs, 1.32 V, -40 C) to +4.28 % (ff, cap bcs, 1.08 V, 85 C), because the on unit's capacitance follows its gate drive. Fix: the synthesis takes unit bench figures at the nine ends of the box (`make unit-figures`, which runs `signoff sim signoff/ring_filter.toml unit` at each), and aims every state at the middle of its window over all nine.
- **The unit's spread does not follow its sizing.** A sweep of width, finger width, Ct and Cb (scratch unit decks, nine box ends each) gave an on capacitance that moves 20 to 25 % over the box for every size, because the MIM corner and the junction corners move together (ss with cap wcs, ff with cap bcs). A unit's share of the tuned state falls as r rises, so r buys centre spread and costs merit. Fewer and wider fingers (4 um against 2 um) and a smaller Cb raised merit by 9 % at the same r, as the design review had found.
- **The optimiser left the 155 GHz state 1.2 % low.** Its soft loss term and a 15 dB return-loss goal outweighed the centring terms (residuals of the synthesis at its solution). Fix: a soft loss weight of 0.2, a hinge on insertion loss above its goal, and a 12 dB return-loss goal. Every state then centred within 0.2 % in the synthesis model.
- **Group A had nothing to do on the z1 arms.** The synthesis drove its scale there to the 0.05 floor, where the unit's fixed leads and resistors still loaded the rest state. Group A now sits on the z2 arms only, which lowered the worst 135 narrow loss from 8.64 to 8.18 dB in the synthesis model (same unit figures), and the drawn bank holds group B alone.
- **The optimiser turned the z2 arms into a 149 ohm line of 6.5 degrees.** Nothing bounded the impedance of the z2 line, and a short high-impedance section behaves as a small inductor that helps the tuning range (synthesis report). Such a TopMetal2 line would be a fraction of a micron wide. The synthesis now holds the z2 impedance between 20 and 80 ohm.
- **A small unit's Cb fell under the kit's smallest MIM.** Scaled units asked for Cb sides of 0.92 um. MIM.a and MIM.f need 1.14 um and 1.30 um2, so the synthesis keeps every MIM at 1.15 um or more, and a small unit's Cb sits a little above its scaled value.

## Drawn bank

- **The first drawn bank moved the rest state 5 % down.** Extraction of the first cut (`signoff extract signoff/arm_bank_z1.toml arm_bank_z1`) put 140 fF of wiring into the bank, against the schematic's 2 fF a node. The two stack devices were kit PCells side by side, so every Metal1 strip of the middle node ran beside a strip of top or bottom, coupling 0.15 fF per um of width to each across the off switches. With the schematic's wire loads refitted to that extraction the reference unit fell from r = 1.83 and M = 2.93 to r = 1.46 and M = 2.24 at tt (unit bench, tt). Fix: each stack is one hand-drawn folded array, top, g1, middle, g2, bottom, whose middle diffusion carries the RF current from channel to channel with no metal and has one bias contact at its end. The kit's nmos PCell ties every finger to one gate and cannot draw that array.
- **Top and bottom see each other across the bare middle.** The folded array couples top to bottom by about 0.05 fF per um of width, across the whole off stack. It cannot be removed within that strip order, and the schematic's wire loads carry it.
- **The schematic's wire loads were guesses.** The tuning unit's loads are now a fit to the extraction of the folded array over 3 to 11 fingers of 4 um, a fixed part and a part per um of width for each node and each coupling.
- **The capacitance-only extraction hides the unit's series wiring.** Extracted with resistance (`parasitics = "rc"` on arm_bank_z1 in a scratch copy of signoff/ring_filter.toml, model_banks at tt), the z1 unit's fitted on-state R at 135 GHz is 18.3 ohm against 10.0 ohm from the capacitance-only netlist that sign-off simulates, so Q_on falls from 6.34 to 3.52 and M from 2.10 to 1.16. Magic's kit file puts 9 ohm on every Via1 to Via4 cut and 17 ohm on every contact, and each 0.21 um collector climbed to Metal5 through a single row of vias. The collectors are now 1.11 um wide with three rows of vias, which gives 14.2 ohm and M = 1.46 at tt (1.20 at ss, 1.08 V, 85 C) with resistance, at a cost of 2.10 to 2.08 in M on the capacitance-only netlist. Sign-off still simulates capacitance only, so every drawn figure is optimistic by this much.
- **Thinner collectors looked better only without resistance.** Collectors on Metal1 and Metal2 along the row, with the full stack only where the lead leaves, cut the wiring from top to ground by 0.57 fF and from top to bottom by 0.19 fF and raised M from 2.10 to 2.15 at tt on the capacitance-only netlist. With resistance the same drawing gave 28.5 ohm and M = 0.78, because the lead's current climbed through two vias a level. It was reverted. A Metal1-only collector and a single TopVia1 landing for Cb (M = 2.16 each without resistance) were not kept either, since each puts the current through fewer cuts or a longer Metal1 run. Neither was run with resistance.
- **Wiring cannot bring the z1 unit to r = 1.8 and M = 2.5.** With every wiring capacitor of top, middle and bottom removed from the extraction of one z1 unit (25.5 um in 6 fingers, Ct side 4.7 um), a scratch unit deck gives r = 1.67 and M = 2.31 at tt, and 1.77 and 2.33 with the tap's wiring removed as well. Per fF, top to bottom and middle to top cost about 0.05 in M, bottom to ground 0.045 and top to ground 0.015 (the last costs r, 0.04 per fF). The strips' own coupling is 0.99 fF of the 1.40 fF from top to bottom. The rest of the gap is junctions and MIM sizing.
- **The ring deck did not name the control blocks.** Under the drawn bank's own configuration the sparam bench stopped on an unknown band_decoder, since only the models configuration supplies listed cells. ring_filter.sp now includes every block it instantiates, and signoff drops those copies where it supplies the cells.

## Rows missed over the box with the bank drawn

With arm_bank_z1 extracted in both z1 arms, the whole sign-off run of these sources (`signoff run signoff/ring_filter.toml`) misses five rows by a small amount: 135 narrow loses 9.39 dB at ss, 1.08 V, 85 C, the 155 GHz state reads 4.48 % low there, 135 narrow reads 4.55 % high at ff, 1.08 V, 85 C, the 155 GHz return loss is 9.96 dB at ff, 1.32 V, -40 C and the bandwidth difference 1.97 GHz at ff, 1.08 V, -40 C, so 2 of 4 codes work at the ss, 1.08 V points. The centre spread over the box is about 8 % in the tuned states and 7 % in the rest state, and the worst loss sits at the ss, low-supply, hot end. Three recorded attempts:

1. **Unit resized on the schematic's old wire loads.** 100 um in 25 fingers, Ct 75 fF, Cb 8 fF, r = 1.83 and M = 2.93 at tt (scratch unit decks). The synthesis model put every centre within 3.91 % and 135 narrow at 8.64 dB, but the first extraction of the drawn bank showed the schematic's 2 fF a node far too small (drawn bank above), so these figures were never real.
2. **Wire loads refitted to the first drawn bank.** With the middle node's strip coupling in the unit, r fell to 1.46 and the synthesis model gave 135 narrow from -3.30 to +5.42 % and 9.41 dB (synthesis model, Ct 75 fF).
3. **Folded stack, Ct 130 fF, loads refitted to its extraction.** With the z2 line free the synthesis model gave 155 GHz from -4.49 to +2.94 %, 135 narrow from -3.59 to +4.40 % and 9.10 dB, and the extracted ring missed only loss (9.13 dB) and the two centres (4.66 and 4.47 %), with return loss (10.01 dB) and bandwidth difference (2.04 GHz) just met (whole sign-off run of that design). Its z2 line was a 149 ohm section that cannot be drawn; held to 80 ohm, the model gives 155 GHz from -4.53 to +2.79 %, 135 narrow from -3.48 to +4.45 % and 9.21 dB (synthesis report of these sources), and the extracted ring gives the figures above. Raising Ct to 160 fF, loosening the loss goal to 8.8 dB, narrowing the bandwidth-difference goal to 2.8 GHz and a longer solve each moved the worst centre by less than 0.1 % (synthesis model, five variants).

The unit's on capacitance moves 20 to 25 % over the box for every size tried, because MIM and junctions follow the same corner, and 1.3 % of each tuned state's spread is the gate drive following vdd at ss. The way out is a gate drive whose high level stops following vdd above about 1.1 V. That is a new block with its own review, start-up and stability benches, and it is not built. The goals of 8.6 dB and 3.5 % on the schematic were not reached.

Crossings, run once outside CI with scratch copies of the signoff run folders, the resistor, MIM and bipolar libraries swapped (sparam of signoff/arm_bank_z1.toml, so the bank is extracted):

| crossing | 155 (%) | 145 (%) | 135 narrow (%) | 135 wide (%) | 135 narrow loss (dB) | 135 wide return loss (dB) | codes working |
|---|---|---|---|---|---|---|---|
| ss, res and cap bcs, 1.08 V, -40 C | +0.61 | +1.75 | +3.50 | +2.82 | 9.02 | 12.8 | 3 |
| ss, res and cap bcs, 1.08 V, 85 C | +0.32 | +1.78 | +3.77 | +3.08 | 9.26 | 12.5 | 3 |
| ss, res and cap bcs, 1.32 V, -40 C | +1.09 | +1.27 | +2.28 | +1.61 | 8.26 | 13.2 | 4 |
| ss, res and cap bcs, 1.32 V, 85 C | +0.83 | +1.33 | +2.52 | +1.83 | 8.78 | 12.5 | 4 |
| ff, res and cap wcs, 1.08 V, -40 C | -3.19 | -2.34 | -1.24 | -1.69 | 8.84 | 11.2 | 4 |
| ff, res and cap wcs, 1.08 V, 85 C | -3.44 | -2.24 | -0.88 | -1.35 | 9.19 | 11.0 | 3 |
| ff, res and cap wcs, 1.32 V, -40 C | -2.73 | -2.61 | -2.04 | -2.50 | 8.29 | 11.4 | 4 |
| ff, res and cap wcs, 1.32 V, 85 C | -2.97 | -2.49 | -1.74 | -2.21 | 8.83 | 10.9 | 4 |

Both crossings miss the loss row at 1.08 V (up to 9.26 dB with ss and bcs passives at 85 C), as the ss corner itself does; they are covered by ring_filter:spec:insertion_loss_135narrow in the pending list, and every centre there lies inside 3.8 %. The unit bench at the same crossings gave r from 1.61 to 1.78 and M from 1.77 to 2.77 (unit bench, scratch copies), inside the spread of the box corners.

The switching bench at the ends of the box that the sign-off run does not hold (`signoff sim signoff/ring_filter.toml switching` with `--at`, extracted bank) settles in 0.33 us at ff, 1.08 V, -40 and 85 C, 0.45 us at tt, 1.08 V, -40 C and 0.44 us at tt, 1.08 V, 85 C, with every unit clean and no device above 1.08 V; the sign-off run holds the other ends (settling 0.62 us at ss_cold, 1.32000 V at 1.32 V on every corner).

Chosen unit, from the unit figures that the synthesis reads (`make unit-figures`, reference of 100 um in 25 fingers, Ct 130 fF, Cb 8 fF; r is Con at 135 GHz over Coff at 155 GHz):

| corner | supply (V) | temperature (C) | r | Q_on | M |
|---|---|---|---|---|---|
| tt | 1.20 | 27 | 1.72 | 5.31 | 2.22 |
| ss | 1.08 | -40 | 1.65 | 4.67 | 1.85 |
| ss | 1.32 | -40 | 1.79 | 5.74 | 2.53 |
| ss | 1.08 | 85 | 1.61 | 4.31 | 1.63 |
| ss | 1.32 | 85 | 1.74 | 4.90 | 2.09 |
| ff | 1.08 | -40 | 1.68 | 5.60 | 2.26 |
| ff | 1.32 | -40 | 1.77 | 6.60 | 2.86 |
| ff | 1.08 | 85 | 1.64 | 4.98 | 1.94 |
| ff | 1.32 | 85 | 1.73 | 5.57 | 2.35 |

## Control path and stress

- **Long bias resistors destroy the off-state Q.** Bias and gate rppd resistors sized for 5 ns and 2 ns time constants (up to 270 um long) took the unit's Q_off at 155 GHz from 182 to 12 and its Coff from 17.9 to 20.3 fF (unit bench, tt), because the resistor body's distributed capacitance to the substrate loads every stack node. The unit keeps 20 um resistors (about 10 kohm), whose RF loading is the least of the lengths tried (8 um gave Q_off = 123), and the driver slows its own output edges instead.
- **Ideal drivers hid a corner shift.** With behavioural stand-ins that drove 1.2 V at every corner, both 135 GHz states read +4.2 % at ff_hot. With the transistor drivers, which follow vdd, the same ring reads +3.6 % (sparam, ff_hot).
- **The rail limit has no margin by construction.** The largest voltage of any device is 1.3200000 V at 1.32 V on every corner at both temperature ends, across a device of the decoder's reference string that spans vdd to vss; the tightest kicked node sits 8 uV inside its rail (switching at 1.32 V, -40 and 85 C, each corner). Settling is 0.62 us at ss_cold (whole sign-off run).

- **Break-before-make pulled the driver outputs below ground.** A held output must supply the switches' gate-to-channel charge through a device that sits at its rail, and the plain scheme let the outputs reach 111 mV below ground. Fix: an NMOS follower from vdd on each output (`xag`, `xab`), gated with the device that moves the other output.
- **Fast edges overshot the rails by 10 to 20 mV.** The 100 ps code edges and fast internal edges coupled through gate-drain capacitance. Fix: a three-pole rppd and MIM filter on each code pin and a two-pole RC shaper in front of every stage input.
- **Held gate inputs were kicked past a rail.** A NOR or NAND input held at a rail rose 1.3 mV past it when the output moved, and isolated stack nodes moved by up to 170 mV at ss_cold (a NAND3 middle node reached -68 mV). Fix: the held input at the rail end of each stack, minimum devices, 1 pF on the filtered code nodes, off devices as leakers on shaped nodes, and no three-high stacks.
- **Group B could glitch on 00 to 11.** Fix: early and late copies of the code bits in the B term.
- **Isolated stack nodes went past vdd when cold.** At 1.32 V and -40 C the drivers' `pg` and `pb` reached 1.3526 V at ss (switching at ss_cold, 1.32 V), because with both stack devices off only leakage held them, and nothing leaks cold. A hold device now ties each inner stack node of the decoder and drivers to its stage output whenever its rail-end device is off.
- **Held nodes were still kicked past the rails when cold.** With the stacks held, ss at -40 C still reached 1.32045 V: `y` went 445 uV below vss through its shaper, and an off unit's Ct saw a 0.2 mV tap dip on top of a full vdd (switching, ss_cold at 1.32 V). Mirrored bleeds of 9 to 32 nA from a reference string in each cell now hold every such node inside its rails at both temperature ends, and the output pull-ups were halved so that a small bleed holds an on gate and an off bias 0.3 mV below vdd. The cost is about 0.75 uA at ff_hot, 85 C; the whole sign-off run gives 1.35 uA against 2 uA.
- **Internal supply rails were tried and dropped.** Logic run from rails offset by a resistor and a bleeder held the small nodes, but the switches' coupled charge pulled the inner low rail 1.5 mV below vss and `bias` 3.2 mV below it (switching, scratch copies).
- **Taps dip when other groups turn on.** An off unit's Ct then saw 1.32024 V at ff_hot. Fix: a bleed NMOS on each bias net holds an off group's bias about 0.57 mV below vdd; a series resistor on the bias line instead broke the assist timing (3.4 mV of overshoot).

## Layout

- **Small MIMs fail DRC as the kit draws them.** A cmim below about 1.8 um gets a TopMetal1 plate narrower than TM1.a allows, and a TopVia2 needs 1.9 um of TopMetal1. Each small MIM gets a 1.9 um TopMetal1 square around it.
- **MIM sides off the 10 nm grid put Vmim off the 5 nm grid.** The cmim PCell centres its Vmim array, so the synthesis writes every side on a 10 nm grid.
- **Via1 does not fit the PCell's 0.16 um Metal1 strips.** Each via gets a 0.21 um Metal1 pad.
- **A gate poly bar ending at the outermost finger broke Cnt.g.** The bar runs 0.15 um past every contacted finger.
- **A Metal1 notch where the gate line met its pad (M1.b).** The horizontal run of the line is drawn as tall as the pad.
- **Floating dummy nets.** The first bank's dummies each formed a net of their own; the folded array has no dummies.
- **TopMetal2 carries most of the tap load.** Magic gives it 31 aF/um of edge capacitance to the substrate, so the strap lands on Ct's own plate at strap width and tap_c is only as large as its via landing.
- **The layout fault.** Deleting EXTBlock from one rppd makes the resistor vanish in Magic's extraction, and LVS of arm_bank_z1 fails; the fault runs as `layout_slip`.

## Benches

- **A false spike from the timestep control.** Default ngspice timestep control showed a 318 uV spike where the excursion was 40 uV. The switching and idle benches use gear integration with `trtol=1`.
- **A `run` inside the idle deck's control block simulated twice,** and the second set of measures read as failed. The deck has no `run`.

- **An operating point of the sparam bench fell back to a transient.** It was two of the mismatch samples at tt (samples 2 and 17, states 155 and 145). Magic leaves each rppd body of a drawn bank as a floating net, which signoff holds with only a 1e15 ohm resistor, and the body's capacitance repeats what the kit's rppd model already holds. Fix: the project's extraction (`make pex`) folds every floating net into vss. No run.log of sparam at the four corners and the 20 samples carried the note with arm_bank_z1 drawn (sparam at tt with its samples, then ss_cold, ss_hot and ff_hot). The whole run with both banks drawn notes it again for the sparam bench; that run was not traced in this revision.
- **Switching missed the drawn units.** The post script took only MOS under a subcircuit named `tuning_unit`, so the extracted z1 units were left out of settling. Units are now found by their stack's node names, which the extraction keeps, and the count must be twice the schematic's units.
- **Extracted wiring did not follow the cap corner.** Magic writes wiring as fixed capacitors, while the schematic's estimates scaled with the MIM. `make pex` writes each wiring capacitor with `m={cap_cpara}`, the kit's own factor, because signoff refuses `cparasitic` instances in an extracted netlist. The centres move by about 0.3 % at ss_hot and ff_hot with it.
- **ngspice loses vectors between plots.** Loop state kept in `let` vectors vanished after each transient of the compression bisection. Loop state is now kept in control variables.

## Band control and its flow

- **The stock power grid did not fit a small core.** The platform's TopMetal straps sit at a 13.6 um offset, and a 35 um core stopped the floorplan with PDN-0185. The block now has a fixed 100 x 100 um die with its core from 17.5 to 82.5 um, which the two registers and their buffers fill to about 4 %.
- **A changed configuration reused the old floorplan.** The flow's make rules do not depend on config.mk, so the run after a change of die area failed the same way as before. `flow/run_flow.sh` now empties its own flow tree and its old timing reports before every run, so stale figures can't be read again.
- **Fill cells came after routing.** The flow places them after detailed routing. A hook before detailed routing places them instead (1027 fillers), and the route is clean (flow bench, 0 violations).
- **A load set in the SDC was timed wrongly.** OpenSTA applies the SDC's `set_load` correctly only once the SPEF is read again after it, so the timing script reads the SPEF, the SDC, then the SPEF once more.
- **Fast hold has little margin.** The worst hold slack at the fast corner is 0.05 ns, the flow's own hold margin, because every input's minimum delay is taken as 0 ns (flow bench). That is the safe reading for a code register driven from the same clock.
- **Icarus calls a concatenation unknown.** `$isunknown({code1, code0})` returned 1 whatever the bits held, so the testbench tests `(^{code1, code0}) === 1'bx` instead.
- **d_cosim has its own output delay.** Besides the bridges' 1 ns default edges, d_cosim delays its outputs by 1 ns unless told otherwise. The switching bench sets `delay=100p` and 100 ps edges on the bridge, so each code edge starts 100 ps after its clock edge. Every settling and device-voltage figure then moved by 1 ns at most against the PWL drive (switching at tt and at 1.32 V, -40 and 85 C).

## Model

- **OpenVAF rejects `ddt` under a condition.** A tap with no capacitance could not be switched out with an `if`, even on parameters alone. Every tap is an unconditional R and C, a tap with C = 0 carries no current, and a fitted R is floored at 1 mohm for the taps that hold a MIM alone.
- **The two-tone run showed products that were not there.** At 40 points a period of the upper tone ngspice varied its step, and a linear model ring showed third-order products at -55 dBm for 5 dBm tones. At 80 points a period the step stays fixed and that floor is about -109 dBm.
- **Rounded steps broke the FFT grid.** Transient steps written with 7 digits moved the window off whole beat periods. Steps are written with 12 digits and checked against the mean step of the run.
- **One R for both frequencies.** The on unit's series R falls by about 6 % from 135 to 155 GHz, and one R fitted over both leaves the model slightly less lossy at 135 GHz. The worst error is 0.139 dB in 135 narrow at tt, inside the 0.2 dB target (model bench, tt).
- **The bias-from-gate fault first read as a crash.** With the bias network fed from the gates, 135 narrow has no 3-dB band in the sweep, and the sparam post script stopped at the first state it could not measure, so every row read as not measured and the fault was no catch. Each state is now measured on its own, and a state without a band prints none of its figures, so its rows still fail. The fault then fails centre_error_145 at ff_hot (7.26 % at 1.32 V, -40 C, `signoff sim` of the sparam bench on a patched copy).
- **The model check could not import the synthesis.** The bias_from_gate_model fault ran `python3 -m ringfilter.model_check` in its copy with the caller's PATH, and a sign-off run started outside the project's environment had no scipy there. The fault's command is now `make -s model-check`, and the Makefile puts the project's environment first.

## Every bank drawn and the synthesis closed on them

- **The synthesis and the transistor ring disagreed on the rest state.** On the landed sources the synthesis gave 155 GHz at tt as 153.37 GHz, 4.95 dB and 12.9 dB of return loss, where the ring gave 152.97 GHz, 5.71 dB and 11.5 dB. Putting the model bench's fitted pins of the banks into the synthesis's own ring one group at a time (scratch script, tt) showed the causes: the drawn Cm with its wiring (2.95 fF on z1 against the 2.0 fF modelled) cost 0.31 dB, the off units of the extracted z1 bank (Q of 94 against 106 in the unit model) 0.24 dB, and the z2 units with their real drivers 0.20 dB. The rest state is the narrowest band, so it feels every femtofarad and every loss at a centre tap. The same fits also moved the bandwidth difference from 2.52 to 2.09 GHz at tt. Fix: `make tap-fits` runs the bank bench at the nine ends of the box and writes each pin's own impedance from 110 to 180 GHz (design/tap_fits.toml), and the synthesis adds the difference between that and its unit model at every pin.
- **A series R and C a pin was not enough.** The off unit's series resistance falls from 1.39 to 0.85 ohm between 110 and 160 GHz (z1 narrow pin, tt), so the correction takes the swept impedance and not the bench's two-point fit.
- **Group B hung on group A's strap.** Each drawn unit has its own strap, so the z2 bank has a pin for each (tap_n1b and tap_n2b for group B), and the ring and the synthesis carry one tap run for each.
- **The wide strap does not sit on its tap.** A strap centred on a tap 0.65 um from the arm end cannot stay inside the arm, so the W strap ends 0.5 um beyond its tap and its centre lies 1.0 um inward. The synthesis now places the electrical tap at the strap's centre, writes the drawn offset 1.0 um further out, and holds P of the wide taps so that the strap ends inside the arm (0.953 on z2).
- **The footprint model missed the wider collectors.** After the collectors were widened for three rows of vias, the layout refused a group B unit that the model had passed (12.36 against 11.03 um inward). The model now takes 1.71 um of collector beyond the finger ends.
- **Two tie rings 0.23 um apart broke pSD.b.** The footprint check only refused overlaps, and B and W came to 0.23 um, under the 0.31 um pSD space (DRC of arm_bank_z2). The check now keeps every pair on one side 0.31 um apart, and the narrow taps are held at P of 0.49 so that the solved bank fits.
- **The layout read the half arm from the wrong solve.** It took the line length from the optimiser's start in design/targets.toml, so a new solve drew against an old arm and refused W. The synthesis now writes each arm's half length with the sizes in spice/ring_params.sp.
- **Drawn sizes step.** A finger count is held while the optimum lies within one finger of it, and a move keeps the parity, because the parity moves the junction areas by about 7 %. MIM sides are held within one 10 nm step. The solver's status and cost are printed in the synthesis report.

### Passes of the loop

| pass | pins taken from | sizes (A z2 / B z1 / B z2 / W z2 scale) | solver | rows missed over the box (box runs of `signoff sim` at each corner) |
|---|---|---|---|---|
| 0 | none (landed sizes, both banks drawn, wiring on the cap corner) | 0.421 / 0.255 / 0.093 / 0.364 | | 135 narrow loss 9.55 dB, centres 155 -5.43 %, 145 -4.06 %, 135 narrow +5.03 %, 135 wide +4.62 % |
| 1 | pass 0's drawing | 0.464 / 0.267 / 0.108 / 0.382 | status 3 (xtol), cost 495 to 480 in 21 evaluations | 135 narrow loss 9.47 dB, 135 wide return loss 9.93 dB, centres 155 -5.32 %, 145 -4.27 %, 135 narrow +4.84 %, 135 wide +4.59 % |

Only one pass was run in this session. Pass 1 left the sizes more than one step from pass 0 (group B on z2 from 9.26 to 10.8 um), so by the stop rule a second pass is still due; it was not run.

Synthesis model (with the pass 0 pins) against the box runs of pass 1, every state at the nine ends of the box:

| state | box end | f0 model (GHz) | f0 run (GHz) | difference (%) | loss model (dB) | loss run (dB) | difference (dB) | return loss model (dB) | return loss run (dB) | bandwidth model (GHz) | bandwidth run (GHz) | difference (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 155 | tt | 152.71 | 152.21 | +0.33 | 5.25 | 5.15 | +0.11 | 12.7 | 13.0 | 19.18 | 19.29 | -0.12 |
| 145 | tt | 144.02 | 143.74 | +0.19 | 5.53 | 5.51 | +0.03 | 13.1 | 13.1 | 29.38 | 29.31 | +0.07 |
| 135narrow | tt | 135.51 | 135.36 | +0.11 | 8.81 | 8.76 | +0.05 | 11.5 | 11.6 | 25.96 | 25.93 | +0.03 |
| 135wide | tt | 135.17 | 135.05 | +0.09 | 7.90 | 7.86 | +0.04 | 11.0 | 11.0 | 28.29 | 28.29 | -0.00 |
| difference | tt | | | | | | | | | 2.33 | 2.36 | -0.03 |
| 155 | ss_1v08_m40 | 147.67 | 147.17 | +0.34 | 5.16 | 5.05 | +0.10 | 13.9 | 14.3 | 18.65 | 18.77 | -0.12 |
| 145 | ss_1v08_m40 | 139.95 | 139.64 | +0.22 | 5.89 | 5.86 | +0.04 | 12.5 | 12.5 | 28.29 | 28.22 | +0.06 |
| 135narrow | ss_1v08_m40 | 132.08 | 131.87 | +0.15 | 9.29 | 9.23 | +0.06 | 10.7 | 10.7 | 26.09 | 26.05 | +0.03 |
| 135wide | ss_1v08_m40 | 131.75 | 131.58 | +0.13 | 8.41 | 8.37 | +0.05 | 10.2 | 10.2 | 28.27 | 28.25 | +0.01 |
| difference | ss_1v08_m40 | | | | | | | | | 2.18 | 2.20 | -0.02 |
| 155 | ss_1v32_m40 | 148.32 | 147.80 | +0.35 | 5.20 | 5.09 | +0.11 | 13.7 | 14.1 | 18.68 | 18.80 | -0.12 |
| 145 | ss_1v32_m40 | 139.11 | 138.81 | +0.22 | 5.41 | 5.38 | +0.03 | 11.7 | 11.7 | 29.07 | 28.99 | +0.08 |
| 135narrow | ss_1v32_m40 | 130.28 | 130.10 | +0.13 | 8.56 | 8.50 | +0.06 | 10.9 | 10.9 | 24.56 | 24.52 | +0.04 |
| 135wide | ss_1v32_m40 | 129.96 | 129.81 | +0.12 | 7.64 | 7.61 | +0.03 | 10.3 | 10.3 | 26.93 | 26.91 | +0.02 |
| difference | ss_1v32_m40 | | | | | | | | | 2.37 | 2.39 | -0.02 |
| 155 | ss_1v08_85 | 147.25 | 146.75 | +0.34 | 5.11 | 5.01 | +0.10 | 14.0 | 14.4 | 18.62 | 18.74 | -0.11 |
| 145 | ss_1v08_85 | 140.03 | 139.73 | +0.21 | 6.06 | 6.02 | +0.04 | 12.7 | 12.8 | 28.06 | 27.99 | +0.07 |
| 135narrow | ss_1v08_85 | 132.49 | 132.29 | +0.15 | 9.53 | 9.47 | +0.06 | 10.5 | 10.6 | 26.66 | 26.65 | +0.02 |
| 135wide | ss_1v08_85 | 132.14 | 131.98 | +0.12 | 8.69 | 8.65 | +0.05 | 10.1 | 10.1 | 28.87 | 28.87 | +0.00 |
| difference | ss_1v08_85 | | | | | | | | | 2.21 | 2.22 | -0.01 |
| 155 | ss_1v32_85 | 147.94 | 147.42 | +0.35 | 5.15 | 5.05 | +0.11 | 13.8 | 14.2 | 18.64 | 18.77 | -0.12 |
| 145 | ss_1v32_85 | 139.27 | 138.97 | +0.21 | 5.73 | 5.70 | +0.03 | 11.8 | 11.8 | 29.00 | 28.92 | +0.07 |
| 135narrow | ss_1v32_85 | 130.66 | 130.48 | +0.14 | 9.10 | 9.04 | +0.06 | 10.4 | 10.5 | 25.68 | 25.64 | +0.04 |
| 135wide | ss_1v32_85 | 130.32 | 130.18 | +0.11 | 8.20 | 8.16 | +0.04 | 9.9 | 9.9 | 28.04 | 28.03 | +0.02 |
| difference | ss_1v32_85 | | | | | | | | | 2.36 | 2.39 | -0.03 |
| 155 | ff_1v08_m40 | 158.04 | 157.57 | +0.30 | 5.40 | 5.30 | +0.11 | 11.7 | 11.9 | 19.76 | 19.87 | -0.11 |
| 145 | ff_1v08_m40 | 149.54 | 149.28 | +0.17 | 5.44 | 5.41 | +0.03 | 14.9 | 15.0 | 29.74 | 29.65 | +0.09 |
| 135narrow | ff_1v08_m40 | 141.28 | 141.14 | +0.09 | 8.67 | 8.61 | +0.06 | 12.9 | 13.0 | 26.59 | 26.54 | +0.05 |
| 135wide | ff_1v08_m40 | 140.94 | 140.83 | +0.08 | 7.75 | 7.70 | +0.04 | 12.2 | 12.3 | 28.87 | 28.84 | +0.04 |
| difference | ff_1v08_m40 | | | | | | | | | 2.28 | 2.30 | -0.01 |
| 155 | ff_1v32_m40 | 158.74 | 158.25 | +0.31 | 5.46 | 5.35 | +0.11 | 11.5 | 11.7 | 19.79 | 19.90 | -0.11 |
| 145 | ff_1v32_m40 | 149.17 | 148.92 | +0.17 | 5.07 | 5.04 | +0.02 | 14.2 | 14.3 | 30.29 | 30.20 | +0.09 |
| 135narrow | ff_1v32_m40 | 140.24 | 140.12 | +0.09 | 8.12 | 8.07 | +0.05 | 13.3 | 13.3 | 25.54 | 25.49 | +0.05 |
| 135wide | ff_1v32_m40 | 139.91 | 139.80 | +0.08 | 7.17 | 7.14 | +0.03 | 12.5 | 12.5 | 27.99 | 27.96 | +0.03 |
| difference | ff_1v32_m40 | | | | | | | | | 2.45 | 2.47 | -0.02 |
| 155 | ff_1v08_85 | 157.61 | 157.15 | +0.30 | 5.35 | 5.25 | +0.10 | 11.7 | 12.0 | 19.72 | 19.83 | -0.11 |
| 145 | ff_1v08_85 | 149.61 | 149.36 | +0.17 | 5.67 | 5.63 | +0.04 | 15.1 | 15.2 | 29.60 | 29.51 | +0.09 |
| 135narrow | ff_1v08_85 | 141.65 | 141.53 | +0.09 | 9.01 | 8.95 | +0.06 | 12.5 | 12.6 | 27.39 | 27.34 | +0.05 |
| 135wide | ff_1v08_85 | 141.29 | 141.20 | +0.06 | 8.12 | 8.07 | +0.05 | 11.9 | 12.0 | 29.68 | 29.65 | +0.03 |
| difference | ff_1v08_85 | | | | | | | | | 2.29 | 2.31 | -0.02 |
| 155 | ff_1v32_85 | 158.35 | 157.86 | +0.31 | 5.41 | 5.30 | +0.11 | 11.5 | 11.8 | 19.76 | 19.87 | -0.11 |
| 145 | ff_1v32_85 | 149.27 | 149.02 | +0.17 | 5.39 | 5.36 | +0.03 | 14.3 | 14.3 | 30.27 | 30.17 | +0.10 |
| 135narrow | ff_1v32_85 | 140.54 | 140.42 | +0.09 | 8.64 | 8.59 | +0.05 | 12.6 | 12.7 | 26.63 | 26.57 | +0.05 |
| 135wide | ff_1v32_85 | 140.18 | 140.09 | +0.07 | 7.71 | 7.67 | +0.04 | 11.9 | 11.9 | 29.06 | 29.03 | +0.02 |
| difference | ff_1v32_85 | | | | | | | | | 2.43 | 2.46 | -0.03 |

Worst differences: centre 0.35 %, loss 0.11 dB, return loss 0.4 dB, bandwidth 0.12 GHz. The goal was 0.1 dB, 0.2 % and 0.1 GHz. Loss and bandwidth are at it; the rest state still reads 0.3 % high in the model, because its pins were fitted on the pass 0 sizes.

### Bounds of the missed rows

With both banks extracted and the wiring on the cap corner, every state's centre spreads further over the box than before: 135 narrow spans 8.5 % and 135 wide 8.4 % (pass 1 box runs), more than the 8 % window of the centre rows, so no centring of this unit meets them. The rest state spans 7.4 % and sits 1.3 % low in the middle of its window, since raising it asks more tuning range of the tuned states, which already overfill theirs.

The trade-off was measured with `python3 -m ringfilter.bounds` (synthesis model before the pin sweeps, worst over the nine ends): raising the rest state's aim by 1 % and 2 % brought its worst centre from -4.49 to -4.20 and -3.84 %, and took 135 narrow from 9.20 to 9.27 and 9.36 dB and from +4.42 to +4.54 and +4.68 %. Pushing loss first (goal 8.6 dB, weight 40) brought 135 narrow to 8.67 dB and moved the rest state to -4.63 %. Pushing the bandwidth difference or the return loss first left every centre row missed. No variant met every row, so the loss, return-loss and centre rows stand in the pending list with these figures.

### The unit in the drawing

The drawn z1 unit reads r 1.50, Q_on 6.34 and M 2.10 at tt and M 1.68 at ss, 1.08 V, 85 C (model bench fits of the z1 narrow pin). Five arrangements of the stack's leads were tried (collectors on Metal1 and Metal2 only, a smaller island, Metal1 collectors, and collectors with two and three rows of vias). None reached the goal of r 1.8 and M 2.5: with every wiring capacitor at top, middle and bottom removed from the extraction the unit still only reaches r 1.67 and M 2.31 (scratch AC deck), because 0.99 of the 1.40 fF of top-to-bottom coupling is the folded array's own Metal1 strips. The three-row collectors were kept. They lower M by 1 % on a capacitance-only extraction, but with the wiring's resistance extracted (a scratch configuration with `parasitics = "rc"`) the unit's series resistance falls from 18.3 to 14.2 ohm and M rises from 1.16 to 1.46 at tt.

Note that every drawn figure in this project comes from a capacitance-only extraction, which leaves out the vias' and contacts' resistance. On the drawn unit that resistance nearly doubles the series resistance at tt, so the signed-off loss figures are optimistic, and the loss row would miss by more with it.

### Large signal

The compression bench now prints the input level at which any unit's stack node first goes 0.3 V below the substrate: 7.23 dBm at tt, set by an on unit's top node in the 145 GHz state (compression at tt, helper run before the banks were redrawn). That level, not the P1dB search, is the large-signal limit of the macro.

### The fifth state

`make fifth-state` adds a group at the narrow taps of every arm, solves the four states again at tt with it off, and measures a 125 GHz state with every group on. The run on the landed sizes (before the pin sweeps) gave:

| group f scale | 155 at tt | 135 narrow at tt | 125 state at tt, every group on |
|---|---|---|---|
| 0.05 | -0.76 %, 6.97 dB | +0.49 %, 9.33 dB | +1.70 %, 12.26 dB |
| 0.1 | -0.96 %, 5.62 dB | +0.74 %, 9.77 dB | +0.95 %, 11.70 dB |
| 0.2 | -1.03 %, 6.96 dB | +0.65 %, 9.54 dB | no passband |
| 0.3 and more | no passband, or no design with positive lines | | |

A 125 GHz state near its centre appears only when the extra group is small, because the other groups already reach about 127 GHz together, and then it loses 11.7 to 12.3 dB and pulls 135 narrow over 9 dB. Larger groups leave no rest state. No design of this unit meets the centre and loss rows in five states, which is why the fifth state is not built.

### Device voltage with both banks drawn

The whole sign-off run with both banks extracted (`.ci/run` in a clean clone of dcf5e44) gave 1.32208 V across a device at ss, 1.32 V, 85 C, against 1.32 V. The landed design had met the row by 8 uV with z2 as a schematic. The cause and the fix are in the next section.

## The every-bank landing mended

### Device voltage

- **A held bias line was kicked past vdd.** The row read 1.32208 V at ss, 1.32 V, 85 C (whole run of dcf5e44, extracted). In the drawn z2 bank the bias_b bus ran 0.6 um from gate_w along the whole arm (4.8 fF a bank), so the rising gate_w kicked the held-high bias_b up by 2.7 mV at the code change 00 to 11, against its 0.61 mV of static margin. Fix: a Metal2 ground line, 0.5 um wide and tied to Cm's ground drop, between the buses of two different groups. The coupling fell to 0.14 fF (signoff extract of arm_bank_z2 with the shield), and bias_b's kick is now below 0.1 mV (switching at ss, 1.32 V, 85 C, extracted, a scratch run on the shielded bank). What is left between groups comes from the W risers crossing the B buses on Metal3 (0.14 to 0.27 fF, same extraction).
- **A held-low gate line was then kicked below vss.** With the shield alone the row read 1.32002 V at ss, 1.32 V, -40 C (switching, extracted, a scratch run), on the W driver's pull-up, whose gate line sat 16 uV below vss. A falling gate of another group still reaches an off gate through those riser crossings, and one source bleed held a low line only 10 to 30 uV above vss. Fix: four source bleeds on each gate and bias line, like the sinks.
- **A series resistor on each driver output was rejected.** 41 kohm of rppd raised the static margin but let the transition charge lift the lines 7 to 22 mV past vdd (1.348 V at ff_hot, switching, extracted, a scratch run that was not kept). The margin has to come from bleed current, not from a weaker hold.
- **The 1 mV goal is not reached.** `device_voltage_max_v` includes the decoder's reference device, whose gate sits at vss and body at vdd, so it reads exactly the supply in every run. The switching bench now also prints `device_voltage_banks_v`, the largest voltage across any device of the four banks, and each drive line's largest excursion past its rail (`drive_excursion_gate_a_mv` and so on; negative is inside). Inside the banks the margin is 0.13 to 0.84 mV over the corners at 1.32 V, and the tightest drive line stays 13 uV inside its rail (gate_b at ss, -40 C), both from the whole run of 397e96f, extracted. A full millivolt at ss, -40 C would need about four times the sink current, about 0.9 uA more at ff_hot, where the supply row leaves about 0.4 uA.

### Operating points

- **Every sparam operating point needed gmin stepping, and one fell back to a transient.** Mismatch sample 2 at tt, state 155, gave up dynamic gmin, true gmin and source stepping. No net lacks a DC path: from the solved point as a nodeset the same operating point converges at once, and a 1e-10 S leak from every node moves only the bleed reference strings (7 mV). Each of the decoder and the three drivers held a reference of ten 10 um PMOS in series, whose nine inner nodes are reached only through devices that are off at ngspice's zero start. Fix: one reference for the macro in band_decoder, a single 10 um PMOS (the longest the model covers) between two ten-finger diodes, with vbp and vbn routed to the drivers. The bleed currents are the same within 1 % over the corners and ends of the box. In the whole run of 397e96f (extracted), 18 of the 160 operating points of the sparam runs at tt with 20 samples solve directly, and no operating point of any bench falls back to a transient. Dynamic gmin stepping is still needed in most operating points from the zero start.

### Faults

- **The circuit fault reached no simulated circuit.** bias_from_gate edited spice/tuning_unit.sp, which is now part of the drawn banks' schematics only. Its model twin exited with 2 because `signoff sim` refused the faulted copy: the committed extraction no longer matched the patched schematic. Fix: the slip is planted in the band decoder, a schematic in every configuration (decoder_wrong_bit: group A's NOR reads code1 on its code0 input, so code 01 leaves group A off). It fails function_typical at tt (3 codes against 4, one sparam run, extracted), and the model check reads a fitted group A capacitance of 0 against 11.6 fF on the clean copy and 12.77 fF in the synthesis (model, `make model-check` on each copy; the faulted copy reads -3e-8 fF). The whole run of 397e96f caught it on both. The model check now prints its figures on every run and says "group A capacitance moved" only on a real miss.

### Wire resistance of the drawn banks

Every signed-off figure comes from the capacitance-only extraction. To see what the wiring's resistance costs, `make rc-loss` runs the sparam bench at tt on a study configuration (design/ring_filter_rc.toml) whose two banks are extracted by Magic with resistance as well. At tt, 1.2 V, 27 C, capacitance only from the whole run of 397e96f and with wire resistance from `make rc-loss` on cdc2de4, whose sparam bench and circuits are the same:

| state | loss, capacitance only (dB) | loss, with wire resistance (dB) | centre, capacitance only (GHz) | centre, with wire resistance (GHz) |
|---|---|---|---|---|
| 155 | 5.15 | 8.56 | 152.21 | 152.41 |
| 145 | 5.51 | 8.35 | 143.74 | 143.36 |
| 135 narrow | 8.76 | 11.67 | 135.36 | 133.62 |
| 135 wide | 7.86 | 10.81 | 135.05 | 133.45 |

So the loss rows would miss by about 3 dB with the wiring's resistance, in every state, and the rest state too. We split the extracted resistors by the nets they sit on and set one class at a time back to 0.1 % of its value (scratch decks copied from a run of `make rc-loss` at tt on the sources before the bus shields, a commit of an earlier try that did not land, whose rc figures were within 0.01 dB and 0.01 GHz of the table above). The resistance left in place, and what it alone adds to the 135 narrow loss over the capacitance-only 8.71 dB of the same decks:

| resistors kept | 155 loss (dB) | 135 narrow loss (dB) |
|---|---|---|
| none | 5.11 | 8.71 |
| RF straps and Ct's top plate (tap nets) | 5.57 | 9.06 |
| stack nodes (top, middle, bottom) | 5.81 | 9.41 |
| gate and bias lines | 5.18 | 8.76 |
| ground (vss) | 7.60 | 10.92 |
| all | 8.56 | 11.68 |

The ground dominates. Each bank reaches the rest of the macro through one vss pin at the left end of its Metal2 ground rails, and the extraction puts 6 to 12 ohm between that pin and each unit's Cb plate and stack bulk, against a few ohm of the on stack itself. We doubled the rails on Metal3 (Via2 rows between the existing stacks, clean in DRC and LVS; `make rc-loss` and the sparam bench at tt, extracted, in a scratch clone of those same sources): the 135 narrow loss with resistance fell only from 11.68 to 11.38 dB, while each top node gained 0.07 to 0.14 fF to ground and the rest state moved 0.19 % lower at tt, which a missed centre row can't afford. On Metal4 as well the top nodes gained 0.2 to 0.38 fF. Neither was kept. The real remedy is a ground that meets the ring's return plane at every unit rather than at one pin, which belongs with the drawn line and the synthesis's next pass.

### The whole run

- **The whole run went past 30 minutes.** `.ci/run` of cdc2de4 in a clean clone exited 0 but took 31 min 17 s (spec group 775 s, faults 948 s), where the same circuits had taken 25 to 27 minutes in an earlier try. The fault no_break_before_make runs the switching bench at its eight corners two at a time, and each run took about 3.7 minutes, more than before on this machine. The bench's 1 ns print step also capped the solver's step where the circuit rests between the code changes, so every run held about 21,600 time points. Fix: a 4 ns print step. At ss and ff it halves the time points, moves no drive line's excursion or bank device voltage by 1 uV, and reads the settling up to 3 ns longer (scratch runs at ss and ff, extracted).
- `.ci/run` of 397e96f in a clean clone with an empty HOME took 22 min 9 s on 8 cores (spec group 713 s, faults 445 s) and exited 0. ring_filter met 22 of 29 rows (device_voltage again among them) and caught all four faults, and both bank configurations passed DRC, LVS and extraction. Its figures are those of cdc2de4 except the settling, 0.6337 us against 0.6307 us at ss_cold. No run log of the whole run holds a transient operating point. One log takes source stepping after gmin stepping fails: the decoder fault's faulted copy, whose broken decoder is not the product.

## The synthesis search

### The solver

The solve had only polished its start. From the landed start the least-squares stopped at xtol after 14 to 37 evaluations, three variables sat on clips inside the residual (zc2 80 ohm, Cm 2 fF, P of the wide taps 0.95) where the solver sees no gradient, and a state with no 3-dB band returned a flat 50 in every term, so a start that lost a band stopped at its first evaluation. Its cost also weighs goals stricter than the limits, so it says nothing of whether any design meets every row. ringfilter/solver.py now holds the search, beside the ring model of ringfilter/synthesis.py:

- **Bounds.** The solver works on a vector with bounds, not clips: zc2 between the goals' 20 and 80 ohm, lines of 2 to 45 degrees, Cm of at least 2 fF, unit scales from 0.05 to 2, and P of the narrow taps up to 0.49. P of the wide taps is carried as its share of the room between the narrow taps and the largest P at which the wide straps still end inside the arm, so every vector can be drawn there.
- **Graded penalty.** A state with no 3-dB band is scored on its S21 peak, by its distance from the target plus 10 % and its depth plus 10 dB, so a lost state always scores worse than one with a band but still points the way back.
- **Feasibility solve.** After the goal-weighted least squares, SLSQP maximises t with every margin at least t. A margin is a row's distance from the specification's limit as a share of that limit (4 %, 9 dB, 10 dB and 2 GHz, read from signoff/ring_filter.limits.toml), at every state and each of the nine ends of the box. Two rows of the design's own are added. The banks' footprint room counts 10 um as a whole limit, so the search keeps to designs that can be drawn. Every state's 3-dB fractional bandwidth must also lie between 8 and 30 %, the domain in which the synthesis holds (Synthesis of a tunable ring filter, Section II.B). Without that row the search found designs with 40 % bands that meet every row and select nothing (the 155 GHz state 3-dB wide from 134 to 175 GHz at tt).
- **Seeded multistart.** Eight starts, the landed one and seven spread by up to 30 % from seed 15, run in a pool of workers. The budget is a count of ring evaluations, Jacobian evaluations included (400 for each solve of a start). The results keep the order of the starts, so the choice does not depend on the number of workers.
- **Choice.** A feasibility design that meets every row is drawn, with the largest least margin first. Short of that, the goal-weighted design with the least cost is drawn, because an infeasible design reaches its least margin by pulling met rows down to it.
- **Speed.** The ring is now solved arm by arm as one chain of line pieces and tap loads, with each strap folded into its tap's load, so only the four corners are nodes. It agrees with the nodal ring to 1e-13 in S and is nine times faster (0.065 s for the 36 states and box ends, against 0.61 s). `make synthesis` takes 32 s on 8 cores.

The report (build/synthesis/report.md) prints the status, cost and least margin of each start. On the landed sources the eight starts end at costs of 479.6 to 479.8, against 480.2 at the start, and every feasibility solve ends at a least margin of -8.3 %: centres 4.33 % off, 135 narrow at 9.75 dB and 135 wide at 9.17 dB of return loss, together. No start finds another basin. The goal-weighted design of the landed start is drawn, with a least margin of -25.2 % in the model (the rest state 5.0 % low at ss, 1.08 V, 85 C).

- **A start 10 % off lands in another basin.** With every value 10 % off the landed start, alternately up and down, the goal solve loses 155 and 135 narrow at 22 of the 36 state and box ends, comes back to a band in every state, and stops at a cost of 1976 with theta_z1 on its 2-degree bound. The test (tests/test_solver.py) stays in as a listed miss (strict xfail, and a row in signoff/pending). The seeded starts, spread up to 30 % at random, all came back, and a solve of the two line lengths alone from 10 % off returns to its answer within 0.2 %.

### Bounds over the design's freedoms

`make bounds` runs four seeded starts for each setting of one freedom and prints the largest least margin over every row and end of the box, the rows at it, whether that design can be drawn, and the least margin and missed rows of the goal-weighted design. Designs of another structure or unit cannot use the drawn banks' pin fits, so those rows use the drawn unit as one affine unit for every pin: at each end of the box, the fitted pins' capacitance and conductance as lines in scale, on at 135 GHz and off at 155 GHz, with the drawn centre's wiring over Cm (0.95 fF on z1 and 1.05 fF on z2 at tt). That reading gives -7.0 % where the pin fits give -8.3 %. A unit of another Ct takes its unit bench figures plus the landed drawing's change at each scale and state ("landed wiring added"). The z2 impedance of 92 ohm is TopMetal2 over Metal1 at the least width of TM2.a, 2.0 um: 3.716 aF/um2 and 32.318 aF/um an edge in the kit's Magic extraction rules give 72.1 pF/m, so 92 ohm at the effective permittivity of 4.0 that the layout takes.

Run: `python3 -m ringfilter.bounds design/targets.toml --rows-fits design/tap_fits_rows.toml --workers 5` on the sources of 2129d65 (13 min 21 s). Margins are shares of each row's limit, and negative is a miss.

| freedom | setting | largest least margin | rows at it | drawable | goal-weighted least margin | rows the goal-weighted design misses |
|---|---|---|---|---|---|---|
| unit | drawn, pin fits of each pin (the synthesis) | -8.3 % | centre 155, loss 135 narrow, return loss 135 wide | yes | -25.2 % | centres of all four, loss 135 narrow, return loss 135 wide |
| unit | schematic, unit bench alone | -1.5 % | bandwidth difference, centre 155, return loss 155 | yes | -12.4 % | centres 155, 135 narrow and 135 wide, loss 135 narrow |
| unit | drawn, folded array, as one unit for every pin | -7.0 % | bandwidth difference, centre 135 narrow, return loss 155 | yes | -23.9 % | centres of all four, loss 135 narrow |
| unit | drawn, two rows joined by a middle lead | -7.7 % | bandwidth difference, return loss 155, centre 155 | yes | -25.4 % | centres of all four, loss 135 narrow |
| unit | Ct 100 fF, schematic | -5.1 % | bandwidth difference, return loss 135 wide, centre 135 narrow | yes | -20.0 % | centres 155, 135 narrow and 135 wide, loss 135 narrow, footprint |
| unit | Ct 100 fF, landed wiring added | -13.0 % | centres 135 wide and 135 narrow, bandwidth difference | yes | -35.5 % | centres of all four, loss 135 narrow, return loss 135 wide |
| unit | Ct 170 fF, schematic | +0.9 % | none | yes | -7.8 % | centres 155, 135 narrow and 135 wide, loss 135 narrow |
| unit | Ct 170 fF, landed wiring added | -3.0 % | centre 155, loss 135 narrow, centre 145 | yes | -15.1 % | centres 155, 135 narrow and 135 wide, loss 135 narrow |
| unit | Ct 200 fF, schematic | +1.8 % | none | yes | -5.9 % | centres 155, 135 narrow and 135 wide, loss 135 narrow |
| unit | Ct 200 fF, landed wiring added | -1.3 % | return loss 155, centres 135 wide and 135 narrow | yes | -12.0 % | centres 155, 135 narrow and 135 wide, loss 135 narrow |
| unit | Ct 240 fF, schematic | +2.4 % | none | yes | -4.6 % | centres 155, 135 narrow and 135 wide |
| unit | Ct 240 fF, landed wiring added | +0.1 % | none | yes | -9.9 % | centres 155, 135 narrow and 135 wide, loss 135 narrow |
| unit | Ct 280 fF, schematic | +2.8 % | none | yes | -4.0 % | centres 155, 135 narrow and 135 wide |
| unit | Ct 280 fF, landed wiring added | +0.9 % | none | yes | -8.2 % | centres 155, 135 narrow and 135 wide, loss 135 narrow |
| unit | Ct 320 fF, schematic | +2.9 % | none | yes | -4.1 % | centres 155, 135 narrow and 135 wide |
| unit | Ct 320 fF, landed wiring added | +1.4 % | none | yes | -6.8 % | centres 155, 135 narrow and 135 wide |
| groups | shared 135 group, z1 narrow against z2 wide | -7.0 % | centres 145, 135 wide and 135 narrow | no, z2 units overlap by 0.70 um | -83.7 % | centres 155, 135 narrow and 135 wide, loss 135 narrow, return loss 135 wide, bandwidth difference, footprint |
| groups | shared 135 group on z1, displaced pair on z2 | -14.6 % | bandwidth domain 135 wide, centres 155 and 145 | no, z2 units overlap by 1.40 um | -87.4 % | centre 155, bandwidth domain of all four, bandwidth difference, footprint |
| groups | the same, W beside A on z2 | -79.7 % | centre 145, bandwidth domain 135 wide, centre 155 | no, a z1 unit spans the arm centre | -87.4 % | centre 155, bandwidth domain of all four, bandwidth difference, footprint |
| groups | shared 135 group on every arm, displaced pair on z2 | -128.1 % | footprint, bandwidth difference, centre 135 narrow | no, z2 units overlap by 12.8 um | -128.1 % | centres 155, 135 narrow and 135 wide, bandwidth difference, footprint |
| lines | held 20 % shorter than the landed start | -24.7 % | footprint, centre 155, loss 135 narrow | no, a z2 unit spans the arm centre | -45.3 % | ten rows and the footprint |
| lines | held 20 % longer than the landed start | -29.7 % | centres 135 wide and 155, return loss 145 | yes | -47.4 % | centres of all four |
| lines | held at the published cell's 22.7 and 29.9 degrees | -99.1 % | centre 155, bandwidth domain 135 wide, centre 135 wide | yes | -236.1 % | centres 155, 145 and 135 wide, bandwidth domain of all four, bandwidth difference |
| z2 impedance | up to 92 ohm | -6.9 % | centre 155, loss 135 narrow, return loss 155 | yes | -23.5 % | centres of all four, loss 135 narrow, footprint |
| taps | narrow taps up to P = 0.6 | -7.0 % | centres 135 narrow and 135 wide, return loss 155 | yes | -23.9 % | centres of all four, loss 135 narrow |
| taps | narrow taps up to P = 0.75 | -7.0 % | centres 135 narrow and 135 wide, return loss 155 | yes | -24.0 % | centres of all four, loss 135 narrow |
| combined | Ct 320 fF with landed wiring, z2 up to 92 ohm, narrow taps up to P = 0.6 | +1.6 % | none | yes | -17.7 % | centres 155, 135 narrow and 135 wide, footprint |

What the table says:

- **The drawn unit sets the bound.** On the schematic unit the best design misses by 1.5 % of a limit; the drawing takes another 5.5 to 6.8 %. Every freedom of the landed unit stays within 0.1 % of -7.0 % (z2 impedance, taps) or loses (lines held, displacement structures).
- **Shared groups do not pay with this unit.** The reviewer's structure draws no better than the landed one and cannot be drawn, because the shared group and W meet on one side of z2. Sharing group B on z1 alone looked best before the bandwidth domain was added, and only by widening the bands to 27 to 44 % of their centres.
- **The stack in two rows is worse.** The z1 unit drawn with its two devices in rows of their own (`make gds STACK=rows`) cuts its top-to-bottom coupling from 1.45 to 0.25 fF, but the middle strips then run beside both (top to middle 0.68 to 3.02 fF, middle to bottom 1.29 to 2.98 fF), and the on resistance rises from 9.76 to 10.37 ohm. r moves from 1.498 to 1.505 and Q_on falls from 6.17 to 5.79 at tt (z1 narrow pin, both drawings at the landed sizes, tap fits at the nine ends). Group B of z2 cannot be drawn in rows at its tap, so z2 stays folded in that row of the table.
- **Only a larger Ct crosses zero, and only on an estimate.** A larger Ct at the same width raises r and lowers Q_on (unit bench, tt: r 1.636, 1.718 and 1.798 and Q_on 6.08, 5.31 and 4.70 at 100, 130 and 170 fF). With the landed drawing's wiring carried over, 240 fF and more meet every row in the model. The attempt below drew it.

### Redesign attempt with a Ct 240 fF unit

A scratch clone set [unit] to Ct 240 fF (unit bench and unit figures at 240 fF) and ran the loop three times: synthesis, both banks drawn, DRC, LVS and extraction (`signoff run ... --only drc,lvs,pex`, each bank clean), and pin fits at the nine ends (`make tap-fits`). Pass 1 ran without pin fits, and each later pass on the fits of the pass before.

| pass | pins from | goal cost | goal-weighted least margin | largest least margin | drawn |
|---|---|---|---|---|---|
| 1 | none, unit bench alone | 142.6 | -4.6 % | +2.4 % | the feasibility design |
| 2 | pass 1's drawing | 354.9 | -20.6 % | -4.5 % | the goal-weighted design |
| 3 | pass 2's drawing | 420.6 | -22.4 % | -6.0 % | the goal-weighted design |

Pass 3 still moved the centres by up to 0.13 % and the loss by 0.20 dB from pass 2, and three passes is the limit. On the pass 3 drawing the box runs (`signoff sim signoff/ring_filter.toml sparam` at tt, ss and ff with the four supply and temperature ends, both banks extracted) gave 135 narrow 9.48 dB, 135 wide 9.92 dB of return loss and centres of -4.51, -3.67, +5.03 and +4.72 % (155, 145, 135 narrow, 135 wide), against 9.47 dB, 9.93 dB and -5.32, -4.27, +4.84 and +4.59 % on the landed drawing (whole run of 397e96f). The rest state and 145 come closer, and both 135 states drift further. Cause: the drawn 240 fF unit is lossier than the carried wiring assumed. Its z1 narrow pin reads r 1.52, Q_on 5.00 and M 1.72 at tt (model bench fits on the pass 3 drawing), against 1.50, 6.34 and 2.10 on the landed drawing, because the larger MIM plates add wiring and series resistance that the landed unit's wiring does not scale to. Its least margin is worse than the landed design's (135 narrow +5.03 against +4.84 %), so it was not kept. The carried estimate was 6.1 % too kind at 240 fF, more than the 1.3 % that 320 fF gains over 240 fF in the same estimate, so 280 and 320 fF were not drawn.

### The passband rows

No design of the drawn unit and this structure meets every row together. The missed rows stand in signoff/pending with their figures from the whole run below. Each points to the first row of the bound table (-8.3 %, and -9.6 % with the pins refitted on the drawn design), which is the largest least margin of the landed unit over every freedom, and to the Ct 240 fF attempt. Four attempts are recorded for each: the search over the landed freedoms, the unit's freedoms (the stack in rows, Ct from 100 to 320 fF), the Ct 240 fF redesign through drawing and extraction, and pass 2 of the loop below.

### The drawn design and its agreement

The bounded solve moved the landed design a little (cost 480.2 to 479.6): the narrow taps from P = 0.490 to 0.478, the z1 lines from 17.95 to 17.90 degrees and the z2 lines from 12.15 to 12.25 degrees, with every finger count held and group A 0.33 um wider. This is pass 2 of the loop that began with the drawn z2 bank. Its pins are still pass 0's (design/tap_fits.toml), since the sizes moved by less than a step. Against pass 1 the whole run below reads 135 narrow 0.03 dB lower, its centre 0.06 % nearer, 135 wide 0.04 dB lower in return loss and the rest state 0.02 % further low, so the loop has stopped on figures.

Synthesis model against the whole run of 2129d65, every state at the nine ends of the box (`python3 -m ringfilter.agreement build/signoff/ring_filter/spec/sparam` in that clone):

| state | box end | f0 model (GHz) | f0 run (GHz) | difference (%) | loss model (dB) | loss run (dB) | difference (dB) | return loss model (dB) | return loss run (dB) | bandwidth model (GHz) | bandwidth run (GHz) | difference (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 155 | tt | 152.70 | 152.18 | +0.34 | 5.31 | 5.18 | +0.13 | 12.5 | 12.9 | 19.10 | 19.25 | -0.15 |
| 145 | tt | 144.08 | 143.76 | +0.22 | 5.47 | 5.44 | +0.03 | 13.0 | 13.0 | 29.58 | 29.57 | +0.01 |
| 135narrow | tt | 135.49 | 135.29 | +0.15 | 8.80 | 8.72 | +0.07 | 11.5 | 11.5 | 26.02 | 26.05 | -0.03 |
| 135wide | tt | 135.18 | 135.02 | +0.12 | 7.87 | 7.82 | +0.05 | 10.9 | 10.9 | 28.38 | 28.42 | -0.04 |
| difference | tt | | | | | | | | | 2.36 | 2.37 | -0.01 |
| 155 | ss_1v08_m40 | 147.66 | 147.14 | +0.35 | 5.20 | 5.08 | +0.12 | 13.7 | 14.1 | 18.58 | 18.73 | -0.15 |
| 145 | ss_1v08_m40 | 140.01 | 139.66 | +0.25 | 5.83 | 5.79 | +0.04 | 12.5 | 12.4 | 28.45 | 28.44 | +0.00 |
| 135narrow | ss_1v08_m40 | 132.05 | 131.80 | +0.19 | 9.28 | 9.19 | +0.08 | 10.6 | 10.6 | 26.15 | 26.16 | -0.01 |
| 135wide | ss_1v08_m40 | 131.75 | 131.55 | +0.15 | 8.38 | 8.33 | +0.06 | 10.2 | 10.2 | 28.35 | 28.37 | -0.02 |
| difference | ss_1v08_m40 | | | | | | | | | 2.20 | 2.21 | -0.01 |
| 155 | ss_1v32_m40 | 148.31 | 147.78 | +0.36 | 5.25 | 5.12 | +0.13 | 13.5 | 13.9 | 18.61 | 18.76 | -0.15 |
| 145 | ss_1v32_m40 | 139.18 | 138.83 | +0.25 | 5.35 | 5.32 | +0.03 | 11.6 | 11.5 | 29.29 | 29.27 | +0.03 |
| 135narrow | ss_1v32_m40 | 130.27 | 130.05 | +0.17 | 8.55 | 8.46 | +0.08 | 10.8 | 10.8 | 24.63 | 24.63 | -0.01 |
| 135wide | ss_1v32_m40 | 129.97 | 129.78 | +0.15 | 7.61 | 7.57 | +0.04 | 10.3 | 10.3 | 27.02 | 27.04 | -0.01 |
| difference | ss_1v32_m40 | | | | | | | | | 2.40 | 2.40 | -0.01 |
| 155 | ss_1v08_85 | 147.24 | 146.72 | +0.35 | 5.16 | 5.04 | +0.12 | 13.8 | 14.2 | 18.55 | 18.70 | -0.15 |
| 145 | ss_1v08_85 | 140.08 | 139.74 | +0.24 | 6.00 | 5.96 | +0.04 | 12.7 | 12.7 | 28.20 | 28.19 | +0.01 |
| 135narrow | ss_1v08_85 | 132.45 | 132.21 | +0.18 | 9.51 | 9.44 | +0.08 | 10.5 | 10.5 | 26.73 | 26.76 | -0.04 |
| 135wide | ss_1v08_85 | 132.13 | 131.94 | +0.14 | 8.66 | 8.61 | +0.06 | 10.1 | 10.0 | 28.95 | 28.99 | -0.04 |
| difference | ss_1v08_85 | | | | | | | | | 2.22 | 2.23 | -0.00 |
| 155 | ss_1v32_85 | 147.93 | 147.40 | +0.36 | 5.20 | 5.07 | +0.13 | 13.6 | 14.0 | 18.57 | 18.73 | -0.16 |
| 145 | ss_1v32_85 | 139.33 | 138.99 | +0.24 | 5.67 | 5.64 | +0.03 | 11.7 | 11.7 | 29.19 | 29.17 | +0.02 |
| 135narrow | ss_1v32_85 | 130.64 | 130.41 | +0.17 | 9.08 | 9.00 | +0.08 | 10.4 | 10.4 | 25.75 | 25.76 | -0.01 |
| 135wide | ss_1v32_85 | 130.33 | 130.14 | +0.14 | 8.17 | 8.12 | +0.05 | 9.9 | 9.9 | 28.13 | 28.16 | -0.02 |
| difference | ss_1v32_85 | | | | | | | | | 2.39 | 2.40 | -0.01 |
| 155 | ff_1v08_m40 | 158.03 | 157.54 | +0.31 | 5.46 | 5.33 | +0.13 | 11.5 | 11.8 | 19.69 | 19.83 | -0.15 |
| 145 | ff_1v08_m40 | 149.59 | 149.29 | +0.20 | 5.38 | 5.34 | +0.04 | 14.9 | 14.8 | 29.94 | 29.90 | +0.03 |
| 135narrow | ff_1v08_m40 | 141.26 | 141.08 | +0.13 | 8.65 | 8.57 | +0.08 | 12.8 | 12.9 | 26.65 | 26.65 | -0.00 |
| 135wide | ff_1v08_m40 | 140.95 | 140.80 | +0.10 | 7.72 | 7.66 | +0.05 | 12.2 | 12.2 | 28.96 | 28.97 | -0.00 |
| difference | ff_1v08_m40 | | | | | | | | | 2.31 | 2.31 | -0.00 |
| 155 | ff_1v32_m40 | 158.74 | 158.23 | +0.32 | 5.51 | 5.38 | +0.14 | 11.3 | 11.6 | 19.72 | 19.86 | -0.15 |
| 145 | ff_1v32_m40 | 149.24 | 148.93 | +0.20 | 5.01 | 4.98 | +0.03 | 14.1 | 14.1 | 30.53 | 30.49 | +0.04 |
| 135narrow | ff_1v32_m40 | 140.23 | 140.06 | +0.12 | 8.10 | 8.03 | +0.08 | 13.2 | 13.2 | 25.61 | 25.62 | -0.01 |
| 135wide | ff_1v32_m40 | 139.92 | 139.78 | +0.10 | 7.14 | 7.10 | +0.04 | 12.4 | 12.4 | 28.09 | 28.10 | -0.01 |
| difference | ff_1v32_m40 | | | | | | | | | 2.48 | 2.49 | -0.01 |
| 155 | ff_1v08_85 | 157.61 | 157.12 | +0.31 | 5.40 | 5.27 | +0.13 | 11.5 | 11.8 | 19.65 | 19.80 | -0.15 |
| 145 | ff_1v08_85 | 149.66 | 149.37 | +0.20 | 5.61 | 5.57 | +0.04 | 15.1 | 15.1 | 29.78 | 29.75 | +0.03 |
| 135narrow | ff_1v08_85 | 141.63 | 141.46 | +0.12 | 8.99 | 8.91 | +0.08 | 12.5 | 12.5 | 27.46 | 27.46 | -0.00 |
| 135wide | ff_1v08_85 | 141.29 | 141.16 | +0.09 | 8.09 | 8.03 | +0.06 | 11.9 | 11.9 | 29.77 | 29.78 | -0.01 |
| difference | ff_1v08_85 | | | | | | | | | 2.31 | 2.32 | -0.01 |
| 155 | ff_1v32_85 | 158.35 | 157.84 | +0.32 | 5.46 | 5.32 | +0.13 | 11.4 | 11.7 | 19.69 | 19.83 | -0.15 |
| 145 | ff_1v32_85 | 149.33 | 149.03 | +0.20 | 5.33 | 5.29 | +0.03 | 14.2 | 14.2 | 30.48 | 30.44 | +0.04 |
| 135narrow | ff_1v32_85 | 140.52 | 140.35 | +0.12 | 8.62 | 8.55 | +0.07 | 12.5 | 12.5 | 26.69 | 26.70 | -0.00 |
| 135wide | ff_1v32_85 | 140.19 | 140.06 | +0.09 | 7.68 | 7.63 | +0.05 | 11.9 | 11.9 | 29.15 | 29.17 | -0.02 |
| difference | ff_1v32_85 | | | | | | | | | 2.46 | 2.47 | -0.01 |

Worst differences: centre 0.36 %, loss 0.14 dB, return loss 0.4 dB, bandwidth 0.16 GHz.

The goal of 0.1 dB, 0.2 % and 0.1 GHz is met by both 135 states in every figure (0.19 %, 0.08 dB and 0.04 GHz at worst). 145 reads up to 0.25 % high, and the rest state up to 0.36 % high, 0.14 dB high in loss and 0.16 GHz off in bandwidth, because the pins were fitted on pass 0's sizes and the refitted pins lead to the worse pass 2.

### The whole run

`.ci/run` of 2129d65 in a clean clone with the shared documents beside it and an empty HOME took 23 min 41 s on 8 cores (spec group 795 s, faults 440 s) and exited 0. ring_filter met 22 of 29 rows and caught all four faults, and both bank configurations passed DRC, LVS and extraction. The synthesis in it took 32 s and wrote spice/ring_params.sp exactly as committed. No run log holds a transient operating point, and 142 of the 160 operating points of the sparam runs of the 20 mismatch samples need dynamic gmin stepping, as before.

## The notch path

The notch path is a second macro for the ring's input, a reflection-mode notch (Reflection mode mm-wave on-chip notch filters using coupled hairpin resonators, Circuit modelling). A two-section branch-line hybrid has notch_in on port 1 and notch_out on the isolated port 4, and its direct and coupled ports end in two identical switched resonators. The resonators reuse the ring's wired tuning unit and its driver unchanged. Each is a shorted line with groups a and b on its node, coupled to the port through a short series line, with groups c and off at the port. It is built at schematic level only. The drawn bank, a Verilog-A model, a fine trim and a 125 GHz notch are later work.

### The synthesis

`make notch` (ringfilter/notch.py) solves one resonator on the ring's unit figures at the nine box ends. Its freedoms are the stub's length, a fixed MIM on the node, the sizes of groups a, b, c and off, and the coupling. A group is built of equal units of at most the reference size, because the unit figures were taken between 0.24 and 1 of it. The goal residuals are the reflection at each notch target at tt, which steepens tenfold past 0.08, the middle of each notch's centre over the box against its aim, the loss of the state without a notch from 130 to 160 GHz, and the loss at the ring centre 20 GHz from the notch. A goal-weighted least squares runs from 16 seeded starts (seed 16) with a budget of 1500 resonator evaluations each, the Jacobian's included, and the least cost wins, ties to the earlier start. The same search, from 8 starts, is then run for each coupling arrangement, and the report compares them. Missing or garbled input stops the synthesis with a message that names the key, before anything is written.

The report of `python3 -m ringfilter.notch design/notch_targets.toml` on the sources of 5cd7d05 (the committed spice/notch_params.sp) reads:

| state | code | groups on | reflection at target, tt | least reflection | centre over the box, model |
|---|---|---|---|---|---|
| 155 | 00 | c | 0.084 | 0.077 at 154.67 GHz | -3.95 to +3.97 % |
| 145 | 01 | a | 0.089 | 0.084 at 144.57 GHz | -3.50 to +3.74 % |
| 135 | 10 | a, b | 0.064 | 0.064 at 135.17 GHz | -3.24 to +4.21 % |

Every state reaches the goal of 0.1 (20 dB of depth) at tt in the synthesis model. The coupling arrangements, each searched from the same seeded starts:

| arrangement | worst reflection at target, tt | 155 | 145 | 135 | state off, worst loss of one resonator, 130 to 160 GHz |
|---|---|---|---|---|---|
| series line, group c switched (built) | 0.089 | 0.084 | 0.089 | 0.064 | 3.11 dB |
| series line, no group c | 0.115 | 0.115 | 0.110 | 0.091 | 2.64 dB |
| series MIM, group c switched | 0.200 | 0.148 | 0.060 | 0.200 | 12.26 dB |
| series MIM, no group c | 0.306 | 0.306 | 0.104 | 0.303 | 5.76 dB |

Only the series line with group c reaches 0.1 in every state. The solved design is a 50 ohm stub of 21.8 degrees at 140 GHz, a 2.0 fF MIM, a 116.3 ohm coupling line of 6.9 degrees, and groups a (two units of 100 um), b (three of 96 um), c (one of 10.5 um) and off (four of 78.6 um) on each resonator.

### The hybrid

ringfilter/hybrid.py models the two-section branch line on the ring's lumped Q = 20 sections, 10 degrees each, which keep every arm within 0.01 of a distributed line's S-matrix up to 190 GHz. A match, isolation and equal split exactly at 140 GHz fix only two combinations of the three impedances, and that family isolates only 14.3 dB at 110 and 170 GHz. `python3 -m ringfilter.hybrid --band 10` therefore maximises the worst isolation from 110 to 170 GHz while the path holds 10 dB of return loss with both ports fully reflecting at any phase. It lands on the plan's 120, 55 and 37.5 ohm with arms 1.4 % long (120.125, 54.157 and 37.487 ohm, 91.216 degrees), which split unequally by 1.9 dB. The hybrid alone isolates 21.7 dB at worst at tt (21.4 dB at ff, where its junction wire loads are largest), with 14.0 dB of return loss and 1.07 dB of through loss at 140 GHz, and ngspice agrees with the model within 3.5e-6 in |S|. With the return-loss floor at 9 dB the band solve reaches 22.9 dB of isolation, so the review's 22 dB and a 10 dB path match do not come together in this search.

### Failures met

- **A series MIM cannot couple every state critically.** Its external Q rises as the frequency falls while the resonator's unloaded Q falls as units turn on, so the best MIM arrangement left 0.200 of reflection at tt (0.306 without group c). A series line, close to a 15 pH inductor, has an external Q that falls with frequency, and with group c it reaches 0.089.
- **The exact-centre hybrid was too narrow.** It isolated 14.3 dB at the band edges. The band solve above gives 21.7 dB.
- **enable_c as its own NOR glitched.** It doubled the charge returned to the held code pin, which left c0 0.11 mV below vss at ss and -40 C, and enable_c rose 53 mV at ff in 01 to 10. It now follows the decoder's shaped a term through a complement of its own.
- **The switching post could not count the units.** The unit count of the schematic looked only one level into a bank, and the notch resonator holds its units through generated group cells. The count now looks through a bank's own subcircuits, and the ring's figures are unchanged.
- **The 155 GHz notch spreads over more than the window.** With aims of zero its centre ran from -4.23 to +3.83 % over the box. Aims taken from that run (+0.03, +0.03 and +0.46 %) gave -4.10 to +4.02 %, which met 145 (it had read +4.07 %) and kept 135 inside, but the 155 GHz spread of 8.1 % leaves no aim that holds it.
- **The state without a notch is lossy.** The off group's on capacitance at the port resonates with the inductive coupling branch inside 130 to 160 GHz, and the hybrid's double pass costs 2.0 to 2.8 dB on its own. In the synthesis model the landed weight gives 5.84 dB for the path. With the first aims of zero, a weight of 3 gives 5.43 dB with the depth goal just missed (0.113), a weight of 10 gives 4.67 dB with reflections of 0.21, and the off group moved onto the resonator node gives 6.50 dB. The whole run reads 5.77 dB at tt against the 2.5 dB budget.
- **The supply current at ff.** The decoder and the four drivers draw 1.64 to 1.70 uA through the bleeds and the reference that the ring's blocks carry, and each um of switch width that is on leaks about 0.7 nA, so the state without a notch reads 2.76 uA at ff, 1.32 V, 85 C. The bleeds were not weakened to meet it.

### The whole run of the notch path

`signoff run signoff/notch_path.toml` on the sources of 2e487c1 (2026-12-25, 08:04 to 08:06 UTC, spec group 109 s) ended SIGNOFF OPEN. At tt the three notches are 19.8, 39.2 and 41.7 dB deep at 154.67, 144.24 and 134.25 GHz, and they reject their targets by 19.6, 28.9 and 30.2 dB. The model's depth at 155 GHz was 20.0 dB, and the transistor circuit reads 0.2 dB less, because the hybrid's isolation floors that notch. Over the box the notch centres span -4.10 to +4.02 %, -3.93 to +3.80 % and -3.94 to +3.67 %. Return loss, settling, device voltage and the units' states meet their rows everywhere, and the misses are listed in signoff/pending with their figures and causes.

The cascade with the ring at tt (make cascade on 2e487c1, datasheet, On the ring's input) shows that the notch path's output moves the ring's centres up by 1.5 to 3.8 GHz and adds 4.1 to 4.8 dB of loss with the notch off, because the path is not a 50 ohm source to the ring. A buffer or a matched pad between the two, or a ring synthesised against the notch path's output, would be needed before both are used together.

## Device voltage with a -3 dBm tone

The specification allows a -3 dBm input in every state, and its device rule holds over the whole supply range, so the rule must also hold with that tone present at 1.32 V. The compression bench already printed the largest device voltage of its -3 dBm transient, but no row held it, and the device-voltage row was judged on the switching bench alone. The row `device_voltage_rf` now holds that figure at 1.32 V, -40 and 85 C, on every corner.

- **The row misses at every corner at 1.32 V.** The whole run (below) reads 1.516 V at tt, 1.500 V at ss and 1.525 V at ff, in the 155 GHz state, where every unit is off. The largest is the drain of group W's unit at w1 on the rf_in arm and its rppd bias resistor, both to the substrate.
- **Cause.** An off unit's drain, middle and source are biased to the supply while its body is the grounded substrate, so the drain junction already holds the whole supply at rest. Ct couples the tap's swing onto the drain. At ff, 1.32 V, 85 C the tap at w1 swings 0.29 V and the drain 0.20 V (scratch stress transient of the 155 GHz state on the extracted banks). The drain junction sees the rest level plus the drain's swing, and Ct sees the rest level plus the difference of the two swings. Those two swings add up to at least the tap's swing, so the larger of the two stresses is at least 1.319 V + 0.145 V, for any Ct, Cb or stack width.
- **Attempts.** Each was drawn and extracted in a scratch copy and run as the 155 GHz stress transient at ff, 1.32 V, 85 C (landed design 1.524 V), with the sparam bench at tt over the box for the passband.
  1. Ct halved in area in every unit, to share the swing between Ct and the junction: 1.463 V, with Ct and the junction balanced at the bound above. Every centre moved up by 7.4 to 15.4 % and the 155 GHz return loss fell to 8.8 dB.
  2. Cb 2.25 times larger in area, to load the drain through the stack: 1.523 V. The drain's swing is set by Ct against the drain's own junction, and the stack adds almost nothing to it. Cb 4 times larger could not be drawn between the tie rings.
  3. Stacks 1.5 times wider, to load the drain with more junction: 1.473 V, with every centre 5.7 to 9.1 % low.
- **Not mended.** Attempts 1 and 3 make listed misses far worse and were left out, and attempt 2 gains nothing. The rule could only be met by biasing the off unit about 0.2 V below the supply or by lifting the bodies off the substrate, and the specification names both the supply bias and the grounded bodies. The row stays in `signoff/pending` as out of reach, with the landed figure.

`signoff run signoff/ring_filter.toml` with the new row, on the circuits of 1ad9f42 (2026-12-25, 17:31 to 18:02 UTC), ended SIGNOFF OPEN with 22 of 30 rows met and every fault caught, and every other row's worst figure is the datasheet's to the digits that it prints. Its spec group took 1387 s against about 750 s before, because the compression bench now runs three times a corner.

## Supply cycle

- **A fast power-down pushes driver devices past 1.32 V.** No bench ramped the supply down. With 1 us ramps at ss, 1.32 V, -40 C a device of the group A driver reached 1.32011 V at power-down in code 01, and one of the notch path's drivers 1.32012 V. The device is xpb1 in the driver's bias stage, a few ns into power-down, and its gate_sense input sits behind two 60 kohm, 200 fF poles, so it lags a supply that falls in 1 us. Fix: no circuit change. The datasheet gives the fastest of the tried ramps that holds, 2 us for the ring and 3 us for the notch path, and the supply-cycle benches hold every code at that ramp as a row (runs named in the datasheet, Operating conditions). With 2 us the notch path's group b and off drivers still reached 1.32001 and 1.32002 V.

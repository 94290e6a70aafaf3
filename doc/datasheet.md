# Datasheet: D-band switched-capacitor ring bandpass filter

The macro is a tunable bandpass filter for a D-band backhaul transceiver on IHP SG13G2. A two-bit band code selects one of four passbands between 135 and 155 GHz. The filter is a capacitively loaded ring resonator of four arms, tuned by capacitor displacement: switched MIM units at symmetric taps along each arm set the centre frequency, and their position along the arm sets the bandwidth (Synthesis of a tunable ring filter, Sections II.A and II.B). Each unit is a MIM, a two-high sg13_lv NMOS stack and a second MIM to ground, with rppd gate resistors and an rppd bias network that holds the stack's source and drain at the supply when the gate is low and at ground when it is high. A static CMOS decoder and three drivers turn the band code into the gate and bias levels of the three unit groups.

The macro draws no current from its supply beyond leakage and gate tunnelling, and it needs no clock, bias current or calibration. The code pins are static levels; the optional `band_control` register drives them from a synchronous interface.

## Pins

| pin | direction | description |
|---|---|---|
| rf_in | analog | RF input, 50 ohm |
| rf_out | analog | RF output, 50 ohm |
| code0 | input | band code, low bit, CMOS level to vdd |
| code1 | input | band code, high bit, CMOS level to vdd |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | ground and substrate |

## States

| code1 code0 | state | groups switched on | centre at tt (GHz) | 3-dB bandwidth at tt (GHz) |
|---|---|---|---|---|
| 00 | 155 GHz, rest state | none | 152.21 | 19.3 |
| 01 | 145 GHz | A | 143.74 | 29.3 |
| 10 | 135 GHz narrow | A, B | 135.36 | 25.9 |
| 11 | 135 GHz wide | A, W | 135.05 | 28.3 |

Centre frequencies are untrimmed, and no trim exists. The truth table is kept once, in `design/targets.toml`, from which the synthesis, the decoder bench and the logic bench read it. Groups A and W sit on the two low-impedance (z2) arms only, group B on all four arms.

## Operating conditions

| parameter | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| process corners | tt; ss with resistor, MIM and bipolar corners wcs; ff with bcs |
| supply ramp | vdd ramps, rising and falling, of 2 us or slower |
| RF ports | 50 ohm source and load, with no DC on rf_in or rf_out |
| code pins | driven through 1 kohm or less, edges of 100 ps or slower |

The supply ramp is the fastest of the ramps tried (1, 2 and 5 us) at which the supply-cycle bench keeps every device at 1.32 V or less through power-up, a 4 us hold, power-down, 2 us off and the return, at ss, 1.32 V, -40 C in each code, with the code pins driven by the kit's buffers on vdd (extracted: both banks from their layouts, `signoff sim signoff/ring_filter.toml supply_cycle --corner ss_cold`, 2026-12-25 18:27 UTC). With 2 us ramps a driver device comes within 6 uV of the limit at power-down, and with 1 us ramps the same device reached 1.32011 V in code 01 (a scratch run of the same bench). rf_in and rf_out have no DC path to vss except through the units' MIMs, so a DC level on either pin would sit across every Ct and centre MIM on top of the bias and the RF.

The ring's lines are lumped lossy sections (a Q of 20 at 150 GHz) that stand for electromagnetically characterised lines outside the drawn core. They are fixed over the corners, so every figure below holds for lines that meet that model.

## Electrical characteristics

Every figure in this section comes from one whole sign-off run: `.ci/run` of commit 2129d65 in a clean clone, made on 2026-12-25 from 04:50 to 05:14 UTC (exit 0 in 23 min 41 s on 8 cores), whose `signoff run signoff/ring_filter.toml` ended SIGNOFF OPEN with 22 of 29 rows met and every fault caught. The row with a -3 dBm input was added later, and its worst figure comes from `signoff run signoff/ring_filter.toml` on the same circuits (2026-12-25, 17:31 to 18:02 UTC), which gave every other row's worst figure as below. Each figure is tagged by what was simulated:

- **extracted**: the whole macro in ngspice with both arm banks (arm_bank_z1 in the two 50 ohm arms, arm_bank_z2 in the two low-impedance arms) taken from their extracted layouts, wiring capacitance only and scaled with the cap corner, and the decoder, drivers and lines as transistor-level schematics with junction areas and wire loads. Signoff's own table calls these rows "on the schematic", because the decoder and drivers are not drawn.
- **model**: the Verilog-A arm bank, fitted in the same run to the transistor banks at the same corner.
- **schematic**, for the band-control logic: its RTL in Icarus.
- **extracted**, for the band-control logic: its routed layout, timed with the flow's extracted parasitics.

The worst figure is taken over the four process corners, each at both supply ends (1.08 and 1.32 V) and both temperature ends (-40 and 85 C) where the row holds over the whole box. In the "where" column, ss is ss with resistor and MIM wcs, and ff is ff with bcs.

| parameter | limit | typical (tt, 1.2 V, 27 C) | worst | where | tag | status |
|---|---|---|---|---|---|---|
| insertion loss at centre, 155 GHz | at most 9 dB | 5.18 dB | 5.38 dB | ff, 1.32 V, -40 C | extracted | met |
| insertion loss at centre, 145 GHz | at most 9 dB | 5.44 dB | 5.96 dB | ss, 1.08 V, 85 C | extracted | met |
| insertion loss at centre, 135 GHz narrow | at most 9 dB | 8.72 dB | 9.44 dB | ss, 1.08 V, 85 C | extracted | missed |
| insertion loss at centre, 135 GHz narrow, with wire resistance | (not a row) | 11.68 dB | | tt | extracted with resistance | see below |
| insertion loss at centre, 135 GHz wide | at most 9 dB | 7.82 dB | 8.61 dB | ss, 1.08 V, 85 C | extracted | met |
| return loss at centre, 155 GHz | at least 10 dB | 12.9 dB | 11.6 dB | ff, 1.32 V, -40 C | extracted | met |
| return loss at centre, 145 GHz | at least 10 dB | 13.0 dB | 11.5 dB | ss, 1.32 V, -40 C | extracted | met |
| return loss at centre, 135 GHz narrow | at least 10 dB | 11.5 dB | 10.4 dB | ss, 1.32 V, 85 C | extracted | met |
| return loss at centre, 135 GHz wide | at least 10 dB | 10.9 dB | 9.89 dB | ss, 1.32 V, 85 C | extracted | missed |
| centre error, untrimmed, 155 GHz | within 4 % | -1.82 % | -5.34 % | ss, 1.08 V, 85 C | extracted | missed |
| centre error, untrimmed, 145 GHz | within 4 % | -0.86 % | -4.25 % | ss, 1.32 V, -40 C | extracted | missed |
| centre error, untrimmed, 135 GHz narrow | within 4 % | +0.22 % | +4.78 % | ff, 1.08 V, 85 C | extracted | missed |
| centre error, untrimmed, 135 GHz wide | within 4 % | +0.01 % | +4.56 % | ff, 1.08 V, 85 C | extracted | missed |
| 3-dB bandwidth, 135 wide minus 135 narrow | at least 2 GHz | 2.37 GHz | 2.21 GHz | ss, 1.08 V, -40 C | extracted | met |
| input P1dB, every state | at least -3 dBm | above +20.25 dBm | above +20.25 dBm | every corner | extracted | met, lower bound |
| band-switch settling | at most 1 us | 0.40 us | 0.63 us | ss, 1.08 V, -40 C | extracted | met |
| supply current, any static state, 85 C | at most 2 uA | 0.68 uA | 1.72 uA | ff, 1.32 V | extracted | met |
| voltage across any two terminals, static and switching, at 1.32 V | at most 1.32 V | 1.32000 V | 1.32000 V | every corner, -40 and 85 C | extracted | met |
| voltage across any two terminals with a -3 dBm input, at 1.32 V | at most 1.32 V | 1.394 V (at 1.2 V) | 1.525 V | ff, 1.32 V, -40 C | extracted | missed, out of reach |
| codes working, typical corner | 4 | 4 | | tt | extracted | met |
| codes working, every corner | 4 | 4 | 0 | ss, 1.32 V, 85 C | extracted | missed |
| worst centre error, 20 mismatch samples | within 4 % | | 1.83 % | tt | extracted | met |
| worst return loss, 20 mismatch samples | at least 10 dB | | 10.90 dB | tt | extracted | met |
| model against transistors, centre S21, worst state | within 0.5 dB | 0.23 dB | | tt | model | met |
| two-tone IIP3, worst state (stretch) | at least +10 dBm | +30.9 dBm | +25.2 dBm | ss, 1.08 V, 85 C | model | met |
| band-control bench, failed checks | 0 | 0 | | | schematic (RTL) | met |
| band-control slack, slow corner | at least 0 ns | | 0.118 ns | slow Liberty, 5 % derate | extracted (routed) | met |
| band-control slack, fast corner | at least 0 ns | | 0.051 ns | fast Liberty, 5 % derate | extracted (routed) | met |
| band-control routing violations | 0 | | 0 | | extracted (routed) | met |

The missed rows stand in `signoff/pending` with their figures and bounds. No design of the drawn unit meets every passband row together in the synthesis's search (a least margin of -8.3 % of each limit at best, design notes, Bounds over the design's freedoms). Each tuned state spreads over about 8 % of its centre between the ends of the box, because the unit's on capacitance follows the MIM and junction corners together and the gate drive follows vdd, and 135 narrow and 135 wide spread over more than the 8 % window. Which codes work at each end of the box (sparam bench, same run):

| corner | 1.08 V, -40 C | 1.08 V, 85 C | 1.32 V, -40 C | 1.32 V, 85 C |
|---|---|---|---|---|
| tt | 4 | 3 (135 narrow loss 9.16 dB) | 4 | 4 |
| ss | 2 (155 centre -5.07 %, 135 narrow loss 9.19 dB) | 2 (155 centre -5.34 %, 135 narrow loss 9.44 dB) | 2 (155 centre -4.66 %, 145 centre -4.25 %) | 0 (155 centre -4.91 %, 145 centre -4.14 %, 135 narrow loss 9.00 dB, 135 wide return loss 9.89 dB) |
| ff | 2 (135 narrow centre +4.50 %, 135 wide centre +4.30 %) | 2 (135 narrow centre +4.78 %, 135 wide centre +4.56 %) | 4 | 4 |

### Wire resistance

The signed-off figures come from a capacitance-only extraction of the banks. With Magic's extraction of wire resistance as well (`make rc-loss`, sparam at tt on the sources of 2129d65), the loss at centre is 8.62, 8.30, 11.68 and 10.80 dB in the 155, 145, 135 narrow and 135 wide states, against 5.18, 5.44, 8.72 and 7.82 dB. Most of the difference is the banks' ground return to their single vss pin (design notes, Wire resistance of the drawn banks). These figures are not signed off, and they show the loss rows would miss in the 135 GHz states, and that every state would carry about 3 dB more, until the bank's ground meets the ring's return plane at every unit.

## Selectivity

Attenuation of each state at the other states' centres (|S21| in dB, as the sparam bench prints it, same run), at tt and, in parentheses, the least over the box with its corner. The two 135 GHz states share a centre, so their entries against each other measure the difference of their skirts only.

| state | at the 155 centre | at the 145 centre | at the 135 narrow centre | at the 135 wide centre |
|---|---|---|---|---|
| 155 | | 7.4 (6.5, ss, 1.08 V, 85 C) | 16.1 (13.4, ss, 1.08 V, 85 C) | 16.5 (13.8, ss, 1.08 V, 85 C) |
| 145 | 6.2 (5.9, ff, 1.32 V, -40 C) | | 6.4 (6.0, ff, 1.32 V, -40 C) | 6.5 (6.0, ff, 1.32 V, -40 C) |
| 135 narrow | 13.5 (12.7, ff, 1.08 V, 85 C) | 10.1 (9.5, ff, 1.32 V, -40 C) | | 8.7 (8.0, ff, 1.32 V, -40 C) |
| 135 wide | 12.1 (11.5, ff, 1.08 V, 85 C) | 9.0 (8.4, ff, 1.32 V, -40 C) | 7.8 (7.1, ff, 1.32 V, -40 C) | |

Selectivity falls as the bandwidth grows. The 145 GHz state, the widest, rejects its neighbours by only 1 dB more than its own passband loss.

## Tap positions

| group | arms | position P along the arm | reason |
|---|---|---|---|
| A, B | A on z2, B on all | 0.478 | at P = 0.3 the 135 narrow loss rose by 0.8 dB at ss_hot, and that row has no margin left; P up to 0.49 keeps the drawn tie rings of B and W apart, and the bounded solve sets 0.478 |
| W | z2 | 0.954 | the widest band that can be drawn, with the strap ending inside the arm |

The specification asks for small P in the 135 narrow state. We keep P near 0.5, because the narrow state's loss row would otherwise be missed by more. The synthesis report (`make synthesis`, `build/synthesis/report.md`) gives P with the other solved values.

## Large signal

No 1 dB compression was found in any state at any corner up to +21 dBm, the top of the compression bench's search. The P1dB row's +20.25 dBm is therefore a lower bound set by the search, and ngspice models no breakdown. The real large-signal limit is device stress. The compression bench also prints the input level at which any unit's stack node first goes 0.3 V below the substrate, where its junction conducts: 7.58 dBm at tt and 6.94 dBm at ss, 1.08 V, 85 C, in the 145 GHz state (compression bench, same run). That level, not the P1dB bound, is where the macro stops working. The device rule is reached far lower, as below.

With a -3 dBm input the RF swing adds to the static bias. The largest voltage across two terminals of any device during a -3 dBm tone at 1.32 V, in the rest state where it is largest (compression bench, the run with that row):

| corner | -40 C | 85 C | largest across a MIM |
|---|---|---|---|
| tt | 1.516 V | 1.515 V | 1.419 V |
| ss | 1.500 V | 1.497 V | 1.407 V |
| ff | 1.525 V | 1.524 V | 1.428 V |

At every corner the largest is the drain of an off unit and its rppd bias resistor, both against the substrate. The bias holds that drain at the supply over a grounded body, so the junction already carries the whole 1.32 V at rest and the tap's swing adds to it. The specification's device rule is therefore missed with a -3 dBm input at the top of the supply range, by about 0.2 V. At 1.32 V the junction keeps less than 1 mV of margin at rest, so the rule holds there only while the drain swings by less than that, and no sizing of the unit changes that (design notes, Device voltage with a -3 dBm tone). At 1.2 V and tt the figure is 1.394 V, and at 1.08 V on ss 1.256 V.

## Band switching and supply

A code change settles, with every switch gate, source and drain within 50 mV of its final value, in 0.63 us at ss, 1.08 V, -40 C and 0.30 us at ff (switching bench, all twelve ordered code changes, with the code edges coming from `band_control` through ngspice's `d_cosim`). The drivers break before they make, and no device exceeds 1.32 V through any change at 1.32 V. That figure is set by devices that hold the whole supply by design (the decoder's bleed reference has its gate at vss and its body at vdd), so the bench also prints the largest voltage across any device of the four banks and each drive line's largest excursion past its rail. At 1.32 V the bank devices reach 1.31916 V (ff, 85 C) to 1.31987 V (ss, -40 C), and every drive line stays inside its rails, by 13 uV at the least (gate_b at ss, -40 C). Buses of different groups are kept apart by vss lines in the drawn banks for that reason. At 1.08 V and -40 C on ss, where no row holds the device voltage, the held-low gate lines of groups B and W go 15 uV below vss during a change. The supply current in any static state at 85 C is at most 1.72 uA (ff, 1.32 V), 0.68 uA at tt and 0.21 uA at ss (idle bench).

## Model

`model/arm_bank.va` describes one arm's switched bank for OpenVAF. For each state it holds a series R and C from each tap to ground, whose charge is q = C0 (v - k v^3 / 3). The model bench fits R and C at 135 and 155 GHz and k from 0.05 V and 0.5 V tones on the transistor banks at the same corner, then runs the ring with the model in every arm.

| state | S21 error at the transistor centre (dB) | model centre shift | IIP3 at tt (dBm) |
|---|---|---|---|
| 155 | 0.133 | -0.24 % | +30.9 |
| 145 | 0.053 | -0.23 % | +36.5 |
| 135 narrow | 0.234 | -0.08 % | +32.6 |
| 135 wide | 0.189 | -0.08 % | +33.7 |

The worst IIP3 over the corners is +25.2 dBm at ss_hot (two tones 1 GHz apart at each state's centre). The full-band sweep from 90 to 220 GHz at every corner, with Touchstone files, and IIP3 against tone spacing and centre offset are make targets, and their results are in the model sweep notes (doc/model_sweeps.md).

## Band control

`rtl/band_control.sv` registers both code bits on one rising clock edge, so the macro never sees a code between two states, and resets asynchronously to the rest state.

| port | direction | description |
|---|---|---|
| clk | input | clock, 100 MHz in the flow's constraints |
| rst_n | input | asynchronous reset, active low, to code 00 |
| band[1:0] | input | requested code, {code1, code0} |
| code0, code1 | output | to the macro's code pins |

The flow script (`flow/run_flow.sh`) takes the block through the stock OpenROAD flow on a 100 x 100 um die and times it with OpenSTA at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate. Inputs and outputs are budgeted 3 ns of the 10 ns period.

## Layout

Both arm banks are drawn by one klayout.db script (layout/arm_bank.py), with the stacks as folded finger arrays, RF taps on TopMetal2, drives on Metal2 and a strap and a pin for every unit.

| bank | arms | size | content |
|---|---|---|---|
| arm_bank_z1 | the two 50 ohm arms | 57.7 x 46.6 um | two group B units and the centre MIM |
| arm_bank_z2 | the two low-impedance arms | 65.9 x 104.9 um | group A on one side of the line, groups B and W on the other, the centre MIM, and a vss line between the drive buses of different groups |

Both are clean in the PDK's DRC, match their schematics in LVS and are extracted for capacitance, with the wiring scaled by the cap corner, in all four arms of every bench (`signoff run signoff/arm_bank_z1.toml` and `signoff/arm_bank_z2.toml` in the same `.ci/run`, each SIGNOFF OPEN with only its function row open). The layout fault, an rppd drawn without its EXTBlock marker, fails LVS in that run. The decoder and the drivers are schematics.

## Reflection-mode notch path

`notch_path` is a second hard macro for the ring's input. A D-band radio in frequency-division duplex puts its own transmitter 10 to 20 GHz from the band it receives, and the ring rejects its neighbouring states by only 6 to 16 dB (Selectivity), so the notch path adds a notch at 155, 145 or 135 GHz, or none. It is a reflection-mode notch (Reflection mode mm-wave on-chip notch filters using coupled hairpin resonators, Circuit modelling). A two-section branch-line hybrid has notch_in on port 1 and notch_out on the isolated port 4, and its direct and coupled ports each end in one of two identical switched resonators. Off resonance the resonators reflect, and the reflections add at notch_out and cancel at notch_in. At resonance each resonator is close to a 50 ohm load and absorbs the signal.

Each resonator is a shorted 50 ohm line (21.8 degrees at 140 GHz) whose node carries a 2 fF MIM and groups a and b. A series 116 ohm line of 6.9 degrees, close to a 15 pH inductor, couples that node to its hybrid port, and groups c and off hang on the port. Group c adds capacitance at the port in the 155 GHz state, which weakens the coupling there, where the resonator's unloaded Q is highest. Every group is built of the ring's wired tuning unit, at most the ring's reference size each (group a two units of 100 um, b three of 96 um, c one of 10.5 um, off four of 78.6 um, on each resonator), and is switched by the ring's own driver.

### Pins

| pin | direction | description |
|---|---|---|
| notch_in | analog | RF input, 50 ohm |
| notch_out | analog | RF output, 50 ohm, to the ring's rf_in |
| ncode0 | input | notch code, low bit, CMOS level to vdd |
| ncode1 | input | notch code, high bit, CMOS level to vdd |
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | ground and substrate |

Both RF pins are tied to vss at DC through the hybrid and the shorted resonator lines, so no DC may be put on them. The code pins take the same levels and edges as the ring's.

### Operating conditions

The notch path takes the ring's supply, temperature, RF port and code pin conditions, with a slower supply ramp.

| parameter | range |
|---|---|
| supply ramp | vdd ramps, rising and falling, of 3 us or slower |

That ramp is the fastest of the ramps tried (1, 2, 3 and 5 us) at which its supply-cycle bench keeps every device at 1.32 V or less at ss, 1.32 V, -40 C in each code, as for the ring (schematic, `signoff sim signoff/notch_path.toml notch_supply_cycle --corner ss_cold`, 2026-12-25 18:27 UTC). With 2 us ramps devices of the group b and off drivers reached 1.32001 and 1.32002 V at power-down (scratch runs of the same bench in codes 10 and 11).

### States

| ncode1 ncode0 | state | groups on | notch at tt (GHz) |
|---|---|---|---|
| 00 | 155 GHz notch | c | 154.67 |
| 01 | 145 GHz notch | a | 144.24 |
| 10 | 135 GHz notch | a, b | 134.25 |
| 11 | no notch | a, b, off | |

The truth table is kept once, in `design/notch_targets.toml`. The synthesis and the benches read it there, and the switching bench checks after every code change that each unit is on exactly when the table puts its group on.

### Characteristics

Every figure below comes from `signoff run signoff/notch_path.toml` on the sources of 2e487c1 (2026-12-25, 08:04 to 08:06 UTC, SIGNOFF OPEN), with the notch path at transistor level as its schematic, junction areas and wire loads included. No block of the notch path is drawn yet. The rows are the plan's budget table, the project's own and not locked. The worst figure is taken over the four corners, each at both supply and both temperature ends.

| parameter | budget | typical (tt) | worst | where | status |
|---|---|---|---|---|---|
| notch depth at its own minimum, 155 / 145 / 135 GHz, tt | at least 20 dB | 19.8 / 39.2 / 41.7 dB | | tt | 155 missed |
| notch depth, over the box | at least 15 dB | | 19.4 / 25.0 / 21.5 dB | tt, 1.08 V, 85 C / ff, 1.32 V, -40 C / ss, 1.08 V, 85 C | met |
| notch centre, untrimmed, 155 / 145 / 135 GHz | within 4 % | -0.21 / -0.52 / -0.55 % | 4.10 / 3.93 / 3.94 % | ss, 1.08 V, 85 C / ss, 1.32 V, 85 C / ss, 1.32 V, 85 C | 155 missed |
| rejection at the target frequency, tt | at least 15 dB | 19.6 / 28.9 / 30.2 dB | | tt | met |
| rejection at the target frequency, over the box (printed) | 15 dB | | 8.1 / 12.0 / 13.2 dB | ss, 85 C | below |
| loss at the ring centre 20 GHz away, 155 notch at 135 GHz | at most 4 dB | 3.90 dB | 4.70 dB | ss, 1.08 V, 85 C | missed |
| loss at the ring centre 20 GHz away, 135 notch at 155 GHz | at most 4 dB | 5.07 dB | 6.78 dB | ff, 1.08 V, 85 C | missed |
| worse loss at the ring centres 10 GHz away (printed), 155 / 145 / 135 | | 6.10 / 9.03 / 8.73 dB | 11.7 / 14.3 / 14.6 dB | ss and ff ends | |
| loss with no notch, 130 to 160 GHz | at most 2.5 dB | 5.77 dB | 7.34 dB | ff, 1.08 V, -40 C | missed |
| return loss, both ports, 110 to 180 GHz, 155 / 145 / 135 / none | at least 10 dB | 11.4 / 13.4 / 13.6 / 11.7 dB | 11.0 / 13.1 / 13.0 / 11.2 dB | ff and ss, 1.32 V, -40 C | met |
| isolation of the hybrid alone, 110 to 170 GHz | at least 20 dB | 21.7 dB | 21.4 dB | ff | met (22 dB asked by the review, missed) |
| notch-switch settling | at most 1 us | 0.44 us | 0.67 us | ss | met |
| voltage across any two terminals, at 1.32 V | at most 1.32 V | 1.32000 V | 1.32000 V | every corner, -40 and 85 C | met |
| supply current, any static state, 85 C | at most 2 uA | 0.86 uA | 2.76 uA | ff, 1.32 V | missed |
| units out of step with the state table | 0 | 0 | 0 | every corner | met |

The notch is wide, because the resonator's loaded Q is only 3 to 8. It therefore serves best 20 GHz from the received band, and a 145 GHz notch costs 7.5 to 9 dB at the 135 and 155 GHz centres at tt. Untrimmed, a notch drifts by up to 4 % over the box, and its rejection at a fixed frequency falls to 8 to 13 dB. The loss with no notch and 20 GHz away is set largely by the hybrid, whose double pass costs 2.0 to 2.8 dB with fully reflecting ports, and by the on units' Q of about 5. The missed rows stand in `signoff/pending` with their reasons (design notes, The notch path).

### On the ring's input

One run of the notch path followed by the ring at tt (`make cascade`, then `make cascade-plots`; signoff sim design/notch_cascade.toml notch_cascade --corner tt, 2026-12-25 07:59 UTC, sources 2e487c1), with the ring's two banks extracted as signed off and the notch path as its schematic. Each cell gives the loss at the band state's centre and the rejection at the notch target, in dB. The centre is measured on the cascade with the notch off.

| band state (centre) | notch 155 | notch 145 | notch 135 | notch off |
|---|---|---|---|---|
| 155 (153.7 GHz) | 23.8 / 25.2 | 14.0 / 35.6 | 11.0 / 46.4 | 9.4 |
| 145 (146.3 GHz) | 12.0 / 26.6 | 25.9 / 34.2 | 13.3 / 36.5 | 9.5 |
| 135narrow (138.6 GHz) | 12.7 / 34.5 | 21.3 / 39.2 | 24.3 / 38.8 | 13.5 |
| 135wide (138.9 GHz) | 11.9 / 33.0 | 20.7 / 38.1 | 23.0 / 37.9 | 12.6 |

With the notch off the cascade loses 4.1 to 4.8 dB more than the ring alone at its centre (5.18, 5.44, 8.72 and 7.82 dB in the ring's own run), and the ring's centres move up by 1.5 to 3.8 GHz, because the notch path's output is not a 50 ohm source to the ring. A notch 20 GHz from the band costs 1.6 dB more than the notch off in the 155 GHz band state. In the 135 GHz band states the 155 GHz notch lowers the loss by 0.7 to 0.8 dB instead, because it changes the source impedance that the ring sees.

![The notch path on the ring's input at tt](plots/notch_cascade.png)

## Plots

Made by `python3 -m ringfilter.datasheet` from the sign-off run named above; each plot names its run at its foot.

![S21 and S11 of the four states](plots/sparam.png)

![Model ring against the transistor ring](plots/model.png)

![Two-tone intercept of the model ring](plots/two_tone.png)

![Layout of arm_bank_z1](plots/arm_bank_z1_layout.png)

![Layout of arm_bank_z2](plots/arm_bank_z2_layout.png)

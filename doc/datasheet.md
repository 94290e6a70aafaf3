# Datasheet: D-band switched-capacitor ring bandpass filter

The macro is a tunable bandpass filter for a D-band backhaul transceiver on IHP SG13G2. A two-bit band code selects one of four passbands between 135 and 155 GHz. The filter is a capacitively loaded ring resonator of four arms, tuned by capacitor displacement: switched MIM units at symmetric taps along each arm set the centre frequency, and their position along the arm sets the bandwidth (Synthesis of a tunable ring filter, Sections II.A and II.B). Each unit is a MIM, a two-high sg13_lv NMOS stack and a second MIM to ground, with rppd gate resistors and an rppd bias network that holds the stack's source and drain at the supply when the gate is low and at ground when it is high. A static CMOS decoder and three drivers turn the band code into the gate and bias levels of the three unit groups.

The macro draws no current from its supply beyond leakage and gate tunnelling, and it needs no clock, bias current or calibration. The code pins are static levels; the optional `band_control` register drives them from a synchronous interface.

## This revision

Both arm banks are now drawn and extracted, with their wiring following the cap corner, and the unit sizes come from one pass of the synthesis on the drawn banks' pin sweeps. The electrical table below still gives the figures of the earlier landing, with only arm_bank_z1 drawn. With both banks drawn, the sparam bench at every corner and end of the box (`signoff sim signoff/ring_filter.toml sparam` at tt, ss_cold, ss_hot and ff_hot on the sources of commit dcf5e44) gives:

| row | limit | worst over the box | where |
|---|---|---|---|
| insertion loss, 155 / 145 / 135 narrow / 135 wide | at most 9 dB | 5.35 / 6.02 / 9.47 / 8.65 dB | 135 narrow at ss, 1.08 V, 85 C |
| return loss, 155 / 145 / 135 narrow / 135 wide | at least 10 dB | 11.7 / 11.7 / 10.5 / 9.93 dB | 135 wide at ss, 1.32 V, 85 C |
| centre error, 155 / 145 / 135 narrow / 135 wide | within 4 % | -5.32 / -4.27 / +4.84 / +4.59 % | ss, 85 C for 155; ff, 1.08 V, 85 C for 135 |
| 135 wide minus 135 narrow bandwidth | at least 2 GHz | 2.20 GHz | ss, -40 C |
| voltage across any two terminals at 1.32 V | at most 1.32 V | 1.32208 V | ss, 85 C (whole `.ci/run` of dcf5e44) |

Every figure is tagged extracted. The missed rows stand in the pending list with their bounds in the design notes. The loss figures leave out the resistance of the drawn vias and contacts, because the extraction is capacitance only; with it the drawn unit's series resistance nearly doubles at tt, so the loss rows would miss by more.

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
| 00 | 155 GHz, rest state | none | 152.97 | 18.8 |
| 01 | 145 GHz | A | 143.96 | 29.4 |
| 10 | 135 GHz narrow | A, B | 135.46 | 26.1 |
| 11 | 135 GHz wide | A, W | 134.69 | 28.2 |

Centre frequencies are untrimmed, and no trim exists. The truth table is kept once, in `design/targets.toml`, from which the synthesis, the decoder bench and the logic bench read it. Groups A and W sit on the two low-impedance (z2) arms only, group B on all four arms.

## Operating conditions

| parameter | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -40 to 85 C |
| process corners | tt; ss with resistor, MIM and bipolar corners wcs; ff with bcs |
| RF ports | 50 ohm source and load |
| code pins | driven through 1 kohm or less, edges of 100 ps or slower |

The ring's lines are lumped lossy sections (a Q of 20 at 150 GHz) that stand for electromagnetically characterised lines outside the drawn core. They are fixed over the corners, so every figure below holds for lines that meet that model.

## Electrical characteristics

Every figure in this table comes from one whole sign-off run, `signoff run signoff/ring_filter.toml` on the sources of commit da8a9c4 (with edits to documents only), made on 2026-12-24 from 06:03 to 06:23 UTC with the verdict SIGNOFF OPEN. An earlier run of the specification rows on commit 2cbecb0 gave the same figures. Each figure is tagged by what was simulated:

- **extracted**: the whole macro in ngspice with arm_bank_z1 taken from its extracted layout in both 50 ohm arms, and every other block (decoder, drivers, bias networks, the units of the z2 arms, lines) as its transistor-level schematic with junction areas and wire loads. Signoff's own table calls these rows "on the schematic", since only one block is drawn.
- **model**: the Verilog-A arm bank, fitted in the same run to the transistor banks at the same corner.
- **schematic**, for the band-control logic: its RTL in Icarus.
- **extracted**, for the band-control logic: its routed layout, timed with the flow's extracted parasitics.

The worst figure is taken over the four process corners, each at both supply ends (1.08 and 1.32 V) and both temperature ends (-40 and 85 C) where the row holds over the whole box. In the "where" column, ss is ss with resistor and MIM wcs, and ff is ff with bcs.

| parameter | limit | typical (tt, 1.2 V, 27 C) | worst | where | tag | status |
|---|---|---|---|---|---|---|
| insertion loss at centre, 155 GHz | at most 9 dB | 5.71 dB | 6.41 dB | ff, 1.32 V, -40 C | extracted | met |
| insertion loss at centre, 145 GHz | at most 9 dB | 5.54 dB | 5.99 dB | ss, 1.08 V, 85 C | extracted | met |
| insertion loss at centre, 135 GHz narrow | at most 9 dB | 8.77 dB | 9.39 dB | ss, 1.08 V, 85 C | extracted | missed |
| insertion loss at centre, 135 GHz wide | at most 9 dB | 7.90 dB | 8.60 dB | ss, 1.08 V, 85 C | extracted | met |
| return loss at centre, 155 GHz | at least 10 dB | 11.5 dB | 9.96 dB | ff, 1.32 V, -40 C | extracted | missed |
| return loss at centre, 145 GHz | at least 10 dB | 13.9 dB | 12.1 dB | ss, 1.32 V, -40 C | extracted | met |
| return loss at centre, 135 GHz narrow | at least 10 dB | 12.3 dB | 10.9 dB | ss, 1.32 V, 85 C | extracted | met |
| return loss at centre, 135 GHz wide | at least 10 dB | 11.8 dB | 10.5 dB | ss, 1.32 V, 85 C | extracted | met |
| centre error, untrimmed, 155 GHz | within 4 % | -1.31 % | -4.48 % | ss, 1.08 V, 85 C | extracted | missed |
| centre error, untrimmed, 145 GHz | within 4 % | -0.72 % | -3.73 % | ss, 1.32 V, -40 C | extracted | met |
| centre error, untrimmed, 135 GHz narrow | within 4 % | +0.34 % | +4.55 % | ff, 1.08 V, 85 C | extracted | missed |
| centre error, untrimmed, 135 GHz wide | within 4 % | -0.23 % | +3.89 % | ff, 1.08 V, 85 C | extracted | met |
| 3-dB bandwidth, 135 wide minus 135 narrow | at least 2 GHz | 2.13 GHz | 1.97 GHz | ff, 1.08 V, -40 C | extracted | missed |
| input P1dB, every state | at least -3 dBm | above +20.25 dBm | above +20.25 dBm | every corner | extracted | met, lower bound |
| band-switch settling | at most 1 us | 0.40 us | 0.62 us | ss, 1.08 V, -40 C | extracted | met |
| supply current, any static state, 85 C | at most 2 uA | 0.52 uA | 1.35 uA | ff, 1.32 V | extracted | met |
| voltage across any two terminals, static and switching, at 1.32 V | at most 1.32 V | 1.32000 V | 1.32000 V | every corner, -40 and 85 C | extracted | met |
| codes working, typical corner | 4 | 4 | | tt | extracted | met |
| codes working, every corner | 4 | 4 | 2 | ss, 1.08 V, -40 and 85 C | extracted | missed |
| worst centre error, 20 mismatch samples | within 4 % | | 1.34 % | tt | extracted | met |
| worst return loss, 20 mismatch samples | at least 10 dB | | 11.4 dB | tt | extracted | met |
| model against transistors, centre S21, worst state | within 0.5 dB | 0.14 dB | | tt | model | met |
| two-tone IIP3, worst state (stretch) | at least +10 dBm | +30.4 dBm | +24.6 dBm | ss, 1.08 V, 85 C | model | met |
| band-control bench, failed checks | 0 | 0 | | | schematic (RTL) | met |
| band-control slack, slow corner | at least 0 ns | | 0.118 ns | slow Liberty, 5 % derate | extracted (routed) | met |
| band-control slack, fast corner | at least 0 ns | | 0.051 ns | fast Liberty, 5 % derate | extracted (routed) | met |
| band-control routing violations | 0 | | 0 | | extracted (routed) | met |

Six rows are missed over the box by small amounts, and they stand in `signoff/pending` with three recorded attempts each in the design notes. The tuned states spread over about 8 % of their centre between the ends of the box, because the unit's on capacitance follows the MIM and junction corners together and the gate drive follows vdd. About 1.3 % of that spread is the gate drive; a gate rail that stops following vdd above about 1.1 V would remove it and is not built. Which codes work at each end of the box (sparam bench, same run):

| corner | 1.08 V, -40 C | 1.08 V, 85 C | 1.32 V, -40 C | 1.32 V, 85 C |
|---|---|---|---|---|
| tt | 4 | 3 (135 narrow loss 9.21 dB) | 4 | 4 |
| ss | 2 (155 centre -4.21 %, 135 narrow loss 9.14 dB) | 2 (155 centre -4.48 %, 135 narrow loss 9.39 dB) | 4 | 4 |
| ff | 3 (135 narrow centre +4.26 %) | 3 (135 narrow centre +4.55 %) | 3 (155 return loss 9.96 dB) | 3 (155 return loss 9.99 dB) |

## Selectivity

Attenuation of each state at the other states' centres (|S21| in dB, as the sparam bench prints it), at tt and, in parentheses, the least over the box with its corner. The two 135 GHz states share a centre, so their entries against each other measure the difference of their skirts only.

| state | at the 155 centre | at the 145 centre | at the 135 narrow centre | at the 135 wide centre |
|---|---|---|---|---|
| 155 | | 8.4 (7.0, ss, 1.08 V, 85 C) | 17.3 (13.9, ss, 1.08 V, 85 C) | 18.3 (14.8, ss, 1.08 V, 85 C) |
| 145 | 6.5 (6.3, tt, 1.32 V, -40 C) | | 6.6 (6.2, ff, 1.32 V, -40 C) | 6.7 (6.4, ff, 1.32 V, -40 C) |
| 135 narrow | 13.9 (13.1, ss, 1.08 V, 85 C) | 10.1 (9.7, ff, 1.32 V, -40 C) | | 8.8 (8.2, ff, 1.32 V, -40 C) |
| 135 wide | 12.8 (12.1, ss, 1.08 V, 85 C) | 9.2 (8.8, ff, 1.32 V, -40 C) | 7.9 (7.3, ff, 1.32 V, -40 C) | |

Selectivity falls as the bandwidth grows. The 145 GHz state, the widest, rejects its neighbours by only 1 dB more than its own passband loss.

## Tap positions

| group | arms | position P along the arm | reason |
|---|---|---|---|
| A, B | A on z2, B on all | 0.50 | at P = 0.3 the 135 narrow loss rose by 0.8 dB at ss_hot, and that row has no margin left |
| W | z2 | 0.98 | the widest band that can be drawn, with the tap at the arm's end |

The specification asks for small P in the 135 narrow state. We keep P = 0.5, because the narrow state's loss row would otherwise be missed by more. The synthesis report (`make synthesis`, `build/synthesis/report.md`) gives P with the other solved values.

## Large signal

No 1 dB compression was found in any state at any corner up to +21 dBm, the top of the compression bench's search. The P1dB row's +20.25 dBm is therefore a lower bound set by the search, and ngspice models no breakdown. The real large-signal limit is device stress. The compression bench also prints the input level at which any unit's stack node first goes 0.3 V below the substrate, where its junction conducts: 7.23 dBm at tt, on an on unit's top node in the 145 GHz state (compression at tt, before the banks were redrawn). That level, not the P1dB bound, is the macro's large-signal limit.

At -3 dBm input the RF swing adds to the static bias. The largest voltage across two terminals of any device during a -3 dBm tone, by device class, in the rest state where it is largest (compression bench, same run):

| corner | MOS | MIM | resistor |
|---|---|---|---|
| tt | 1.408 V | 1.313 V | 1.408 V |
| ss, 1.08 V, -40 C | 1.273 V | 1.182 V | 1.273 V |
| ss, 1.08 V, 85 C | 1.271 V | 1.181 V | 1.271 V |
| ff, 1.32 V, 85 C | 1.536 V | 1.442 V | 1.536 V |

The largest MOS and resistor stress sits on the top node of a group W unit (the first stack transistor from drain to bulk and its top bias resistor), the largest MIM stress on a group B unit's Ct. An off unit already holds the full supply between gate and channel at rest, so any RF swing adds to it. The specification's rail bias and its 1.32 V limit can't both hold with RF present at -3 dBm, and no row is eased for it. The user should treat -3 dBm at ff and 1.32 V as an overstress of about 0.2 V.

## Band switching and supply

A code change settles, with every switch gate, source and drain within 50 mV of its final value, in 0.62 us at ss, 1.08 V, -40 C and 0.29 us at ff (switching bench, all twelve ordered code changes, with the code edges coming from `band_control` through ngspice's `d_cosim`). The drivers break before they make, and no device exceeds 1.32 V through any change at 1.32 V. The supply current in any static state at 85 C is at most 1.35 uA (ff, 1.32 V), 0.52 uA at tt and 0.16 uA at ss (idle bench).

## Model

`model/arm_bank.va` describes one arm's switched bank for OpenVAF. For each state it holds a series R and C from each tap to ground, whose charge is q = C0 (v - k v^3 / 3). The model bench fits R and C at 135 and 155 GHz and k from 0.05 V and 0.5 V tones on the transistor banks at the same corner, then runs the ring with the model in every arm.

| state | S21 error at the transistor centre (dB) | model centre shift | IIP3 at tt (dBm) |
|---|---|---|---|
| 155 | 0.030 | -0.03 % | +30.4 |
| 145 | 0.007 | -0.06 % | +33.7 |
| 135 narrow | 0.139 | +0.06 % | +31.5 |
| 135 wide | 0.126 | +0.10 % | +32.3 |

The worst IIP3 over the corners is +24.6 dBm at ss_hot (two tones 1 GHz apart at each state's centre). The full-band sweep from 90 to 220 GHz at every corner, with Touchstone files, and IIP3 against tone spacing and centre offset are make targets, and their results are in the model sweep notes (doc/model_sweeps.md).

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

arm_bank_z1, the bank of one 50 ohm arm, is drawn: 64 x 47 um, two group B units with their centre MIM, the stacks drawn as folded finger arrays, RF taps on TopMetal2 and drives on Metal2. It is clean in the PDK's DRC, matches its schematic in LVS, and is extracted for capacitance (`signoff run signoff/arm_bank_z1.toml`, run right after the run above, SIGNOFF OPEN with only its function row open). The layout fault, an rppd drawn without its EXTBlock marker, fails its LVS in the same run. The other three banks, the decoder and the drivers are schematics. In this revision arm_bank_z2 is drawn by the same script (65 x 104 um, group A on one side of the line, groups B and W on the other, a strap and a pin for every unit), clean in DRC and matched in LVS, and both banks are extracted in all four arms.

## Plots

Made by `python3 -m ringfilter.datasheet` from the sign-off run named above; each plot names its run at its foot.

![S21 and S11 of the four states](plots/sparam.png)

![Model ring against the transistor ring](plots/model.png)

![Two-tone intercept of the model ring](plots/two_tone.png)

![Layout of arm_bank_z1](plots/arm_bank_z1_layout.png)

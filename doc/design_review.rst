Design review
=============

The plan was reviewed against the requirement before design work, and a second set of
cases was read against the plan later, and a third review read the whole circuit at
transistor level and ran its benches at the ends of the supply and temperature ranges (rows
14 to 20). Each case is kept below with its fix and the run that covers it. Results name the
run that made them; rows 1 to 13 and A1 to A3 give the figures of the schematic when they were
closed, and rows 5, 6 and 14 to 20 those of the ring with arm_bank_z1 extracted. Rows 8,
12 and 18 were closed with the model, the band-control logic and the datasheet, and give the
figures of the whole sign-off run that the datasheet names. Rows 21 to 34 come from the review of
the model and logic landing and of the plan to draw every bank, and rows 35 to 43 from the
review of the landing with every bank drawn. Rows 44 to 48 come from one reviewer's calculations
on the plan of the notch path. Rows 49 and 50 come from runs of the finished macros with a -3 dBm input and a supply cycle. They give the figures of the runs named in each
row.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, result
   * - 1
     - The lossy ring's 3-dB midpoint sits below the synthesised peak, and the MIM corner
       moves the 135 GHz states a further 3.9 %, so every state reads low at the slow corners.
     - high
     - Each state is synthesised to the midpoint of its lossy 3-dB band and aimed at the
       middle of its corner window (tt, ss_hot, ff_hot in the synthesis model).
     - sparam, whole run: 145 and both 135 GHz states inside 3.61 %. The 155 GHz state
       reads 4.35 % low at ss_hot and stays listed after three recorded attempts. Over the box with
       the bank extracted, see 15.
   * - 2
     - With every group off, the rest state needs a negative Cm.
     - high
     - The off load is absorbed by Cm down to its drawable minimum and then by shorter lines,
       and every unit sits at its tap in every state. A negative capacitance stops the
       synthesis.
     - test_synthesis (negative capacitance cases) pass; sparam of the rest state at tt:
       -1.29 % from 155 GHz, 3.93 dB.
   * - 3
     - Switch loss breaks 9 dB in the 135 GHz states.
     - high
     - Unit merit as the first gate, r of about 1.7, and a ring redesigned for a wider band.
     - unit bench: M = 2.80 at tt, 2.01 at ss_hot (r = 1.64). sparam: 135 narrow
       8.12 dB at tt, 8.94 dB at ss_hot (met, with 0.06 dB of margin). Over the box with the bank
       extracted: 9.39 dB at ss, 1.08 V, 85 C (whole sign-off run), listed in pending; see 16.
   * - 4
     - At ff_hot an off unit already holds 1.32 V, so any overshoot fails.
     - high
     - Break-before-make with assist followers and bias bleeds, and filtered, slowed edges.
       The stack-node resistors stay equal at 20 um, because longer rppd bodies cut Q_off
       from 180 to 12; their time constants are below a nanosecond, far under the driver's
       edges.
     - switching, whole run: 1.32000 V at ff_hot, met.
   * - 5
     - Wide-tap feeds of 55 um are invisible to extraction.
     - medium
     - Each unit sits at its own tap; tap runs enter the ring as line sections.
     - Drawn: each group B unit hangs from its tap on a 5 um TopMetal2 strap, carried in the
       ring as tap_run, and sparam runs with the bank extracted (whole sign-off run).
   * - 6
     - The planted tie fault cannot fail.
     - medium
     - A layout slip that this layout exposes is planted instead.
     - layout_slip (an rppd drawn without EXTBlock) fails lvs of arm_bank_z1 (sign-off run
       of signoff/arm_bank_z1.toml).
   * - 7
     - Equation (5) as transcribed drops a factor of 2, and the C_N search can land on the
       wrong root.
     - medium
     - Zeq from the chain matrix, equation (5) with the factor restored as a check, the root
       followed from f_low = f_high.
     - test_synthesis: Zeq 40.77 and 48.98 ohm, C_N = 0 at f_low = f_high, closed forms
       equal to the chain matrix; all pass.
   * - 8
     - The logic gives group enables while the macro takes code pins, and three copies of the
       truth table can drift.
     - medium
     - The truth table is kept once in the state file of the synthesis, which also writes the
       code parameters that the benches use.
     - sparam prints every group gate in every state (all as the table at tt). The logic
       bench reads the table at build time and walks every code change and reset: 0 failures,
       and the code-swap fault fails it with 26 (whole sign-off run). The switching bench takes
       its code edges from band_control through d_cosim.
   * - 9
     - Lines alone cost 3.1 dB, and the bandwidth difference has little margin.
     - high
     - A wider band and a bandwidth-difference weight in the synthesis.
     - sparam: bandwidth difference 3.02 to 3.83 GHz over the corners. Over the box with the bank
       extracted: 1.97 GHz at ff, 1.08 V, -40 C (whole sign-off run), listed in pending.
   * - 10
     - At -3 dBm the RF swing adds to the static 1.32 V, so the specification's bias and its
       1.32 V limit cannot both hold.
     - high
     - None that keeps both requirements. The compression bench prints the largest terminal
       voltage at -3 dBm as its own figure, and no row is eased.
     - compression at tt: 1.365 V across a Ct of group W in the rest state, printed as
       rf_device_voltage_max_v beside the P1dB figures.
   * - 11
     - Gate tunnelling of the on switches could exceed 2 uA.
     - medium
     - On-gate width is kept under 3000 um.
     - idle, whole run: 0.63 uA at ff_hot and 85 C, met.
   * - 12
     - Removing break-before-make moves no model figure.
     - medium
     - The bias-from-gate fault carries the model requirement.
     - bias_from_gate fails centre_error_145 at ff (7.26 % at 1.32 V, -40 C); with the same
       patch the model's fitted group A capacitance falls from 11.35 fF to -1.74 fF against
       11.60 fF from the synthesis (make model-check, tolerance 15 %). Whole sign-off run.
   * - 13
     - P1dB over many levels and corners overruns the CI budget.
     - medium
     - P1dB bisected in six levels from short transients.
     - compression: about 4 minutes at one corner. With the passband rows over the box and
       the drawn bank, the whole of .ci/run took 12.8 minutes on 8 cores in a clean clone
       (spec 513 s and faults 152 s of signoff/ring_filter.toml). With the model, logic and flow
       benches and four faults it took 21.9 minutes (spec 651 s, faults 498 s). The faults
       share the cores four ways, so the eight switching runs of the break-before-make fault
       set the length of that step.
   * - A1
     - The off units alone exceed the ring's capacitance when the two 135 GHz states use
       separate groups.
     - high
     - Group A is shared by 145, 135 narrow and 135 wide, group W sits on the z2 arms
       only, and r was raised to 1.71.
     - sparam at tt: all four states centred within 1.3 %, codes working 4 of 4.
   * - A2
     - A 20 % bandwidth does not bring the 135 GHz states under 9 dB at ss_hot.
     - high
     - The loss was budgeted with every unit present in the synthesis, at ss_hot.
     - sparam: 8.94 dB at ss_hot with 17 to 18 % fractional bandwidth (135 narrow). The plan's
       20 % goal is not reached, and the loss row is met.
   * - A3
     - The 1.32 V limit leaves no room for overshoot or ordinary CMOS edges.
     - high
     - Filtered code inputs and slowed internal edges.
     - switching, whole run: 1.32000 V at ff_hot and settling of 0.60 us at ss_cold.
   * - 14
     - At 1.32 V and -40 C isolated PMOS-stack nodes of the drivers reached 1.3526 V, because
       off leakers held kicked nodes inside the rails only when hot.
     - high
     - Every inner stack node of the decoder and drivers is tied to its stage output by a hold
       device whenever its rail-end device is off, and mirrored bleeds of 9 to 32 nA from a
       reference string replace the leakers on every node that is kicked past a rail.
     - switching at 1.32 V, -40 and 85 C, every corner: 1.32000 V at every corner at -40 and 85 C, met (whole sign-off run). The row is held at both
       temperatures in the lock. The break-before-make fault fails it (1.4214 V on a unit gate resistor at ff_hot, 85 C, in a patched copy).
   * - 15
     - Over the whole supply and temperature box the tuned states' centres span the whole
       8 % window, and the corners held each temperature at one supply only.
     - high
     - The synthesis takes unit figures at the nine ends of the box and aims every state at
       the middle of its window over all of them; the lock holds every passband row over the
       box. The spread was not cut enough, see the design notes.
     - sparam over the box at every corner, extracted bank: 145 and 135 wide within 3.90 %; the 155 GHz state reads 4.48 % low at ss, 1.08 V, 85 C and 135 narrow 4.55 % high at ff, 1.08 V, 85 C (whole sign-off run), both listed in pending after three recorded attempts.
   * - 16
     - No margin was left for the drawn core.
     - high
     - The schematic's wire loads were refitted to the drawn bank's extraction, the stack was
       redrawn as a folded array, and the synthesis was run on the refitted unit.
     - sparam, extracted bank: 135 narrow 9.39 dB at ss, 1.08 V, 85 C, 155 GHz return loss 9.96 dB and bandwidth difference 1.97 GHz at ff (whole sign-off run), all listed in pending. The schematic goals (8.6 dB, 3.5 %) were not
       reached.
   * - 17
     - The unit trades merit against r, and its on capacitance follows vdd.
     - medium
     - Fewer, wider fingers (4 um) and a Cb of 8 fF on a 100 um reference; Ct was raised to
       130 fF for tuning range. The gate-drive dependence was not cut: the larger Ct raised it
       from 4.9 % to 6.3 % at ss, -40 C, between 1.08 and 1.32 V, and a limited gate rail,
       the other fix, was not built.
     - unit bench at the ends of the box (design notes, unit figures): r = 1.72, Q_on = 5.31, M = 2.22 at tt; M = 1.63 at ss, 1.08 V, 85 C and 2.53 at ss, 1.32 V, -40 C.
   * - 18
     - The README put the -3 dBm stress across a Ct, while the bench named a transistor, and
       the P1dB figure is only the top of the search range.
     - low
     - The compression post script prints the stress by device class (MOS, MIM, resistor).
       The README says which node carries it, and the datasheet gives the stress by class
       and states P1dB as a lower bound set by the search.
     - compression, whole run: 1.408 V at tt and 1.536 V at ff_hot, largest on a MOS and a resistor at the top node of a group W unit; largest on a MIM 1.313 V at tt and 1.442 V at ff_hot (whole sign-off run).
   * - 19
     - The narrow taps sit at P = 0.5 where the specification asks for small P.
     - low
     - P = 0.5 is kept, because 0.3 cost 0.8 dB of 135 narrow loss at ss_hot and the loss row
       has no margin left. The datasheet gives the chosen P and this reason.
     - synthesis report: p_narrow = 0.50, at its bound.
   * - 20
     - Two readers of one netlist: the compression post script typed out the units.
     - low
     - One reader (ringfilter.netlist) serves the compression and switching post scripts.
     - test_netlist; compression and switching at tt printed the same figures before and
       after the change (scratch copies of the sources).
   * - 21
     - The synthesis and the transistor ring disagree on the rest state's loss and return loss and on the bandwidth difference.
     - high
     - The synthesis adds, at every bank pin, the drawn banks' swept impedance less its own unit model (make tap-fits, nine ends of the box); one pass of the loop was run.
     - Synthesis against the pass 1 box runs (design notes): centre within 0.35 %, loss 0.11 dB, return loss 0.4 dB, bandwidth 0.12 GHz; goal of 0.1 dB, 0.2 %, 0.1 GHz not fully met, second pass not run.
   * - 22
     - The two kinds of bank follow different corners.
     - medium
     - arm_bank_z2 is drawn by the same script, extracted in both z2 arms, with its own configuration of kind analog.
     - signoff run of signoff/arm_bank_z2.toml: DRC and LVS pass (pass 1 drawing); its function row stands in pending.
   * - 23
     - The drawing took a quarter of the unit's merit.
     - high
     - Five lead arrangements tried; three-row collectors kept for their lower series resistance. The goal r 1.8, M 2.5 is out of reach by arrangement (r 1.67, M 2.31 with all stack wiring removed).
     - model bench fits of the drawn z1 unit: r 1.50, M 2.10 at tt, 1.68 at ss, 1.08 V, 85 C (design notes).
   * - 24
     - A gate drive that does not follow vdd closes no row alone.
     - analysis
     - None; the rail is not built.
     - none in the project.
   * - 25
     - The rest state's spread is process, not supply.
     - high
     - Levers of 21 to 23 taken; the row stays listed with its bound.
     - pass 1 box runs: rest state from -5.32 to +2.10 %; bounds study in the design notes.
   * - 26
     - An operating point that only a transient settles.
     - medium
     - Floating rppd bodies of the extraction folded into vss by make pex.
     - sparam at tt with 20 samples and at the other corners: no transient fallback.
   * - 27
     - The published cell's Zc2 is mis-cited.
     - low
     - design/targets.toml gives 29.6 ohm.
     - test_synthesis passes.
   * - 28
     - P1dB is a simulator bound.
     - low
     - The compression bench prints forward_onset_dbm, the level at which a stack node goes 0.3 V below the substrate.
     - compression at tt: 7.23 dBm (helper run before the redraw).
   * - 29
     - The fifth state does not fit this unit.
     - analysis
     - make fifth-state runs the study; the pending row says why.
     - study at tt: no design meets centre and loss in five states (design notes).
   * - 30
     - The bank script cannot place arm_bank_z2.
     - high
     - Sides set per group, a strap and pin per unit, footprint check in the synthesis with the pSD.b space between tie rings.
     - test_footprint, test_synthesis; LVS of arm_bank_z2 matches.
   * - 31
     - The switching post script finds no unit inside a drawn bank.
     - high
     - Units found by their stack's node names, count checked against the schematic.
     - test_netlist on a flat renamed netlist; switching at tt finds 16 units.
   * - 32
     - Each bank's own configuration judged a ring whose other bank had no wiring.
     - high
     - Both drawn banks, with layout and extraction, in every configuration and in the model bench's cells.
     - signoff validate of all three configurations; whole runs in CI.
   * - 33
     - Extracted wiring does not follow the cap corner.
     - high
     - make pex writes each wiring capacitor with m={cap_cpara}; signoff takes it as the project's extraction.
     - sparam at ss_hot and ff_hot: centres move about 0.3 % against fixed wiring.
   * - 34
     - The loop's stop test sits on a step the model does not have.
     - medium
     - Drawn steps held within one step, parity kept, solver status and cost reported; the loop stops on figures.
     - test_synthesis (held sizes); synthesis report: status 3, cost 480.
   * - 35
     - The held group B bias line is kicked past vdd through the drawn z2 bank's drive buses (1.32208 V at ss, 1.32 V, 85 C).
     - high
     - A vss shield between the buses of different groups, and four source bleeds on each gate and bias line.
     - whole run of 397e96f, switching at 1.32 V, -40 and 85 C, every corner: 1.32000 V, bank devices 1.31916 to 1.31987 V, every drive line 13 uV or more inside its rails; the bench prints each drive line's excursion past its rail.
   * - 36
     - The circuit fault edits a block that no RF bench simulates, and its model twin exits with 2.
     - high
     - The slip is planted in the band decoder (decoder_wrong_bit), a schematic in every configuration.
     - sparam at tt: function_typical 3 against 4; make model-check: group A capacitance 0 against 11.6 fF.
   * - 37
     - Rows met on 4b76b65 are pending again.
     - high
     - device_voltage is met again (row 35). centre_error_145, centre_error_135wide and return_loss_135wide say in their pending rows that they were met on 4b76b65 and what lost them; their search belongs to row 39.
     - signoff/pending; whole run.
   * - 38
     - An operating point of the sparam bench falls back to a transient, and every one needs gmin stepping.
     - medium
     - No node floats. The ten-device bleed reference strings had inner nodes held only by off devices at the zero start. One reference of a single device between two diodes, in the decoder, feeds the drivers.
     - whole run of 397e96f: no operating point of any bench falls back; 18 of the 160 of sparam at tt with 20 samples solve directly.
   * - 39
     - The synthesis polishes, it does not search.
     - high
     - ringfilter/solver.py: bounds in place of clips, a lost state scored on its S21 peak, SLSQP for the largest least margin against the specification's limits over every state and box end (with the footprint's room and the synthesis's bandwidth domain), eight seeded starts with budgets by count.
     - test_solver; make synthesis on 2129d65: eight starts at cost 479.6 to 479.8 and a least margin of -8.3 %, none feasible. A start 10 % off lands in another basin, a listed miss.
   * - 40
     - The 135 groups carry each other's off load.
     - analysis
     - make bounds over the unit (pin fits, schematic, the stack in rows, Ct 100 to 320 fF), shared-group structures, lines, zc2 up to 92 ohm and the taps. Only a larger Ct crosses zero, on an estimate; a Ct 240 fF redesign drawn and extracted over three passes missed five rows and was not kept.
     - make bounds on the sources of 2129d65 (design notes, Bounds over the design's freedoms); the Ct 240 fF box runs in a scratch clone.
   * - 41
     - The loss rows leave out the drawn unit's contact and via resistance.
     - medium
     - make rc-loss runs sparam at tt with both banks extracted with resistance. The banks' ground return to their one vss pin is the largest part. Doubling the ground rails on Metal3 added top-node capacitance and was not kept.
     - make rc-loss at tt on cdc2de4: 135 narrow 11.67 dB against 8.76 dB capacitance-only; the datasheet gives both.
   * - 42
     - The datasheet carries two landings.
     - low
     - One electrical table from the final whole run.
     - doc/datasheet.md.
   * - 43
     - CI time nearly doubled.
     - medium
     - The decoder fault is aimed at function_typical, one sparam run at tt, in place of sixteen. Run counts stand beside every bench and fault in the configuration.
     - the whole .ci/run, time in the datasheet's run note.
   * - 44
     - One fixed coupling capacitor cannot couple every state of the notch critically.
     - high
     - The coupling is a series line, whose external Q falls with frequency as the resonator's unloaded Q does, and group c weakens it at the port in the 155 GHz state. The notch synthesis compares the arrangements before any circuit is built.
     - make notch on 5cd7d05: reflection at tt 0.084, 0.089 and 0.064 (a series MIM 0.200 at best); notch sparam at tt on 2e487c1: 19.8, 39.2 and 41.7 dB deep, 155 GHz pending.
   * - 45
     - A one-section branch line is too narrow for the notch.
     - high
     - A two-section branch line, its arms solved for the widest isolation over 110 to 170 GHz with 10 dB of path return loss held for any full reflection.
     - notch_hybrid bench on 2e487c1: 21.4 to 21.7 dB (the plan's 20 dB met, the review's 22 dB printed and missed); notch sparam: return loss 11.0 dB or more at both ports in every state.
   * - 46
     - A 125 GHz notch cannot hold 4 % over the box with this unit.
     - high
     - Notches at 155, 145 and 135 GHz only, and code 11 is no notch.
     - notch sparam over the box on 2e487c1: 145 and 135 GHz within 3.94 %; the 155 GHz notch spreads 8.1 % and reads 4.10 % at worst, pending.
   * - 47
     - Rejection at a fixed frequency and loss off the notch pull the loaded Q apart.
     - high
     - Rejection is held at tt and printed over the box; loss is bounded 20 GHz from the notch and printed 10 GHz away. A fine trim is later work.
     - notch sparam on 2e487c1: rejection at tt 19.6, 28.9 and 30.2 dB, over the box 8.1 to 13.2 dB; loss 20 GHz away 3.90 and 5.07 dB at tt, both pending over the box.
   * - 48
     - The notch resonator's units had no wire loads.
     - medium
     - Every group is built of the ring's wired tuning_unit; the drawn bank with its straps follows once the path meets its rows at every corner.
     - notch sparam at tt on the schematic of 2e487c1: notch centres within 0.55 % of their targets.
   * - 49
     - A -3 dBm input lifts an off unit's drain, held at the supply over the substrate, past 1.32 V.
     - high
     - None within the specification's unit (three sizings tried).
     - compression at 1.32 V on 1ad9f42: 1.525 V at ff, -40 C, pending.
   * - 50
     - Fast supply ramp-downs push driver devices past 1.32 V (1.32011 V at 1 us, ss, -40 C).
     - medium
     - Datasheet ramps of 2 us (ring) and 3 us (notch path) or slower.
     - supply-cycle benches, each code, ss, 1.32 V, -40 C: 1.32000 V.

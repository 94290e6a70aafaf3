# D-band switched-capacitor ring bandpass filter

A hard macro on IHP SG13G2 for a D-band backhaul transceiver. Four passbands from 135 to 155 GHz are selected by a two-bit band code. The filter is a miniaturised ring resonator whose arms are tuned by capacitor displacement: switched MIM units at symmetric taps along each arm move the centre frequency, and their position along the arm sets the bandwidth (Synthesis of a tunable ring filter, Sections II.A and II.B).

```
   clk rst_n band[1:0]
          |
     band_control (RTL, registers both bits on one edge)
          |
     code1 code0
          |  |
        band_decoder ---- switch_driver A, B, W (gate and complementary bias)
                                  |
   rf_in o---[ z2 arm: line - taps - line ]---o rf_out
          |                                   |
     [ z1 arm ]                          [ z1 arm ]
          |                                   |
          +---------[ z2 arm ]----------------+

   each arm: corner - w1 - n1 - centre (Cm) - n2 - w2 - corner
   z2 arms: groups A and B at n1/n2, group W at w1/w2
   z1 arms (arm_bank_z1, drawn): group B at n1/n2
   unit: Ct - two-high sg13_lv NMOS stack - Cb, rppd gate and bias resistors,
         hung from its tap on a 5 um strap
```

| code | state | groups on |
|---|---|---|
| 00 | 155 GHz, rest state | none |
| 01 | 145 GHz | A |
| 10 | 135 GHz narrow | A, B |
| 11 | 135 GHz wide | A, W |

The truth table is kept once, in `design/targets.toml`.

## Results

The datasheet (doc/datasheet.md) gives every row of the specification with its typical and worst figure, its tag (model, schematic or extracted) and the run that made it. In short, from the whole `.ci/run` of commit 2129d65 in a clean clone (2026-12-25, 04:50 to 05:14 UTC), with both arm banks extracted in all four arms and every other block at transistor level:

| row | limit | worst over the box | status |
|---|---|---|---|
| insertion loss at centre, 155 / 145 / 135 narrow / 135 wide | at most 9 dB | 5.38 / 5.96 / 9.44 / 8.61 dB | 135 narrow missed |
| return loss at centre, 155 / 145 / 135 narrow / 135 wide | at least 10 dB | 11.6 / 11.5 / 10.4 / 9.89 dB | 135 wide missed |
| centre error, untrimmed, 155 / 145 / 135 narrow / 135 wide | within 4 % | -5.34 / -4.25 / +4.78 / +4.56 % | every state missed |
| 135 wide minus 135 narrow bandwidth | at least 2 GHz | 2.21 GHz | met |
| input P1dB, every state | at least -3 dBm | above +20.25 dBm (top of the search) | met |
| band-switch settling | at most 1 us | 0.63 us | met |
| voltage across any two terminals, static and switching, at 1.32 V | at most 1.32 V | 1.32000 V | met |
| voltage across any two terminals with a -3 dBm input, at 1.32 V | at most 1.32 V | 1.525 V | missed, out of reach |
| supply current at 85 C | at most 2 uA | 1.72 uA | met |
| codes working, typical / every corner | 4 | 4 / 0 | every corner missed |
| centre error and return loss, 20 mismatch samples | 4 %, 10 dB | 1.83 %, 10.90 dB | met |
| model against transistors, centre S21 (tt) | within 0.5 dB | 0.23 dB | met |
| IIP3, model (stretch) | at least +10 dBm | +25.2 dBm | met |
| band-control bench failures, slack slow / fast, routing violations | 0, 0 ns, 0 | 0, 0.118 / 0.051 ns, 0 | met |

The missed rows stand in `signoff/pending` with their figures and bounds. The synthesis's seeded search finds no design of the drawn unit that meets every passband row together, within 8.3 % of each limit at best (`make bounds`), and a redesign with a 240 fF Ct, drawn and extracted, did no better (design notes, The synthesis search). The signed-off figures come from a capacitance-only extraction; with the banks' wire resistance extracted as well (`make rc-loss`) the 135 narrow loss at tt is 11.68 dB against 8.72 dB, mostly from the banks' ground return. With a -3 dBm input at 1.32 V an off unit's drain reaches 1.525 V against the substrate at ff and -40 C, in `signoff run signoff/ring_filter.toml` on the same circuits with that row added (2026-12-25, 17:31 UTC), whose other worst figures are those above. The bias holds that drain at the supply over a grounded body, so any RF swing adds to a junction that already holds the whole limit, and no sizing of the specification's unit brings it under 1.32 V (design notes, Device voltage with a -3 dBm tone). Both drawn banks are clean in DRC and matched in LVS (`signoff run signoff/arm_bank_z1.toml` and `signoff/arm_bank_z2.toml`).

## Notch path

A second hard macro, `notch_path` (spice/notch_path.sp), sits on the ring's input and adds a notch at 155, 145 or 135 GHz, picked by its own two-bit code, or none. notch_out is wired to the ring's rf_in, and the notch path has its own code pins and supply pins. It is a reflection-mode notch (Reflection mode mm-wave on-chip notch filters using coupled hairpin resonators, Circuit modelling). A two-section branch-line hybrid carries notch_in on port 1 and notch_out on the isolated port 4, and two identical switched resonators end its direct and coupled ports. Each resonator is a shorted line with groups a and b of the ring's tuning unit on its node, coupled to its port through a short series line, with groups c and off on the port.

| ncode1 ncode0 | state | groups on |
|---|---|---|
| 00 | notch at 155 GHz | c |
| 01 | notch at 145 GHz | a |
| 10 | notch at 135 GHz | a, b |
| 11 | no notch | a, b, off |

That truth table is kept once, in `design/notch_targets.toml`. `make notch` synthesises the resonators, the coupling, the groups and the hybrid's lines into `spice/notch_params.sp`, and `signoff run signoff/notch_path.toml` judges the path against the plan's budget rows, which are the project's own and not locked. At tt the notches are 19.8, 39.2 and 41.7 dB deep within 0.6 % of their targets. The loss 20 GHz from the notch, the loss with no notch and the supply current at ff miss their budgets. Those misses stand in `signoff/pending`, and the datasheet (Reflection-mode notch path) gives every figure with its run.

## Use

```
make                # synthesis (spice/ring_params.sp, Touchstone files and a report in build/synthesis), then both banks in build/gds
make pex            # Magic's extraction of both banks with their wiring scaled by the cap corner, build/pex (part of make)
make test           # Python tests, the build, the own layout rules, then signoff run on every configuration
make unit-figures   # unit bench at the ends of the supply and temperature box, for the synthesis
make model-sweep    # model ring from 90 to 220 GHz at every corner, Touchstone files in build/model/sweep
make model-two-tone # IIP3 of the model ring against tone spacing and centre offset, at tt
make flow           # band_control through the OpenROAD flow, slack and routing violations
make plots          # the datasheet's plots from the last whole signoff run
make tap-fits       # the drawn banks' pin sweeps at the ends of the box, for the synthesis
make agreement      # synthesis model against the sparam runs of the last whole signoff run
make bounds         # the seeded search over each of the design's freedoms, in the synthesis model (about 10 minutes)
make rc-loss        # sparam at tt with both banks extracted with wire resistance (a datasheet figure)
make fifth-state    # study of a 125 GHz fifth state on the present unit
make notch          # the notch path's synthesis (spice/notch_params.sp, report and Touchstone files in build/notch; part of make)
make cascade        # the notch path's schematic on the ring's input, sixteen state pairs at tt
make cascade-plots  # its table (build/cascade/table.md) and doc/plots/notch_cascade.png
```

The project needs the `signoff` command on the machine, with ngspice (with its d_cosim code model), KLayout, Icarus Verilog, OpenVAF, Yosys, OpenROAD with OpenSTA, the OpenROAD flow scripts under `$FLOW_HOME` and the IHP SG13G2 PDK under `$PDK_ROOT`. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row and part not met or not built, with its reason.

## Layout of the repository

| path | content |
|---|---|
| `spice/` | one hand-written subcircuit a block; `ring_params.sp` and `notch_params.sp` are generated by the two syntheses |
| `ringfilter/` | synthesis (`synthesis.py`, `network.py`, `unit_figures.py`), its search (`solver.py`) and bound study (`bounds.py`), the S-parameter measurement (`measure.py`), the netlist and raw-file reader of the post scripts (`netlist.py`), the own layout rule check (`layout_rules.py`), the model bench and its fault check (`model_bench.py`, `model_check.py`), the logic bench (`logic_bench.py`), the one reader of the band-state table (`states.py`), the flow report reader (`flow_report.py`), the datasheet plots (`datasheet.py`), and the notch path's synthesis (`notch.py`), hybrid (`hybrid.py`), state-table reader (`notch_states.py`), measurement (`notch_measure.py`) and cascade table and plot (`cascade.py`) |
| `design/notch_targets.toml` | notch states, the hybrid's held arms, the resonator's bounds, goals, search and start |
| `design/notch_cascade.toml` | study configuration of the notch path on the ring's input (make cascade) |
| `design/targets.toml` | band states, published cell, line model, reference unit, drawn-bank geometry and the solved start |
| `design/unit_figures.toml` | unit bench figures at the ends of the box, generated by `make unit-figures` |
| `design/unit_figures_ctN.toml` | the same figures with Ct of N fF (100 to 320) on the reference width (`python3 -m ringfilter.unit_figures --ct-ff N --output ...`, which sets the unit bench's `ct_ff` through `signoff sim --at`), read by the bound study only |
| `design/tap_fits_rows.toml` | the pin fits with the z1 bank's stacks drawn in two rows (`make gds STACK=rows`), read by the bound study only |
| `rtl/` | `band_control.sv` and its self-checking Icarus testbench |
| `model/` | the Verilog-A arm bank for OpenVAF |
| `flow/` | the OpenROAD flow configuration, constraints and script of band_control |
| `layout/` | the klayout.db script that draws arm_bank_z1 and arm_bank_z2 and the script of their pictures |
| `benches/` | ngspice decks run by signoff, with their Python post scripts |
| `signoff/` | the sign-off configurations (the ring, its two banks and the notch path), the locked limits, the notch path's own limits and the pending list |
| `doc/` | datasheet and its plots, model sweep results, design notes and the design review |

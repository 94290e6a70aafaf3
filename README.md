# D-band switched-capacitor ring bandpass filter

A hard macro on IHP SG13G2 for a D-band backhaul transceiver. Four passbands from 135 to 155 GHz are selected by a two-bit band code. The filter is a miniaturised ring resonator whose arms are tuned by capacitor displacement: switched MIM units at symmetric taps along each arm move the centre frequency, and their position along the arm sets the bandwidth (Synthesis of a tunable ring filter, Sections II.A and II.B).

```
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

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| insertion loss at centre, 155 / 145 / 135 narrow / 135 wide | at most 9 dB | 6.41 / 5.99 / 9.39 / 8.60 dB | ff -40 C 1.32 V / ss 85 C 1.08 V / ss 85 C 1.08 V / ss 85 C 1.08 V | 135 narrow missed, pending |
| return loss at centre, 155 / 145 / 135 narrow / 135 wide | at least 10 dB | 9.96 / 12.11 / 10.94 / 10.50 dB | ff -40 C 1.32 V / ss -40 C 1.32 V / ss 85 C 1.32 V / ss 85 C 1.32 V | 155 missed, pending |
| centre error, 155 / 145 / 135 narrow / 135 wide | at most 4 % | 4.48 / 3.73 / 4.55 / 3.89 % | ss 85 C 1.08 V / ss -40 C 1.32 V / ff 85 C 1.08 V / ff 85 C 1.08 V | 155 and 135 narrow missed, pending |
| 135 wide minus 135 narrow bandwidth | at least 2 GHz | 1.97 GHz | ff -40 C 1.08 V | missed, pending |
| input P1dB, every state | at least -3 dBm | at least +20.25 dBm (no 1 dB compression up to the top of the search, +21 dBm) | every corner | met |
| band-switch settling | at most 1 us | 0.62 us | ss_cold | met |
| voltage across any two terminals, static and through all twelve code changes, at 1.32 V | at most 1.32 V | 1.32000 V | every corner, -40 and 85 C | met |
| supply current at 85 C | at most 2 uA | 1.35 uA | ff_hot | met |
| codes working, typical corner | 4 | 4 | tt | met |
| codes working, every corner | 4 | 2 | ss -40 and 85 C, 1.08 V | missed, pending |
| centre error over 20 mismatch samples | at most 4 % | 1.34 % | tt | met |
| return loss over 20 mismatch samples | at least 10 dB | 11.4 dB | tt | met |

Every figure is from the whole macro (transistor decoder and drivers, rppd bias networks, tuning units and lumped lossy lines) with arm_bank_z1 extracted from its layout in both z1 arms and every other block as its schematic, in the whole `signoff run signoff/ring_filter.toml` made by `make test` on these sources. The passband rows hold over both supply ends (1.08 and 1.32 V) and both temperature ends (-40 and 85 C) at each process corner; "ss" is ss with resistor and MIM corners wcs, "ff" is ff with bcs. The missed rows stand in `signoff/pending`, with the recorded attempts behind them in the design notes.

The RF stress at -3 dBm is a figure of its own (compression bench): 1.408 V at tt and 1.536 V at ff_hot in the rest state (largest on a MIM: 1.313 V at tt, 1.442 V at ff_hot), on the top node of a group W unit against ground, which puts it across that unit's first transistor from drain to bulk and its top bias resistor. The specification's rail bias leaves no room for the RF swing, and no row is eased for it.

The drawn bank is 64 x 47 um, clean in the kit's DRC deck, matched in LVS and extracted for capacitance (`signoff run signoff/arm_bank_z1.toml`), and `python3 -m ringfilter.layout_rules` finds no LU.b or wide-metal space violation in it. The Verilog-A model, the band-control RTL and its flow are not built yet and stand in `signoff/pending`.

## Use

```
make                # synthesis (spice/ring_params.sp, Touchstone files and a report in build/synthesis), then build/gds/arm_bank_z1.gds
make test           # Python tests, the build, the own layout rules, then signoff run on both configurations
make unit-figures   # unit bench at the ends of the supply and temperature box, for the synthesis
```

The project needs the `signoff` command on the machine, with ngspice, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Only `SIGNOFF PASS` on the last line of `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row and part not met or not built, with its reason.

## Layout of the repository

| path | content |
|---|---|
| `spice/` | one hand-written subcircuit a block; `ring_params.sp` is generated by the synthesis |
| `ringfilter/` | synthesis (`synthesis.py`, `network.py`, `unit_figures.py`), the S-parameter measurement (`measure.py`), the netlist and raw-file reader of the post scripts (`netlist.py`) and the own layout rule check (`layout_rules.py`) |
| `design/targets.toml` | band states, published cell, line model, reference unit, drawn-bank geometry and the solved start |
| `design/unit_figures.toml` | unit bench figures at the ends of the box, generated by `make unit-figures` |
| `layout/` | the klayout.db script that draws arm_bank_z1 and the script of its picture |
| `benches/` | ngspice decks run by signoff, with their Python post scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review |

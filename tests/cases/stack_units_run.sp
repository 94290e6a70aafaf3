two-arm ring of tuning units, with arm_bank_z1 extracted flat
.include stack_units_schematic.sp

* The extraction renumbers the devices, splits each one into its fingers, turns some fingers
* round, keeps the schematic's net names with x1/n written x1_n, and adds floating wires.
.subckt arm_bank_z1 tap_n1 tap_n2 gate_b bias_b vss
X0 xb1_top xb1_gate1 xb1_middle vss sg13_lv_nmos ad=0.76p pd=8.38u as=0.76p ps=8.38u w=4u l=0.13u
X1 xb2_middle xb2_gate2 xb2_bottom vss sg13_lv_nmos ad=0.76p pd=8.38u as=0.76p ps=8.38u w=4u l=0.13u
X2 xb1_middle xb1_gate1 xb1_top vss sg13_lv_nmos ad=0.76p pd=8.38u as=0.76p ps=8.38u w=4u l=0.13u
X3 xb2_top xb2_gate1 xb2_middle vss sg13_lv_nmos ad=0.76p pd=8.38u as=0.76p ps=8.38u w=4u l=0.13u
X4 xb1_middle xb1_gate2 xb1_bottom vss sg13_lv_nmos ad=0.76p pd=8.38u as=0.76p ps=8.38u w=4u l=0.13u
X5 xb2_bottom xb2_gate2 xb2_middle vss sg13_lv_nmos ad=0.76p pd=8.38u as=0.76p ps=8.38u w=4u l=0.13u
X6 xb1_bottom xb1_gate2 xb1_middle vss sg13_lv_nmos ad=0.76p pd=8.38u as=0.76p ps=8.38u w=4u l=0.13u
X7 xb2_middle xb2_gate1 xb2_top vss sg13_lv_nmos ad=0.76p pd=8.38u as=0.76p ps=8.38u w=4u l=0.13u
X8 tap_n1 xb1_top cap_cmim l=5u w=5u
X9 tap_n2 xb2_top cap_cmim l=5u w=5u
X10 xb1_bottom vss cap_cmim l=2u w=2u
X11 xb2_bottom vss cap_cmim l=2u w=2u
X12 tap_n1 vss cap_cmim l=1.15u w=1.15u
X13 xb1_gate1 gate_b vss rppd l=20u w=0.5u b=0
X14 xb1_gate2 gate_b vss rppd l=20u w=0.5u b=0
X15 xb2_gate1 gate_b vss rppd l=20u w=0.5u b=0
X16 xb2_gate2 gate_b vss rppd l=20u w=0.5u b=0
X17 xb1_top bias_b vss rppd l=20u w=0.5u b=0
X18 xb1_middle bias_b vss rppd l=20u w=0.5u b=0
X19 xb1_bottom bias_b vss rppd l=20u w=0.5u b=0
X20 xb2_top bias_b vss rppd l=20u w=0.5u b=0
X21 xb2_middle bias_b vss rppd l=20u w=0.5u b=0
X22 xb2_bottom bias_b vss rppd l=20u w=0.5u b=0
Cw0 xb1_top vss 2.7e-15
Cw1 xb2_top vss 2.7e-15
Cw2 xb1_top xb1_bottom 1.4e-15
Cw3 net_21_25_n39_31 vss 2.35e-15
Cw4 net_21_25_n39_31 xb2_gate2 1.9e-17
Rfloat0 net_21_25_n39_31 0 1e15
.ends arm_bank_z1

vsupply vdd 0 1.2
venable enable 0 0
xdut rf_in rf_out enable vdd 0 ring_filter
rport1 rf_in 0 50
rport2 rf_out 0 50
.end

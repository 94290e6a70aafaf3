* two-arm ring of tuning units, schematic view
.subckt tuning_unit_devices tap gate bias vss top middle bottom gate1 gate2
xct tap top cap_cmim w=5u l=5u
xcb bottom vss cap_cmim w=2u l=2u
xm1 top gate1 middle vss sg13_lv_nmos w=8u l=0.13u ng=2
xm2 middle gate2 bottom vss sg13_lv_nmos w=8u l=0.13u ng=2
xrg1 gate1 gate vss rppd w=0.5u l=20u b=0
xrg2 gate2 gate vss rppd w=0.5u l=20u b=0
xrt bias top vss rppd w=0.5u l=20u b=0
xrm bias middle vss rppd w=0.5u l=20u b=0
xrb bias bottom vss rppd w=0.5u l=20u b=0
.ends tuning_unit_devices

.subckt tuning_unit_core tap gate bias vss
xdevices tap gate bias vss top middle bottom gate1 gate2 tuning_unit_devices
.ends tuning_unit_core

.subckt tuning_unit tap gate bias vss
xdevices tap gate bias vss top middle bottom gate1 gate2 tuning_unit_devices
xwt top vss cparasitic c=2f
.ends tuning_unit

.subckt arm_bank_z1 tap_n1 tap_n2 gate_b bias_b vss
xcm tap_n1 vss cap_cmim w=1.15u l=1.15u
xb1 tap_n1 gate_b bias_b vss tuning_unit_core
xb2 tap_n2 gate_b bias_b vss tuning_unit_core
.ends arm_bank_z1

.subckt arm_bank_z2 tap_w1 tap_n1 gate_a bias_a gate_w bias_w vss
xa1 tap_n1 gate_a bias_a vss tuning_unit_core
xw1 tap_w1 gate_w bias_w vss tuning_unit
.ends arm_bank_z2

.subckt ring_filter rf_in rf_out enable vdd vss
xdriver gate_b enable vss vss sg13_lv_nmos w=1u l=0.13u
xload gate_b vdd vss rppd w=0.5u l=20u b=0
xbank1 rf_in middle gate_b bias_b gate_b bias_b vss arm_bank_z2
xbank2 middle rf_out gate_b bias_b vss arm_bank_z1
xwmiddle middle vss cparasitic c=2f
.ends ring_filter

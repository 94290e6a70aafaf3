two groups of drive lines, each from a driver of its own
.subckt switch_driver enable gate bias vdd vss
xpg gate enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xng gate enable vss vss sg13_lv_nmos w=0.3u l=0.13u
xpb bias gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnb bias gate vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends switch_driver

.subckt ring_filter rf_in rf_out enable_a enable_b supply ground
xdrive_a enable_a gate_a bias_a supply ground switch_driver
xdrive_b enable_b gate_b bias_b supply ground switch_driver
xload_a rf_in gate_a ground rppd w=0.5u l=20u b=0
xload_b rf_out gate_b ground rppd w=0.5u l=20u b=0
.ends ring_filter

vvdd vdd 0 1.32
vvss vss 0 0
xdut rf_in rf_out enable_a enable_b vdd vss ring_filter
.end

two resonators of four groups each, driven by one driver a group
.include ../../spice/tuning_unit.sp

.subckt switch_driver enable gate bias vbp vbn vdd vss
xpg gate enable vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xng gate enable vss vss sg13_lv_nmos w=0.3u l=0.13u
xpb bias gate vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnb bias gate vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends switch_driver

.subckt notch_resonator port gate_a bias_a gate_b bias_b gate_c bias_c gate_off bias_off vss
xcouple port node cap_cmim w=2.7u l=2.7u
xa node gate_a bias_a vss tuning_unit wn=240u ng=60
xb node gate_b bias_b vss tuning_unit wn=300u ng=75
xc port gate_c bias_c vss tuning_unit wn=20u ng=5
xoff port gate_off bias_off vss tuning_unit wn=200u ng=50
.ends notch_resonator

.subckt notch_path notch_in notch_out ncode0 ncode1 vdd vss
xdrive_a ncode0 gate_a bias_a vbp vbn vdd vss switch_driver
xdrive_b ncode1 gate_b bias_b vbp vbn vdd vss switch_driver
xdrive_c ncode0 gate_c bias_c vbp vbn vdd vss switch_driver
xdrive_off ncode1 gate_off bias_off vbp vbn vdd vss switch_driver
xdirect notch_in gate_a bias_a gate_b bias_b gate_c bias_c gate_off bias_off vss notch_resonator
xcoupled notch_out gate_a bias_a gate_b bias_b gate_c bias_c gate_off bias_off vss notch_resonator
.ends notch_path

vvdd vdd 0 1.32
vvss vss 0 0
xdut notch_in notch_out ncode0 ncode1 vdd vss notch_path
.end

* notch_path: reflection-mode notch macro for the ring's input
.include notch_params.sp
.include tline_section.sp
.include tuning_unit.sp
.include switch_driver.sp
.include notch_decoder.sp
.include notch_hybrid.sp
.include notch_resonator.sp

.subckt notch_path notch_in notch_out ncode0 ncode1 vdd vss

* NOTCH CONTROL
xdecoder ncode0 ncode1 enable_a enable_b enable_c enable_off vbp vbn vdd vss notch_decoder
xdrive_a enable_a gate_a bias_a vbp vbn vdd vss switch_driver
xdrive_b enable_b gate_b bias_b vbp vbn vdd vss switch_driver
xdrive_c enable_c gate_c bias_c vbp vbn vdd vss switch_driver
xdrive_off enable_off gate_off bias_off vbp vbn vdd vss switch_driver

* HYBRID
* notch_in is port 1 and notch_out the isolated port 4. The resonators on the direct and coupled
* ports must match, because their difference is what is left at the notch.
xhybrid notch_in direct coupled notch_out vss notch_hybrid

* RESONATORS
xdirect direct gate_a bias_a gate_b bias_b gate_c bias_c gate_off bias_off vss notch_resonator
xcoupled coupled gate_a bias_a gate_b bias_b gate_c bias_c gate_off bias_off vss notch_resonator

* wire loads
xwgate_a gate_a vss cparasitic c=2f
xwbias_a bias_a vss cparasitic c=2f
xwgate_b gate_b vss cparasitic c=2f
xwbias_b bias_b vss cparasitic c=2f
xwgate_c gate_c vss cparasitic c=2f
xwbias_c bias_c vss cparasitic c=2f
xwgate_off gate_off vss cparasitic c=2f
xwbias_off bias_off vss cparasitic c=2f
xwenable_a enable_a vss cparasitic c=2f
xwenable_b enable_b vss cparasitic c=2f
xwenable_c enable_c vss cparasitic c=2f
xwenable_off enable_off vss cparasitic c=2f
.ends notch_path

* ring_filter: D-band switched-capacitor ring bandpass filter macro
.include ring_params.sp
.include tline_section.sp
.include tuning_unit.sp
.include arm_bank_z1.sp
.include arm_bank_z2.sp
.include switch_driver.sp
.include band_decoder.sp

.subckt ring_filter rf_in rf_out code0 code1 vdd vss

* BAND CONTROL
xdecoder code0 code1 enable_a enable_b enable_w vbp vbn vdd vss band_decoder
xdrive_a enable_a gate_a bias_a vbp vbn vdd vss switch_driver
xdrive_b enable_b gate_b bias_b vbp vbn vdd vss switch_driver
xdrive_w enable_w gate_w bias_w vbp vbn vdd vss switch_driver

* ARMS
* Each unit hangs from its ring tap on a drawn strap of its own, carried here as tap_run. At a
* z2 narrow tap group A's strap and group B's leave the line on opposite sides.

* ARM 1, z2, rf_in to rf_out
xl1o1 rf_in a1_w1 vss line_z2_outer
xl1m1 a1_w1 a1_n1 vss line_z2_middle
xl1i1 a1_n1 a1_c vss line_z2_inner
xl1i2 a1_c a1_n2 vss line_z2_inner
xl1m2 a1_n2 a1_w2 vss line_z2_middle
xl1o2 a1_w2 rf_out vss line_z2_outer
xr1w1 a1_w1 a1_w1_unit vss tap_run
xr1n1 a1_n1 a1_n1_unit vss tap_run
xr1n1b a1_n1 a1_n1b_unit vss tap_run
xr1n2 a1_n2 a1_n2_unit vss tap_run
xr1n2b a1_n2 a1_n2b_unit vss tap_run
xr1w2 a1_w2 a1_w2_unit vss tap_run
xbank1 a1_w1_unit a1_n1_unit a1_n1b_unit a1_c a1_n2_unit a1_n2b_unit a1_w2_unit gate_a bias_a gate_b bias_b gate_w bias_w vss arm_bank_z2

* ARM 2, z1, rf_out to corner3
xl2o1 rf_out a2_w1 vss line_z1_outer
xl2m1 a2_w1 a2_n1 vss line_z1_middle
xl2i1 a2_n1 a2_c vss line_z1_inner
xl2i2 a2_c a2_n2 vss line_z1_inner
xl2m2 a2_n2 a2_w2 vss line_z1_middle
xl2o2 a2_w2 corner3 vss line_z1_outer
xr2n1 a2_n1 a2_n1_unit vss tap_run
xr2n2 a2_n2 a2_n2_unit vss tap_run
xbank2 a2_n1_unit a2_c a2_n2_unit gate_b bias_b vss arm_bank_z1

* ARM 3, z2, corner3 to corner4
xl3o1 corner3 a3_w1 vss line_z2_outer
xl3m1 a3_w1 a3_n1 vss line_z2_middle
xl3i1 a3_n1 a3_c vss line_z2_inner
xl3i2 a3_c a3_n2 vss line_z2_inner
xl3m2 a3_n2 a3_w2 vss line_z2_middle
xl3o2 a3_w2 corner4 vss line_z2_outer
xr3w1 a3_w1 a3_w1_unit vss tap_run
xr3n1 a3_n1 a3_n1_unit vss tap_run
xr3n1b a3_n1 a3_n1b_unit vss tap_run
xr3n2 a3_n2 a3_n2_unit vss tap_run
xr3n2b a3_n2 a3_n2b_unit vss tap_run
xr3w2 a3_w2 a3_w2_unit vss tap_run
xbank3 a3_w1_unit a3_n1_unit a3_n1b_unit a3_c a3_n2_unit a3_n2b_unit a3_w2_unit gate_a bias_a gate_b bias_b gate_w bias_w vss arm_bank_z2

* ARM 4, z1, corner4 to rf_in
xl4o1 corner4 a4_w1 vss line_z1_outer
xl4m1 a4_w1 a4_n1 vss line_z1_middle
xl4i1 a4_n1 a4_c vss line_z1_inner
xl4i2 a4_c a4_n2 vss line_z1_inner
xl4m2 a4_n2 a4_w2 vss line_z1_middle
xl4o2 a4_w2 rf_in vss line_z1_outer
xr4n1 a4_n1 a4_n1_unit vss tap_run
xr4n2 a4_n2 a4_n2_unit vss tap_run
xbank4 a4_n1_unit a4_c a4_n2_unit gate_b bias_b vss arm_bank_z1

* wire loads
xwgate_a gate_a vss cparasitic c=2f
xwbias_a bias_a vss cparasitic c=2f
xwgate_b gate_b vss cparasitic c=2f
xwbias_b bias_b vss cparasitic c=2f
xwgate_w gate_w vss cparasitic c=2f
xwbias_w bias_w vss cparasitic c=2f
xwenable_a enable_a vss cparasitic c=2f
xwenable_b enable_b vss cparasitic c=2f
xwenable_w enable_w vss cparasitic c=2f
xwa1_w1 a1_w1 vss cparasitic c=2f
xwa1_n1 a1_n1 vss cparasitic c=2f
xwa1_c a1_c vss cparasitic c=2f
xwa1_n2 a1_n2 vss cparasitic c=2f
xwa1_w2 a1_w2 vss cparasitic c=2f
xwa2_n1 a2_n1 vss cparasitic c=2f
xwa2_c a2_c vss cparasitic c=2f
xwa2_n2 a2_n2 vss cparasitic c=2f
xwa3_w1 a3_w1 vss cparasitic c=2f
xwa3_n1 a3_n1 vss cparasitic c=2f
xwa3_c a3_c vss cparasitic c=2f
xwa3_n2 a3_n2 vss cparasitic c=2f
xwa3_w2 a3_w2 vss cparasitic c=2f
xwa4_n1 a4_n1 vss cparasitic c=2f
xwa4_c a4_c vss cparasitic c=2f
xwa4_n2 a4_n2 vss cparasitic c=2f
xwcorner3 corner3 vss cparasitic c=2f
xwcorner4 corner4 vss cparasitic c=2f
.ends ring_filter

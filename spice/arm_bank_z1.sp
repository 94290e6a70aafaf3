* arm_bank_z1: centre MIM and tuning units of one 50 ohm arm
* Group W is left out of these arms because the synthesis gives it almost nothing here,
* and each unit with its wire costs the rest state about 3 fF of fixed load.
.subckt arm_bank_z1 tap_n1 tap_c tap_n2 gate_a bias_a gate_b bias_b vss

* centre capacitor Cm, side from the synthesis
xcm tap_c vss cap_cmim w={cm_z1_side} l={cm_z1_side}

* group A at the narrow taps
xa1 tap_n1 gate_a bias_a vss tuning_unit wn={a_z1_wn} ng={a_z1_ng} ct_side={a_z1_ct_side} cb_side={a_z1_cb_side}
xa2 tap_n2 gate_a bias_a vss tuning_unit wn={a_z1_wn} ng={a_z1_ng} ct_side={a_z1_ct_side} cb_side={a_z1_cb_side}

* group B at the narrow taps
xb1 tap_n1 gate_b bias_b vss tuning_unit wn={b_z1_wn} ng={b_z1_ng} ct_side={b_z1_ct_side} cb_side={b_z1_cb_side}
xb2 tap_n2 gate_b bias_b vss tuning_unit wn={b_z1_wn} ng={b_z1_ng} ct_side={b_z1_ct_side} cb_side={b_z1_cb_side}
.ends arm_bank_z1

* arm_bank_z1: centre MIM and tuning units of one 50 ohm arm
* Groups A and W are left out of these arms because the synthesis gives them almost nothing
* here, and each unit with its wires costs the rest state a fixed load of its own.
* This bank is drawn, so its units are the core view, without wire loads.
.include ring_params.sp
.include tuning_unit.sp

.subckt arm_bank_z1 tap_n1 tap_c tap_n2 gate_b bias_b vss

* centre capacitor Cm, side from the synthesis
xcm tap_c vss cap_cmim w={cm_z1_side} l={cm_z1_side}

* group B at the narrow taps
xb1 tap_n1 gate_b bias_b vss tuning_unit_core wn={b_z1_wn} ng={b_z1_ng} ct_side={b_z1_ct_side} cb_side={b_z1_cb_side}
xb2 tap_n2 gate_b bias_b vss tuning_unit_core wn={b_z1_wn} ng={b_z1_ng} ct_side={b_z1_ct_side} cb_side={b_z1_cb_side}
.ends arm_bank_z1

* arm_bank_z2: centre MIM and tuning units of one low-impedance arm
* This bank is drawn, so its units are the core view, without wire loads. Every unit hangs
* from a strap and a pin of its own: tap_n1 and tap_n2 are group A's straps at the narrow
* taps, tap_n1b and tap_n2b group B's, and the ring line joins each pair outside the core.
.include ring_params.sp
.include tuning_unit.sp

.subckt arm_bank_z2 tap_w1 tap_n1 tap_n1b tap_c tap_n2 tap_n2b tap_w2 gate_a bias_a gate_b bias_b gate_w bias_w vss

* centre capacitor Cm, side from the synthesis
xcm tap_c vss cap_cmim w={cm_z2_side} l={cm_z2_side}

* group A at the narrow taps
xa1 tap_n1 gate_a bias_a vss tuning_unit_core wn={a_z2_wn} ng={a_z2_ng} ct_side={a_z2_ct_side} cb_side={a_z2_cb_side}
xa2 tap_n2 gate_a bias_a vss tuning_unit_core wn={a_z2_wn} ng={a_z2_ng} ct_side={a_z2_ct_side} cb_side={a_z2_cb_side}

* group B at the narrow taps
xb1 tap_n1b gate_b bias_b vss tuning_unit_core wn={b_z2_wn} ng={b_z2_ng} ct_side={b_z2_ct_side} cb_side={b_z2_cb_side}
xb2 tap_n2b gate_b bias_b vss tuning_unit_core wn={b_z2_wn} ng={b_z2_ng} ct_side={b_z2_ct_side} cb_side={b_z2_cb_side}

* group W at the wide taps
xw1 tap_w1 gate_w bias_w vss tuning_unit_core wn={w_z2_wn} ng={w_z2_ng} ct_side={w_z2_ct_side} cb_side={w_z2_cb_side}
xw2 tap_w2 gate_w bias_w vss tuning_unit_core wn={w_z2_wn} ng={w_z2_ng} ct_side={w_z2_ct_side} cb_side={w_z2_cb_side}
.ends arm_bank_z2

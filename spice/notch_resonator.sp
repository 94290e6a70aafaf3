* notch_resonator: one switched resonator of the notch path, on a hybrid port
.subckt notch_resonator port gate_a bias_a gate_b bias_b gate_c bias_c gate_off bias_off vss

* COUPLING
* A short high-impedance line, nearly a series inductor. Its external Q falls with frequency as the
* resonator's unloaded Q does when units turn on, where a series MIM's would rise instead.
xcoupling port node vss notch_coupling

* RESONATOR
xstub node vss vss notch_stub
xcfix node vss cap_cmim w={notch_cfix_side} l={notch_cfix_side} $ the least MIM, its size left to the synthesis
xa node gate_a bias_a vss notch_group_a
xb node gate_b bias_b vss notch_group_b

* PORT GROUPS
* Group c adds shunt capacitance at the port in the 155 GHz state, which weakens the coupling
* there, where the resonator's unloaded Q is highest. The off group loads the port in state 11.
xc port gate_c bias_c vss notch_group_c
xoff port gate_off bias_off vss notch_group_off

* wire loads
xwport port vss cparasitic c=2f
xwnode node vss cparasitic c=2f
.ends notch_resonator

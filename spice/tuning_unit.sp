* tuning_unit: switched MIM unit of the ring's tuning banks
.include bias_network.sp

* The devices are written once, in tuning_unit_devices. tuning_unit_core is the drawn view,
* with nothing but the devices, and tuning_unit adds the estimated wire loads for the banks
* that are still schematics. Both name the inner nodes top, middle, bottom, gate1 and gate2
* at the unit's own level, where the benches probe them.
.subckt tuning_unit_devices tap gate bias vss top middle bottom gate1 gate2 wn=80u ng=40
+ ct_side=5.4772u cb_side=3.1623u rg_l=20u rt_l=20u rm_l=20u rb_l=20u

* MIM pair around the stack
* Cb is kept below Ct because its reactance is in series with Ron in the on state,
* so a small Cb buys r at little cost in Q_on.
xct tap top cap_cmim w={ct_side} l={ct_side}
xcb bottom vss cap_cmim w={cb_side} l={cb_side}

* two-high stack, 2 um fingers at minimum length for the lowest Ron Coff;
* the reference unit (80 um, Ct 45 fF, Cb 15 fF) gives r = 1.7 with M = 2.8 at tt
xm1 top gate1 middle vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xm2 middle gate2 bottom vss sg13_lv_nmos w={wn} l=0.13u ng={ng}

* gate resistors keep the RF on the channel side of each gate
xrg1 gate1 gate vss rppd w=0.5u l={rg_l} b=0
xrg2 gate2 gate vss rppd w=0.5u l={rg_l} b=0

* stack-node bias
* Every bias and gate resistor stays at 20 um (about 10 kohm). Longer rppd bodies load the
* stack nodes with their distributed substrate capacitance and take Q_off from 180 to 12.
xbias bias top middle bottom vss bias_network rt_l={rt_l} rm_l={rm_l} rb_l={rb_l}
.ends tuning_unit_devices

* drawn view
.subckt tuning_unit_core tap gate bias vss wn=80u ng=40 ct_side=5.4772u cb_side=3.1623u
+ rg_l=20u rt_l=20u rm_l=20u rb_l=20u
xdevices tap gate bias vss top middle bottom gate1 gate2 tuning_unit_devices wn={wn} ng={ng}
+ ct_side={ct_side} cb_side={cb_side} rg_l={rg_l} rt_l={rt_l} rm_l={rm_l} rb_l={rb_l}
.ends tuning_unit_core

* schematic view with wire loads
.subckt tuning_unit tap gate bias vss wn=80u ng=40 ct_side=5.4772u cb_side=3.1623u
+ rg_l=20u rt_l=20u rm_l=20u rb_l=20u
xdevices tap gate bias vss top middle bottom gate1 gate2 tuning_unit_devices wn={wn} ng={ng}
+ ct_side={ct_side} cb_side={cb_side} rg_l={rg_l} rt_l={rt_l} rm_l={rm_l} rb_l={rb_l}

* wire loads
* Estimated from the extraction of the drawn bank (signoff extract of arm_bank_z1, two unit
* sizes): a fixed part for the vias and leads and a part that grows with the width. The
* middle diffusion carries no Metal1 beside the top and bottom strips, so its coupling to
* them is small.
xwt top vss cparasitic c={1.0e-15+1.1e-10*wn}
xwm middle vss cparasitic c={1.6e-15+0.6e-10*wn}
xwb bottom vss cparasitic c={2.5e-15+0.6e-10*wn}
xwg1 gate1 vss cparasitic c={0.9e-15+0.9e-10*wn}
xwg2 gate2 vss cparasitic c={0.9e-15+0.9e-10*wn}
xwtm top middle cparasitic c={0.3e-15+0.1e-10*wn}
xwmb middle bottom cparasitic c={0.3e-15+0.1e-10*wn}
.ends tuning_unit

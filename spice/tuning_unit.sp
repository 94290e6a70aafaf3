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

* two-high stack, 4 um fingers at minimum length
* The stack is drawn as one folded array, top g1 middle g2 bottom g2 middle g1 top, so its
* junctions are given here as drawn: top holds both end strips when ng is even, every
* middle strip is shared by one finger of each device, and end strips are 0.34 um wide
* against 0.38 um inside. The kit's own formulas assume a single device.
xm1 top gate1 middle vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
+ ad={wn/ng*((2-ng+2*floor(ng/2))*0.34u+(ng-floor(ng/2)-1)*0.38u)}
+ pd={(2-ng+2*floor(ng/2))*(2*wn/ng+0.68u)+(ng-floor(ng/2)-1)*(2*wn/ng+0.76u)}
+ as={wn*0.19u} ps={wn+ng*0.38u}
xm2 middle gate2 bottom vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
+ ad={wn*0.19u} pd={wn+ng*0.38u}
+ as={wn/ng*((ng-2*floor(ng/2))*0.34u+floor(ng/2)*0.38u)}
+ ps={(ng-2*floor(ng/2))*(2*wn/ng+0.68u)+floor(ng/2)*(2*wn/ng+0.76u)}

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
* Fitted to the extraction of the drawn bank over 3 to 11 fingers of 4 um (signoff extract of
* arm_bank_z1): a fixed part for the leads and vias and a part that grows with the width.
* The tap and top terms were raised to the bank as drawn at 6 fingers, which the fit missed
* by 0.3 to 0.4 fF.
* The middle diffusion carries no metal, so top and bottom see each other across it.
xwtap tap vss cparasitic c=1.44f
xwtt tap top cparasitic c=0.33f
xwt top vss cparasitic c={1.6e-15+4.67e-11*wn}
xwm middle vss cparasitic c={0.23e-15+0.09e-11*wn}
xwb bottom vss cparasitic c={1.20e-15+4.68e-11*wn}
xwg1 gate1 vss cparasitic c={0.26e-15+4.24e-11*wn}
xwg2 gate2 vss cparasitic c={0.20e-15+4.23e-11*wn}
xwtm top middle cparasitic c={0.04e-15+2.24e-11*wn}
xwtb top bottom cparasitic c={0.08e-15+5.13e-11*wn}
xwmb middle bottom cparasitic c={0.18e-15+4.89e-11*wn}
xwtg top gate1 cparasitic c={0.04e-15+1.69e-11*wn}
xwbg bottom gate2 cparasitic c={0.11e-15+1.68e-11*wn}
xwgg gate1 gate2 cparasitic c={0.81e-11*wn}
.ends tuning_unit

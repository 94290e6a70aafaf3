* S-parameters of the whole macro in each band state
.include spice/ring_filter.sp

.param vdd=1.2
.param select_155=1 select_145=0 select_135narrow=0 select_135wide=0

* SUPPLY AND BAND CODE
vsupply vdd 0 {vdd}
vcode0 code0_drive 0 {vdd*(select_155*code0_155+select_145*code0_145+select_135narrow*code0_135narrow+select_135wide*code0_135wide)}
vcode1 code1_drive 0 {vdd*(select_155*code1_155+select_145*code1_145+select_135narrow*code1_135narrow+select_135wide*code1_135wide)}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k

* RF PORTS, 50 ohm; the source is 2 V so that S21 = v(rf_out) and S11 = v(rf_in) - 1
vport source 0 dc 0 ac 2
rport1 source rf_in 50
rport2 rf_out 0 50

xdut rf_in rf_out code0 code1 vdd 0 ring_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* STATE 155
alterparam select_155=1
alterparam select_145=0
alterparam select_135narrow=0
alterparam select_135wide=0
reset
op
let gate_a_155_v = v(xdut.gate_a)
let gate_b_155_v = v(xdut.gate_b)
let gate_w_155_v = v(xdut.gate_w)
print gate_a_155_v gate_b_155_v gate_w_155_v
ac lin 241 95e9 215e9
let s21 = v(rf_out)
let s11 = v(rf_in) - 1
wrdata sparam_155.txt s21 s11

* STATE 145
alterparam select_155=0
alterparam select_145=1
alterparam select_135narrow=0
alterparam select_135wide=0
reset
op
let gate_a_145_v = v(xdut.gate_a)
let gate_b_145_v = v(xdut.gate_b)
let gate_w_145_v = v(xdut.gate_w)
print gate_a_145_v gate_b_145_v gate_w_145_v
ac lin 241 95e9 215e9
let s21 = v(rf_out)
let s11 = v(rf_in) - 1
wrdata sparam_145.txt s21 s11

* STATE 135narrow
alterparam select_155=0
alterparam select_145=0
alterparam select_135narrow=1
alterparam select_135wide=0
reset
op
let gate_a_135narrow_v = v(xdut.gate_a)
let gate_b_135narrow_v = v(xdut.gate_b)
let gate_w_135narrow_v = v(xdut.gate_w)
print gate_a_135narrow_v gate_b_135narrow_v gate_w_135narrow_v
ac lin 241 95e9 215e9
let s21 = v(rf_out)
let s11 = v(rf_in) - 1
wrdata sparam_135narrow.txt s21 s11

* STATE 135wide
alterparam select_155=0
alterparam select_145=0
alterparam select_135narrow=0
alterparam select_135wide=1
reset
op
let gate_a_135wide_v = v(xdut.gate_a)
let gate_b_135wide_v = v(xdut.gate_b)
let gate_w_135wide_v = v(xdut.gate_w)
print gate_a_135wide_v gate_b_135wide_v gate_w_135wide_v
ac lin 241 95e9 215e9
let s21 = v(rf_out)
let s11 = v(rf_in) - 1
wrdata sparam_135wide.txt s21 s11
.endc
.end

* S-parameters of the notch path in each notch state
.include spice/notch_path.sp

.param vdd=1.2
.param select_155=1 select_145=0 select_135=0 select_off=0
.param drive_in=1 drive_out=0

* SUPPLY AND NOTCH CODE
vsupply vdd 0 {vdd}
vcode0 ncode0_drive 0 {vdd*(select_155*ncode0_155+select_145*ncode0_145+select_135*ncode0_135+select_off*ncode0_off)}
vcode1 ncode1_drive 0 {vdd*(select_155*ncode1_155+select_145*ncode1_145+select_135*ncode1_135+select_off*ncode1_off)}
rcode0 ncode0_drive ncode0 1k
rcode1 ncode1_drive ncode1 1k

* RF PORTS, 50 ohm; each source is 2 V, so S21 = v(notch_out) with notch_in driven and S22 = v(notch_out) - 1
vport_in source_in 0 dc 0 ac {2*drive_in}
vport_out source_out 0 dc 0 ac {2*drive_out}
rport1 source_in notch_in 50
rport2 source_out notch_out 50

xdut notch_in notch_out ncode0 ncode1 vdd 0 notch_path

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* STATE 155
alterparam select_155=1
alterparam select_145=0
alterparam select_135=0
alterparam select_off=0
alterparam drive_in=1
alterparam drive_out=0
reset
op
let gate_a_155_v = v(xdut.gate_a)
let gate_b_155_v = v(xdut.gate_b)
let gate_c_155_v = v(xdut.gate_c)
let gate_off_155_v = v(xdut.gate_off)
print gate_a_155_v gate_b_155_v gate_c_155_v gate_off_155_v
ac lin 361 100e9 190e9
let s21 = v(notch_out)
let s11 = v(notch_in) - 1
set forward = $curplot
alterparam drive_in=0
alterparam drive_out=1
reset
ac lin 361 100e9 190e9
let s22 = v(notch_out) - 1
let s21 = {$forward}.s21
let s11 = {$forward}.s11
wrdata notch_sparam_155.txt s21 s11 s22

* STATE 145
alterparam select_155=0
alterparam select_145=1
alterparam select_135=0
alterparam select_off=0
alterparam drive_in=1
alterparam drive_out=0
reset
op
let gate_a_145_v = v(xdut.gate_a)
let gate_b_145_v = v(xdut.gate_b)
let gate_c_145_v = v(xdut.gate_c)
let gate_off_145_v = v(xdut.gate_off)
print gate_a_145_v gate_b_145_v gate_c_145_v gate_off_145_v
ac lin 361 100e9 190e9
let s21 = v(notch_out)
let s11 = v(notch_in) - 1
set forward = $curplot
alterparam drive_in=0
alterparam drive_out=1
reset
ac lin 361 100e9 190e9
let s22 = v(notch_out) - 1
let s21 = {$forward}.s21
let s11 = {$forward}.s11
wrdata notch_sparam_145.txt s21 s11 s22

* STATE 135
alterparam select_155=0
alterparam select_145=0
alterparam select_135=1
alterparam select_off=0
alterparam drive_in=1
alterparam drive_out=0
reset
op
let gate_a_135_v = v(xdut.gate_a)
let gate_b_135_v = v(xdut.gate_b)
let gate_c_135_v = v(xdut.gate_c)
let gate_off_135_v = v(xdut.gate_off)
print gate_a_135_v gate_b_135_v gate_c_135_v gate_off_135_v
ac lin 361 100e9 190e9
let s21 = v(notch_out)
let s11 = v(notch_in) - 1
set forward = $curplot
alterparam drive_in=0
alterparam drive_out=1
reset
ac lin 361 100e9 190e9
let s22 = v(notch_out) - 1
let s21 = {$forward}.s21
let s11 = {$forward}.s11
wrdata notch_sparam_135.txt s21 s11 s22

* STATE off
alterparam select_155=0
alterparam select_145=0
alterparam select_135=0
alterparam select_off=1
alterparam drive_in=1
alterparam drive_out=0
reset
op
let gate_a_off_v = v(xdut.gate_a)
let gate_b_off_v = v(xdut.gate_b)
let gate_c_off_v = v(xdut.gate_c)
let gate_off_off_v = v(xdut.gate_off)
print gate_a_off_v gate_b_off_v gate_c_off_v gate_off_off_v
ac lin 361 100e9 190e9
let s21 = v(notch_out)
let s11 = v(notch_in) - 1
set forward = $curplot
alterparam drive_in=0
alterparam drive_out=1
reset
ac lin 361 100e9 190e9
let s22 = v(notch_out) - 1
let s21 = {$forward}.s21
let s11 = {$forward}.s11
wrdata notch_sparam_off.txt s21 s11 s22
.endc
.end

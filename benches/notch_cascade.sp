* S-parameters of the notch path chained onto the ring, in every pair of band and notch states
.include spice/notch_path.sp
.include spice/ring_filter.sp

.param vdd=1.2
.param select_ring_155=1 select_ring_145=0 select_ring_135narrow=0 select_ring_135wide=0
.param select_notch_155=1 select_notch_145=0 select_notch_135=0 select_notch_off=0

* SUPPLY
vsupply vdd 0 {vdd}

* BAND CODE
vcode0 code0_drive 0 {vdd*(select_ring_155*code0_155+select_ring_145*code0_145+select_ring_135narrow*code0_135narrow+select_ring_135wide*code0_135wide)}
vcode1 code1_drive 0 {vdd*(select_ring_155*code1_155+select_ring_145*code1_145+select_ring_135narrow*code1_135narrow+select_ring_135wide*code1_135wide)}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k

* NOTCH CODE
vncode0 ncode0_drive 0 {vdd*(select_notch_155*ncode0_155+select_notch_145*ncode0_145+select_notch_135*ncode0_135+select_notch_off*ncode0_off)}
vncode1 ncode1_drive 0 {vdd*(select_notch_155*ncode1_155+select_notch_145*ncode1_145+select_notch_135*ncode1_135+select_notch_off*ncode1_off)}
rncode0 ncode0_drive ncode0 1k
rncode1 ncode1_drive ncode1 1k

* RF PORTS, 50 ohm; the source is 2 V so that S21 = v(rf_out) and S11 = v(notch_in) - 1
vport source 0 dc 0 ac 2
rport1 source notch_in 50
rport2 rf_out 0 50

* CASCADE
xnotch notch_in link ncode0 ncode1 vdd 0 notch_path
xring link rf_out code0 code1 vdd 0 ring_filter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BAND STATE 155
alterparam select_ring_155=1
alterparam select_ring_145=0
alterparam select_ring_135narrow=0
alterparam select_ring_135wide=0

* BAND STATE 155, NOTCH STATE 155
alterparam select_notch_155=1
alterparam select_notch_145=0
alterparam select_notch_135=0
alterparam select_notch_off=0
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_155_155.txt s21 s11

* BAND STATE 155, NOTCH STATE 145
alterparam select_notch_155=0
alterparam select_notch_145=1
alterparam select_notch_135=0
alterparam select_notch_off=0
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_155_145.txt s21 s11

* BAND STATE 155, NOTCH STATE 135
alterparam select_notch_155=0
alterparam select_notch_145=0
alterparam select_notch_135=1
alterparam select_notch_off=0
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_155_135.txt s21 s11

* BAND STATE 155, NOTCH STATE off
alterparam select_notch_155=0
alterparam select_notch_145=0
alterparam select_notch_135=0
alterparam select_notch_off=1
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_155_off.txt s21 s11

* BAND STATE 145
alterparam select_ring_155=0
alterparam select_ring_145=1
alterparam select_ring_135narrow=0
alterparam select_ring_135wide=0

* BAND STATE 145, NOTCH STATE 155
alterparam select_notch_155=1
alterparam select_notch_145=0
alterparam select_notch_135=0
alterparam select_notch_off=0
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_145_155.txt s21 s11

* BAND STATE 145, NOTCH STATE 145
alterparam select_notch_155=0
alterparam select_notch_145=1
alterparam select_notch_135=0
alterparam select_notch_off=0
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_145_145.txt s21 s11

* BAND STATE 145, NOTCH STATE 135
alterparam select_notch_155=0
alterparam select_notch_145=0
alterparam select_notch_135=1
alterparam select_notch_off=0
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_145_135.txt s21 s11

* BAND STATE 145, NOTCH STATE off
alterparam select_notch_155=0
alterparam select_notch_145=0
alterparam select_notch_135=0
alterparam select_notch_off=1
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_145_off.txt s21 s11

* BAND STATE 135narrow
alterparam select_ring_155=0
alterparam select_ring_145=0
alterparam select_ring_135narrow=1
alterparam select_ring_135wide=0

* BAND STATE 135narrow, NOTCH STATE 155
alterparam select_notch_155=1
alterparam select_notch_145=0
alterparam select_notch_135=0
alterparam select_notch_off=0
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_135narrow_155.txt s21 s11

* BAND STATE 135narrow, NOTCH STATE 145
alterparam select_notch_155=0
alterparam select_notch_145=1
alterparam select_notch_135=0
alterparam select_notch_off=0
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_135narrow_145.txt s21 s11

* BAND STATE 135narrow, NOTCH STATE 135
alterparam select_notch_155=0
alterparam select_notch_145=0
alterparam select_notch_135=1
alterparam select_notch_off=0
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_135narrow_135.txt s21 s11

* BAND STATE 135narrow, NOTCH STATE off
alterparam select_notch_155=0
alterparam select_notch_145=0
alterparam select_notch_135=0
alterparam select_notch_off=1
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_135narrow_off.txt s21 s11

* BAND STATE 135wide
alterparam select_ring_155=0
alterparam select_ring_145=0
alterparam select_ring_135narrow=0
alterparam select_ring_135wide=1

* BAND STATE 135wide, NOTCH STATE 155
alterparam select_notch_155=1
alterparam select_notch_145=0
alterparam select_notch_135=0
alterparam select_notch_off=0
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_135wide_155.txt s21 s11

* BAND STATE 135wide, NOTCH STATE 145
alterparam select_notch_155=0
alterparam select_notch_145=1
alterparam select_notch_135=0
alterparam select_notch_off=0
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_135wide_145.txt s21 s11

* BAND STATE 135wide, NOTCH STATE 135
alterparam select_notch_155=0
alterparam select_notch_145=0
alterparam select_notch_135=1
alterparam select_notch_off=0
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_135wide_135.txt s21 s11

* BAND STATE 135wide, NOTCH STATE off
alterparam select_notch_155=0
alterparam select_notch_145=0
alterparam select_notch_135=0
alterparam select_notch_off=1
reset
op
ac lin 361 100e9 190e9
let s21 = v(rf_out)
let s11 = v(notch_in) - 1
wrdata notch_cascade_135wide_off.txt s21 s11
.endc
.end

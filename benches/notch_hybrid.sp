* S-parameters of the notch path's hybrid alone, 50 ohm on every port
.include spice/tline_section.sp
.include spice/notch_params.sp
.include spice/notch_hybrid.sp

* PORTS; the source is 2 V so that S11 = v(port1) - 1 and S21, S31, S41 are the other port voltages
vport source 0 dc 0 ac 2
rport1 source port1 50
rport2 port2 0 50
rport3 port3 0 50
rport4 port4 0 50

xdut port1 port2 port3 port4 0 notch_hybrid

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 361 100e9 190e9
let s11 = v(port1) - 1
let s21 = v(port2)
let s31 = v(port3)
let s41 = v(port4)
wrdata notch_hybrid.txt s11 s21 s31 s41
.endc
.end

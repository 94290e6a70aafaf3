supply cycle of notch_path: power-up, power-down and return in one notch code
.include spice/notch_path.sp

* The datasheet's supply ramp is this ramp, rising and falling.
.param ramp=3u hold=4u off=2u after=2u
.param code=0
.param tstop={3*ramp+hold+off+after}
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-15 trtol=1

* SUPPLY AND PORTS
vvdd vdd 0 pwl(0 0 {ramp} {vdd} {ramp+hold} {vdd} {2*ramp+hold} 0 {2*ramp+hold+off} 0 {3*ramp+hold+off} {vdd})
vvss vss 0 0
rin notch_in 0 50
rout notch_out 0 50

* CODE PINS
* Kit buffers on the macro's own supply drive the code pins, so the code levels follow vdd
* through the cycle as a user's logic would. Each buffer input is tied to vdd or to vss.
etie0 code0_tie vss vdd vss {code-2*floor(code/2)}
etie1 code1_tie vss vdd vss {floor(code/2)}
xbuffer0 code0_src code0_tie vdd vss sg13g2_buf_1
xbuffer1 code1_src code1_tie vdd vss sg13g2_buf_1
rcode0 code0_src ncode0 1k
rcode1 code1_src ncode1 1k

xdut notch_in notch_out ncode0 ncode1 vdd vss notch_path

* A 4 ns print step, as in the switching bench; near each ramp end the step control of reltol
* and trtol sets a far finer step.
.tran 4n {tstop}

.control
set num_threads=1
set filetype=binary
run
write supply_cycle.raw
.endc

.end

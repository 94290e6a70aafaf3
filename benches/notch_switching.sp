switching bench of notch_path, all twelve code changes
.include spice/notch_path.sp

.param first=0.2u interval=1.5u edge=100p
.param tstop={first+12*interval}
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-15 trtol=1

* SUPPLY AND PORTS
vvdd vdd 0 {vdd}
vvss vss 0 0
rin notch_in 0 50
rout notch_out 0 50

* CODE PINS
* The code walks 00 01 00 10 00 11 01 10 01 11 10 11 00 with a change at first+k*interval,
* so it takes every ordered pair once.
vcode0 ncode0_src 0 pwl(0 0
+ {first} 0 {first+edge} {vdd}
+ {first+interval} {vdd} {first+interval+edge} 0
+ {first+4*interval} 0 {first+4*interval+edge} {vdd}
+ {first+6*interval} {vdd} {first+6*interval+edge} 0
+ {first+7*interval} 0 {first+7*interval+edge} {vdd}
+ {first+9*interval} {vdd} {first+9*interval+edge} 0
+ {first+10*interval} 0 {first+10*interval+edge} {vdd}
+ {first+11*interval} {vdd} {first+11*interval+edge} 0
+ )
vcode1 ncode1_src 0 pwl(0 0
+ {first+2*interval} 0 {first+2*interval+edge} {vdd}
+ {first+3*interval} {vdd} {first+3*interval+edge} 0
+ {first+4*interval} 0 {first+4*interval+edge} {vdd}
+ {first+5*interval} {vdd} {first+5*interval+edge} 0
+ {first+6*interval} 0 {first+6*interval+edge} {vdd}
+ {first+7*interval} {vdd} {first+7*interval+edge} 0
+ {first+8*interval} 0 {first+8*interval+edge} {vdd}
+ {first+11*interval} {vdd} {first+11*interval+edge} 0
+ )
rcode0 ncode0_src ncode0 1k
rcode1 ncode1_src ncode1 1k

xdut notch_in notch_out ncode0 ncode1 vdd vss notch_path

* A 4 ns print step caps the solver's step between the code changes, where the circuit is at
* rest; near each edge the step control of reltol and trtol sets a far finer step.
.tran 4n {tstop}

.control
set num_threads=1
set filetype=binary
run
write switching.raw
.endc

.end

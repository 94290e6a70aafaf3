switching bench of ring_filter, all twelve code changes
.include spice/ring_filter.sp

.param first=0.2u interval=1.5u edge=100p
.param tstop={first+12*interval}
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-15 trtol=1

* SUPPLY AND PORTS
vvdd vdd 0 {vdd}
vvss vss 0 0
rin rf_in 0 50
rout rf_out 0 50

* CODE PINS
* The sequence 00 01 00 10 00 11 01 10 01 11 10 11 00 holds every ordered pair once.
vcode0 code0_src 0 pwl(0 0
+ {first+0*interval} 0 {first+0*interval+edge} {vdd}
+ {first+1*interval} {vdd} {first+1*interval+edge} 0
+ {first+4*interval} 0 {first+4*interval+edge} {vdd}
+ {first+6*interval} {vdd} {first+6*interval+edge} 0
+ {first+7*interval} 0 {first+7*interval+edge} {vdd}
+ {first+9*interval} {vdd} {first+9*interval+edge} 0
+ {first+10*interval} 0 {first+10*interval+edge} {vdd}
+ {first+11*interval} {vdd} {first+11*interval+edge} 0
+ )
vcode1 code1_src 0 pwl(0 0
+ {first+2*interval} 0 {first+2*interval+edge} {vdd}
+ {first+3*interval} {vdd} {first+3*interval+edge} 0
+ {first+4*interval} 0 {first+4*interval+edge} {vdd}
+ {first+5*interval} {vdd} {first+5*interval+edge} 0
+ {first+6*interval} 0 {first+6*interval+edge} {vdd}
+ {first+7*interval} {vdd} {first+7*interval+edge} 0
+ {first+8*interval} 0 {first+8*interval+edge} {vdd}
+ {first+11*interval} {vdd} {first+11*interval+edge} 0
+ )
rcode0 code0_src code0 1k
rcode1 code1_src code1 1k

xdut rf_in rf_out code0 code1 vdd vss ring_filter

.tran 1n {tstop}

.control
set num_threads=1
set filetype=binary
run
write switching.raw
.endc

.end

idle supply current of notch_path in each static state
.include spice/notch_path.sp

.param dwell=4u average=1u edge=100p
.param tstop={4*dwell}
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-15 trtol=1

* SUPPLY AND PORTS
vvdd vdd 0 {vdd}
vvss vss 0 0
rin notch_in 0 50
rout notch_out 0 50

* CODE PINS
* The codes 00 01 10 11 are held for one dwell each.
vcode0 ncode0_src 0 pwl(0 0
+ {dwell} 0 {dwell+edge} {vdd}
+ {2*dwell} {vdd} {2*dwell+edge} 0
+ {3*dwell} 0 {3*dwell+edge} {vdd}
+ )
vcode1 ncode1_src 0 pwl(0 0
+ {2*dwell} 0 {2*dwell+edge} {vdd}
+ )
rcode0 ncode0_src ncode0 1k
rcode1 ncode1_src ncode1 1k

xdut notch_in notch_out ncode0 ncode1 vdd vss notch_path

.tran 1n {tstop}

* CURRENT AT THE END OF EACH DWELL
.meas tran idd_00 avg i(vvdd) from={dwell-average} to={dwell}
.meas tran idd_01 avg i(vvdd) from={2*dwell-average} to={2*dwell}
.meas tran idd_10 avg i(vvdd) from={3*dwell-average} to={3*dwell}
.meas tran idd_11 avg i(vvdd) from={4*dwell-average} to={4*dwell}
.meas tran supply_current_155_ua param='-idd_00*1e6'
.meas tran supply_current_145_ua param='-idd_01*1e6'
.meas tran supply_current_135_ua param='-idd_10*1e6'
.meas tran supply_current_off_ua param='-idd_11*1e6'
.meas tran supply_current_ua param='max(max(-idd_00, -idd_01), max(-idd_10, -idd_11))*1e6'

.control
set num_threads=1
.endc

.end

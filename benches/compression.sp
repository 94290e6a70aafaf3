* Input 1-dB compression of the whole macro in each band state
.include spice/ring_filter.sp

.param vdd=1.2
.param select_155=1 select_145=0 select_135narrow=0 select_135wide=0

* SUPPLY AND BAND CODE
vsupply vdd 0 {vdd}
vcode0 code0_drive 0 {vdd*(select_155*code0_155+select_145*code0_145+select_135narrow*code0_135narrow+select_135wide*code0_135wide)}
vcode1 code1_drive 0 {vdd*(select_155*code1_155+select_145*code1_145+select_135narrow*code1_135narrow+select_135wide*code1_135wide)}
rcode0 code0_drive code0 1k
rcode1 code1_drive code1 1k

* RF PORTS, 50 ohm
vport source 0 dc 0 sin(0 0.01 155e9)
rport1 source rf_in 50
rport2 rf_out 0 50

xdut rf_in rf_out code0 code1 vdd 0 ring_filter

.control
set num_threads=1
set filetype=binary
* Each level is a short single-tone transient from the operating point: 40 periods, of which
* the last 10 give the fundamental. The -3 dBm level writes its whole transient as a raw file
* for the stress figure of the post script, and every other level writes those last 10 periods
* alone, for the level at which a unit's junction first goes forward. A level's open-circuit
* amplitude is sqrt(0.4 * 10^(dBm/10)).

* STATE 155
alterparam select_155=1
alterparam select_145=0
alterparam select_135narrow=0
alterparam select_135wide=0
reset
set frequency_hz = 1.55e+11
let step = 1/($frequency_hz*64)
let stop = 40/$frequency_hz
set start = "$&stop"
let start = 30/$frequency_hz
set start = "$&start"
set step = "$&step"
set stop = "$&stop"
let amplitude = sqrt(0.4*10^(-20/10))
set amplitude = "$&amplitude"
alter @vport[sin] = [ 0 $amplitude $frequency_hz ]
tran $step $stop $start $step
write level_155_-20.raw
linearize v(rf_out)
let window = time ge $start
let inphase = 2*mean(v(rf_out)*cos(2*pi*$frequency_hz*time)*window)/mean(window)
let quadrature = 2*mean(v(rf_out)*sin(2*pi*$frequency_hz*time)*window)/mean(window)
let gain_small = 20*log10(sqrt(inphase^2 + quadrature^2)/$amplitude)
set gain_small = "$&gain_small"
set low = -27
set high = 21
set level = -3
repeat 6
  let amplitude = sqrt(0.4*10^($level/10))
  set amplitude = "$&amplitude"
  alter @vport[sin] = [ 0 $amplitude $frequency_hz ]
  if $level eq -3
    tran $step $stop 0 $step
    write stress_155.raw
  else
    tran $step $stop $start $step
    write level_155_{$level}.raw
  end
  linearize v(rf_out)
  let window = time ge $start
  let inphase = 2*mean(v(rf_out)*cos(2*pi*$frequency_hz*time)*window)/mean(window)
  let quadrature = 2*mean(v(rf_out)*sin(2*pi*$frequency_hz*time)*window)/mean(window)
  let compression = $gain_small - 20*log10(sqrt(inphase^2 + quadrature^2)/$amplitude)
  if compression gt 1
    set high = "$level"
  else
    set low = "$level"
  end
  let level = ($low + $high)/2
  set level = "$&level"
end
let input_p1db_155_dbm = $low
print input_p1db_155_dbm

* STATE 145
alterparam select_155=0
alterparam select_145=1
alterparam select_135narrow=0
alterparam select_135wide=0
reset
set frequency_hz = 1.45e+11
let step = 1/($frequency_hz*64)
let stop = 40/$frequency_hz
set start = "$&stop"
let start = 30/$frequency_hz
set start = "$&start"
set step = "$&step"
set stop = "$&stop"
let amplitude = sqrt(0.4*10^(-20/10))
set amplitude = "$&amplitude"
alter @vport[sin] = [ 0 $amplitude $frequency_hz ]
tran $step $stop $start $step
write level_145_-20.raw
linearize v(rf_out)
let window = time ge $start
let inphase = 2*mean(v(rf_out)*cos(2*pi*$frequency_hz*time)*window)/mean(window)
let quadrature = 2*mean(v(rf_out)*sin(2*pi*$frequency_hz*time)*window)/mean(window)
let gain_small = 20*log10(sqrt(inphase^2 + quadrature^2)/$amplitude)
set gain_small = "$&gain_small"
set low = -27
set high = 21
set level = -3
repeat 6
  let amplitude = sqrt(0.4*10^($level/10))
  set amplitude = "$&amplitude"
  alter @vport[sin] = [ 0 $amplitude $frequency_hz ]
  if $level eq -3
    tran $step $stop 0 $step
    write stress_145.raw
  else
    tran $step $stop $start $step
    write level_145_{$level}.raw
  end
  linearize v(rf_out)
  let window = time ge $start
  let inphase = 2*mean(v(rf_out)*cos(2*pi*$frequency_hz*time)*window)/mean(window)
  let quadrature = 2*mean(v(rf_out)*sin(2*pi*$frequency_hz*time)*window)/mean(window)
  let compression = $gain_small - 20*log10(sqrt(inphase^2 + quadrature^2)/$amplitude)
  if compression gt 1
    set high = "$level"
  else
    set low = "$level"
  end
  let level = ($low + $high)/2
  set level = "$&level"
end
let input_p1db_145_dbm = $low
print input_p1db_145_dbm

* STATE 135narrow
alterparam select_155=0
alterparam select_145=0
alterparam select_135narrow=1
alterparam select_135wide=0
reset
set frequency_hz = 1.35e+11
let step = 1/($frequency_hz*64)
let stop = 40/$frequency_hz
set start = "$&stop"
let start = 30/$frequency_hz
set start = "$&start"
set step = "$&step"
set stop = "$&stop"
let amplitude = sqrt(0.4*10^(-20/10))
set amplitude = "$&amplitude"
alter @vport[sin] = [ 0 $amplitude $frequency_hz ]
tran $step $stop $start $step
write level_135narrow_-20.raw
linearize v(rf_out)
let window = time ge $start
let inphase = 2*mean(v(rf_out)*cos(2*pi*$frequency_hz*time)*window)/mean(window)
let quadrature = 2*mean(v(rf_out)*sin(2*pi*$frequency_hz*time)*window)/mean(window)
let gain_small = 20*log10(sqrt(inphase^2 + quadrature^2)/$amplitude)
set gain_small = "$&gain_small"
set low = -27
set high = 21
set level = -3
repeat 6
  let amplitude = sqrt(0.4*10^($level/10))
  set amplitude = "$&amplitude"
  alter @vport[sin] = [ 0 $amplitude $frequency_hz ]
  if $level eq -3
    tran $step $stop 0 $step
    write stress_135narrow.raw
  else
    tran $step $stop $start $step
    write level_135narrow_{$level}.raw
  end
  linearize v(rf_out)
  let window = time ge $start
  let inphase = 2*mean(v(rf_out)*cos(2*pi*$frequency_hz*time)*window)/mean(window)
  let quadrature = 2*mean(v(rf_out)*sin(2*pi*$frequency_hz*time)*window)/mean(window)
  let compression = $gain_small - 20*log10(sqrt(inphase^2 + quadrature^2)/$amplitude)
  if compression gt 1
    set high = "$level"
  else
    set low = "$level"
  end
  let level = ($low + $high)/2
  set level = "$&level"
end
let input_p1db_135narrow_dbm = $low
print input_p1db_135narrow_dbm

* STATE 135wide
alterparam select_155=0
alterparam select_145=0
alterparam select_135narrow=0
alterparam select_135wide=1
reset
set frequency_hz = 1.35e+11
let step = 1/($frequency_hz*64)
let stop = 40/$frequency_hz
set start = "$&stop"
let start = 30/$frequency_hz
set start = "$&start"
set step = "$&step"
set stop = "$&stop"
let amplitude = sqrt(0.4*10^(-20/10))
set amplitude = "$&amplitude"
alter @vport[sin] = [ 0 $amplitude $frequency_hz ]
tran $step $stop $start $step
write level_135wide_-20.raw
linearize v(rf_out)
let window = time ge $start
let inphase = 2*mean(v(rf_out)*cos(2*pi*$frequency_hz*time)*window)/mean(window)
let quadrature = 2*mean(v(rf_out)*sin(2*pi*$frequency_hz*time)*window)/mean(window)
let gain_small = 20*log10(sqrt(inphase^2 + quadrature^2)/$amplitude)
set gain_small = "$&gain_small"
set low = -27
set high = 21
set level = -3
repeat 6
  let amplitude = sqrt(0.4*10^($level/10))
  set amplitude = "$&amplitude"
  alter @vport[sin] = [ 0 $amplitude $frequency_hz ]
  if $level eq -3
    tran $step $stop 0 $step
    write stress_135wide.raw
  else
    tran $step $stop $start $step
    write level_135wide_{$level}.raw
  end
  linearize v(rf_out)
  let window = time ge $start
  let inphase = 2*mean(v(rf_out)*cos(2*pi*$frequency_hz*time)*window)/mean(window)
  let quadrature = 2*mean(v(rf_out)*sin(2*pi*$frequency_hz*time)*window)/mean(window)
  let compression = $gain_small - 20*log10(sqrt(inphase^2 + quadrature^2)/$amplitude)
  if compression gt 1
    set high = "$level"
  else
    set low = "$level"
  end
  let level = ($low + $high)/2
  set level = "$&level"
end
let input_p1db_135wide_dbm = $low
print input_p1db_135wide_dbm
.endc
.end

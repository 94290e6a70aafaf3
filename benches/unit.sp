* tuning unit admittance at 135 and 155 GHz, on and off
.include spice/tuning_unit.sp

.param vdd=1.2 gate_on=1
vsupply supply 0 {vdd}
vgate gate 0 {gate_on*vdd}
vbias bias 0 {(1-gate_on)*vdd}
vtap tap 0 dc 0 ac 1
xunit tap gate bias 0 tuning_unit

.control
set num_threads=1

* ON STATE
alterparam gate_on=1
reset
ac lin 3 135e9 155e9
let admittance = -i(vtap)
let c_ff = imag(admittance)/(2*pi*frequency)*1e15
let q = imag(admittance)/real(admittance)
let con135_value = c_ff[0]
set con135 = "$&con135_value"
let con155_value = c_ff[2]
set con155 = "$&con155_value"
let qon135_value = q[0]
set qon135 = "$&qon135_value"
let qon155_value = q[2]
set qon155 = "$&qon155_value"

* OFF STATE
alterparam gate_on=0
reset
ac lin 3 135e9 155e9
let admittance = -i(vtap)
let c_ff = imag(admittance)/(2*pi*frequency)*1e15
let q = imag(admittance)/real(admittance)
let coff135_value = c_ff[0]
set coff135 = "$&coff135_value"
let coff155_value = c_ff[2]
set coff155 = "$&coff155_value"
let qoff135_value = q[0]
set qoff135 = "$&qoff135_value"
let qoff155_value = q[2]
set qoff155 = "$&qoff155_value"

* MERIT
let ratio_135 = $con135/$coff135
let ratio_155 = $con155/$coff155
let merit_135 = (ratio_135 - 1)*$qon135/ratio_135
let merit_155 = (ratio_155 - 1)*$qon155/ratio_155
echo "con_135_ff = $con135"
echo "con_155_ff = $con155"
echo "qon_135 = $qon135"
echo "qon_155 = $qon155"
echo "coff_135_ff = $coff135"
echo "coff_155_ff = $coff155"
echo "qoff_135 = $qoff135"
echo "qoff_155 = $qoff155"
print ratio_135 ratio_155 merit_135 merit_155
.endc
.end

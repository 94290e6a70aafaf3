* tuning unit admittance at 135 and 155 GHz, on and off, at two scales
.include spice/tuning_unit.sp

.param vdd=1.2 gate_on=1
vsupply supply 0 {vdd}
vgate gate 0 {gate_on*vdd}
vbias bias 0 {(1-gate_on)*vdd}

* reference capacitors, those of [unit] in design/targets.toml
* The MIM sides are square roots at 1.5 fF/um2 on a 0.1 nm grid and are not put on the drawn 10 nm
* grid, because the synthesis takes the small unit as exactly 0.24 of the reference and the third unit
* as exactly 10 % more MIM area. The small unit's Cb is then 1.13 um wide, below MIM.a, which is fine in a
* bench that is never drawn.
.param ct_ff=130 cb_ff=8
.func mim_side(c_ff) {floor(sqrt(c_ff/1.5)*1e4+0.5)*1e-10}

* reference unit and a 0.24-scale unit, whose difference separates the fixed parts
vtap tap 0 dc 0 ac 1
xunit tap gate bias 0 tuning_unit wn=100u ng=25
+ ct_side={mim_side(ct_ff)} cb_side={mim_side(cb_ff)}
vsmall small 0 dc 0 ac 1
xsmall small gate bias 0 tuning_unit wn=24u ng=6
+ ct_side={mim_side(0.24*ct_ff)} cb_side={mim_side(0.24*cb_ff)}

* the reference unit with 10 % more MIM area, for the share that follows the MIM corner
vmim mim 0 dc 0 ac 1
xmim mim gate bias 0 tuning_unit wn=100u ng=25
+ ct_side={mim_side(1.1*ct_ff)} cb_side={mim_side(1.1*cb_ff)}

.control
set num_threads=1

* ON STATE
alterparam gate_on=1
reset
ac lin 3 135e9 155e9
let admittance = -i(vtap)
let c_ff = imag(admittance)/(2*pi*frequency)*1e15
let q = imag(admittance)/real(admittance)
let con_135_ff = c_ff[0]
set con_135_ff = "$&con_135_ff"
let qon_135 = q[0]
set qon_135 = "$&qon_135"
let con_155_ff = c_ff[2]
set con_155_ff = "$&con_155_ff"
let qon_155 = q[2]
set qon_155 = "$&qon_155"
let admittance = -i(vsmall)
let c_ff = imag(admittance)/(2*pi*frequency)*1e15
let q = imag(admittance)/real(admittance)
let con_135_small_ff = c_ff[0]
set con_135_small_ff = "$&con_135_small_ff"
let qon_135_small = q[0]
set qon_135_small = "$&qon_135_small"
let con_155_small_ff = c_ff[2]
set con_155_small_ff = "$&con_155_small_ff"
let qon_155_small = q[2]
set qon_155_small = "$&qon_155_small"
let admittance = -i(vmim)
let c_ff = imag(admittance)/(2*pi*frequency)*1e15
let con_135_mim_ff = c_ff[0]
set con_135_mim_ff = "$&con_135_mim_ff"

* OFF STATE
alterparam gate_on=0
reset
ac lin 3 135e9 155e9
let admittance = -i(vtap)
let c_ff = imag(admittance)/(2*pi*frequency)*1e15
let q = imag(admittance)/real(admittance)
let coff_135_ff = c_ff[0]
set coff_135_ff = "$&coff_135_ff"
let qoff_135 = q[0]
set qoff_135 = "$&qoff_135"
let coff_155_ff = c_ff[2]
set coff_155_ff = "$&coff_155_ff"
let qoff_155 = q[2]
set qoff_155 = "$&qoff_155"
let admittance = -i(vsmall)
let c_ff = imag(admittance)/(2*pi*frequency)*1e15
let q = imag(admittance)/real(admittance)
let coff_135_small_ff = c_ff[0]
set coff_135_small_ff = "$&coff_135_small_ff"
let qoff_135_small = q[0]
set qoff_135_small = "$&qoff_135_small"
let coff_155_small_ff = c_ff[2]
set coff_155_small_ff = "$&coff_155_small_ff"
let qoff_155_small = q[2]
set qoff_155_small = "$&qoff_155_small"
let admittance = -i(vmim)
let c_ff = imag(admittance)/(2*pi*frequency)*1e15
let coff_155_mim_ff = c_ff[2]
set coff_155_mim_ff = "$&coff_155_mim_ff"

* FIGURES
echo "con_135_ff = $con_135_ff"
echo "qon_135 = $qon_135"
echo "con_135_small_ff = $con_135_small_ff"
echo "qon_135_small = $qon_135_small"
echo "con_155_ff = $con_155_ff"
echo "qon_155 = $qon_155"
echo "con_155_small_ff = $con_155_small_ff"
echo "qon_155_small = $qon_155_small"
echo "coff_135_ff = $coff_135_ff"
echo "qoff_135 = $qoff_135"
echo "coff_135_small_ff = $coff_135_small_ff"
echo "qoff_135_small = $qoff_135_small"
echo "coff_155_ff = $coff_155_ff"
echo "qoff_155 = $qoff_155"
echo "coff_155_small_ff = $coff_155_small_ff"
echo "qoff_155_small = $qoff_155_small"
echo "con_135_mim_ff = $con_135_mim_ff"
echo "coff_155_mim_ff = $coff_155_mim_ff"
let ratio_135 = $con_135_ff/$coff_135_ff
let ratio_155 = $con_155_ff/$coff_155_ff
let merit_135 = (ratio_135 - 1)*$qon_135/ratio_135
let merit_155 = (ratio_155 - 1)*$qon_155/ratio_155
print ratio_135 ratio_155 merit_135 merit_155
.endc
.end

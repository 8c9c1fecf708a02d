copier4 gate line at 20 uA input plus the keep-alive, from the imaginary part of the ac current into iin
.param iinput=22u vix=0.62
.include copier4.spice
vdd vdd 0 {vsupply}
vcp vcp 0 {vsupply-0.72}
iin iin 0 {iinput}
vforce iin vforce_low dc 0 ac 1
rforce vforce_low 0 1e12
vcp1 icp1 0 {vsupply/2}
vcp2 icp2 0 {vsupply/2}
vcp3 icp3 0 {vsupply/2}
vix ix 0 {vix}
xdut vdd vcp iin icp1 icp2 icp3 ix copier4
* inner drains at ac ground, as a table's Cgg holds every terminal but the gate
cdin xdut.din vdd 1
cdcp1 xdut.dcp1 vdd 1
cdcp2 xdut.dcp2 vdd 1
cdcp3 xdut.dcp3 vdd 1
cdix xdut.dix vdd 1
.control
op
let viin_mv = 1000 * v(iin)
print viin_mv
let viin = v(iin)
* vforce joins iin only at the voltage that the operating point gave it, so the bias stays as it was
alter vforce dc = $&viin
alter rforce = 1e-3
op
let force_na = 1e9 * abs(i(vforce))
print force_na
ac lin 1 1meg 1meg
let gate_ac_ff = 1e15 * abs(imag(i(vforce))) / (2 * pi * 1e6)
print gate_ac_ff
alter cdin = 1e-21
alter cdcp1 = 1e-21
alter cdcp2 = 1e-21
alter cdcp3 = 1e-21
alter cdix = 1e-21
ac lin 1 1meg 1meg
let diode_ac_ff = 1e15 * abs(imag(i(vforce))) / (2 * pi * 1e6)
print diode_ac_ff
.endc
.end

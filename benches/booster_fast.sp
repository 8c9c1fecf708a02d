booster study: fast's capacitance at 20 uA, from its admittance at 100 MHz with fast and the gate line held
.param ibias=0 vfast=0.5
.include copier4_core.spice
.include booster.spice
.include booster_instance.spice
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vcp vcp 0 {vdd-0.72}
Vbn vbn 0 0.75
Ibias vb bias {ibias}
Vin iin isrc 0
Isig isrc 0 22u
Vc1 icp1 0 {vdd/2}
Vc2 icp2 0 {vdd/2}
Vc3 icp3 0 {vdd/2}
Vix ix 0 {vdd/2+0.08}
Xcore vdd vcp gate fast icp1 icp2 icp3 ix copier4_core
* both ends of the resistor at fast's voltage at rest, an ac volt on fast only
Vf fast 0 dc {vfast} ac 1
Vg gate 0 dc {vfast}
.control
ac lin 1 100meg 100meg
let fast_cap_ff = 1e15 * imag(-i(vf)) / (2 * pi * 1e8)
print fast_cap_ff
.endc
.end

booster dead zone: the gate line held at its rest voltage at 20 uA of signal and fast swept below it, open loop
.param ika=2u ibias=0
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
* a second booster, open loop, with its gate line and fast held by sources
Xopen vb 0 gopen fopen iopen vbn bias2 copier4_boost_offset
Ibias2 vb bias2 {ibias}
Iopen iopen 0 0
Vgopen gopen 0 0.5
Vfopen fopen 0 0.5
.save all @n.xopen.xspd_1.nsg13_lv_pmos[ids]
.control
* a control variable keeps the gate line's voltage across the plots of the later analyses
op
let vgate = v(gate)
let vlow = vgate - 0.15
set gate_v = "$&vgate"
set low_v = "$&vlow"
alter vgopen dc = $gate_v
alter vfopen dc = $gate_v
op
let pull_rest_na = 1e9 * abs(@n.xopen.xspd_1.nsg13_lv_pmos[ids])
print pull_rest_na
dc vfopen $low_v $gate_v 0.0005
let pull = abs(@n.xopen.xspd_1.nsg13_lv_pmos[ids])
meas dc turn_on when pull=1e-7 fall=last
let dead_zone_mv = 1000 * ($gate_v - turn_on)
print dead_zone_mv
.endc
.end

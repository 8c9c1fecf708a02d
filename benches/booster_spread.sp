booster study: IX's rising and falling step at one corner, for the spread table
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
Ika isrc 0 {ika}
Isig isrc 0 dc 0 pulse(0 20u 20n 100p 100p 200n 1u)
Vc1 icp1 0 {vdd/2}
Vc2 icp2 0 {vdd/2}
Vc3 icp3 0 {vdd/2}
Vix ix 0 {vdd/2+0.08}
Xcore vdd vcp gate fast icp1 icp2 icp3 ix copier4_core
.save i(vin) i(vix)
.control
tran 0.05n 420n 0 0.05n
wrdata step.txt i(vin) i(vix)
.endc
.end

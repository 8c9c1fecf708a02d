copier4 step at a 2 uA keep-alive, measured with ngspice's meas for comparison with the bench's post script
.include copier4.spice
Vdd vdd 0 {vdd}
Vcp vcp 0 {vdd-0.72}
Vin iin isrc 0
Ika isrc 0 2u
Isig isrc 0 dc 0 pulse(0 20u 20n 100p 100p 200n 1u)
Vc1 icp1 0 {vdd/2}
Vc2 icp2 0 {vdd/2}
Vc3 icp3 0 {vdd/2}
Vix ix 0 {vdd/2+0.08}
Xdut vdd vcp iin icp1 icp2 icp3 ix copier4
.control
tran 0.1n 420.2n 0 0.2n
meas tran top avg i(vix) from=200.15n to=220.15n
meas tran bottom avg i(vix) from=400.2n to=420.2n
let erise = abs(i(vix) - top)
let efall = abs(i(vix) - bottom)
meas tran trise when erise=0.16u cross=last from=20.05n to=220.15n
meas tran tfall when efall=0.16u cross=last from=220.15n to=420.2n
meas tran ixprobe find i(vix) at=228.15n
let meas_rise_ns = (trise - 20.05n) * 1e9
let meas_fall_ns = (tfall - 220.15n) * 1e9
let meas_fall8_ua = (ixprobe - 2u) * 1e6
print meas_rise_ns meas_fall_ns meas_fall8_ua
.endc
.end

copier4 cell bench: copy 3 against the input at 12 uA plus the keep-alive, for mismatch samples
Vdd vdd 0 {vdd}
Vcp vcp 0 {vdd-0.72}
Vin iin isrc 0
Ika isrc 0 2u
Isig isrc 0 12u
Vc1 icp1 0 {vdd/2}
Vc2 icp2 0 {vdd/2}
Vc3 icp3 0 {vdd/2}
Vix ix 0 {vdd/2+0.08}
Xdut vdd vcp iin icp1 icp2 icp3 ix copier4
.control
op
let cp3_mis_ua = 1e6*(i(vc3) - i(vin))
let cp3_mis_pct = 100*(i(vc3) - i(vin))/i(vin)
print cp3_mis_ua cp3_mis_pct
.endc
.end

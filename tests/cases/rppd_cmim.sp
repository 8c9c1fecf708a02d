rppd of 0.5 um by 351 um and cap_cmim of 1.14 um by 1.14 um: resistance by op, capacitances by ac at 1 MHz
Vr end 0 dc 0.01
Xr end 0 0 rppd w=0.5e-6 l=351e-6
Vb body 0 dc 0 ac 1
Xb body body 0 rppd w=0.5e-6 l=351e-6
Vc plate 0 dc 0 ac 1
Xc plate 0 cap_cmim w=1.14e-6 l=1.14e-6
.control
op
let rppd_kohm = -0.01 / i(vr) / 1000
print rppd_kohm

* both ends of the body driven together, so only its capacitance to bn carries current
ac lin 1 1meg 1meg
let rppd_body_ff = 1e15 * imag(-i(vb)) / (2 * pi * 1e6)
let cmim_ff = 1e15 * imag(-i(vc)) / (2 * pi * 1e6)
print rppd_body_ff cmim_ff
.endc
.end

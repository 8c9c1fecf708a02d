copier4 with the diode candidate of the regulated input at 20 uA input plus the keep-alive: fast-node admittances and the loop gain
.param ika=2u lbreak=1e-12 cbreak=1e-21
.include copier4_core.spice
.include diode.spice
Vdd vdd 0 {vdd}
Vcp vcp 0 {vdd-0.72}
Vbn vbn 0 0.75
Vcn vcn 0 0.6
Vbx vbx 0 {vdd-0.7}
Vcpu vcpu 0 {vdd-0.75}
Ibias vdd ibias 3u
Vin iin isrc 0
Iin isrc 0 22u
Vc1 icp1 0 {vdd/2}
Vc2 icp2 0 {vdd/2}
Vc3 icp3 0 {vdd/2}
Vix ix 0 {vdd/2+0.08}
Xcore vdd vcp gate fast icp1 icp2 icp3 ix copier4_core
Xstage vdd 0 drive fast iin ibias vbn vcn vbx vcpu diode_stage
Lbreak drive gate {lbreak}
Vreturn drive back 0
Cback back 0 {cbreak}
Itest 0 gate dc 0 ac 0
Ifast 0 fast dc 0 ac 0
Izin 0 xstage.zin dc 0 ac 0
.control
op
let ix_err_ua = 1e6 * (i(vix) - i(vin))
let sense_gm_id = @n.xstage.xmsense_1.nsg13_lv_pmos[gm] / @n.xstage.xmsense_1.nsg13_lv_pmos[ids]
let mirror_gm_id = @n.xstage.xmmin_1.nsg13_lv_nmos[gm] / @n.xstage.xmmin_1.nsg13_lv_nmos[ids]
print ix_err_ua sense_gm_id mirror_gm_id

* the loop is open for ac, and each node's admittance at 100 MHz gives its capacitance
alterparam lbreak = 1e9
alterparam cbreak = 1
reset
alter ifast acmag = 1
ac lin 1 100meg 100meg
let fast_cap_ff = 1e15 * imag(1 / v(fast)) / (2 * pi * 1e8)
print fast_cap_ff
alter ifast acmag = 0
alter izin acmag = 1
ac lin 1 100meg 100meg
let zin_cap_ff = 1e15 * imag(1 / v(xstage.zin)) / (2 * pi * 1e8)
print zin_cap_ff
alter izin acmag = 0
alter itest acmag = 1
ac dec 40 1e5 1e10
let loop = -i(vreturn)
wrdata loop.txt loop
.endc
.end

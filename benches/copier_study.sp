copier study: a regulated input stage driving the copier's gate line, with ideal bias, input and outputs
.param ika=2u ib=3u cpin=0 lbreak=1e-12 cbreak=1e-21
.include copier4_core.spice
.include regulated_stage.spice
Vdd vdd 0 {vdd}
Vstage vstage 0 {vdd}
Vcp vcp 0 {vdd-0.72}
Vbn vbn 0 0.75
Vcn vcn 0 0.6
Vbx vbx 0 {vdd-0.7}
Vcpu vcpu 0 {vdd-0.75}
Ibias vstage ibias {ib}
Vin iin isrc 0
Ika isrc 0 {ika}
Isig isrc 0 dc 0 pulse(0 20u 20n 100p 100p 200n 1u)
Cpin iin 0 {cpin}
Vc1 icp1 0 {vdd/2}
Vc2 icp2 0 {vdd/2}
Vc3 icp3 0 {vdd/2}
Vix ix 0 {vdd/2+0.08}
Xcore vdd vcp gate fast icp1 icp2 icp3 ix copier4_core
Xstage vstage 0 drive fast iin ibias vbn vcn vbx vcpu regulated_stage
* the loop is broken at the gate line for ac only: 1 GH passes the bias and 1 F returns the stage's
* current to ground, while Itest injects into the copier's side
Lbreak drive gate {lbreak}
Vreturn drive back 0
Cback back 0 {cbreak}
Itest 0 gate dc 0 ac 1
.control
* supply, error and pin voltage at 0 to 20 uA
dc isig 0 20u 4u
let stage_ua = -1e6 * i(vstage)
let err = 1e6 * (i(vix) - i(vin))
let pin = 1000 * v(iin)
let stage_idd_0u_ua = stage_ua[0]
let stage_idd_20u_ua = stage_ua[5]
let ix_err_4u_ua = err[1]
let ix_err_20u_ua = err[5]
let iin_0u_mv = pin[0]
let iin_20u_mv = pin[5]
let fast_0u_mv = 1000 * v(fast)[0]
let fast_20u_mv = 1000 * v(fast)[5]
print stage_idd_0u_ua stage_idd_20u_ua ix_err_4u_ua ix_err_20u_ua iin_0u_mv iin_20u_mv fast_0u_mv fast_20u_mv

* loop gain at 0 and 20 uA with 0 and 0.5 pF on iin
alterparam lbreak = 1e9
alterparam cbreak = 1
foreach pf 0 0.5p
  alterparam cpin = $pf
  reset
  foreach level 0 20u
    alter isig dc = $level
    ac dec 40 1e5 1e10
    let loop = -i(vreturn)
    wrdata loop_{$level}_{$pf}.txt loop
  end
end

* steps with 0 and 0.5 pF on iin
alterparam lbreak = 1e-12
alterparam cbreak = 1e-21
foreach pf 0 0.5p
  alterparam cpin = $pf
  reset
  alter isig dc = 0
  tran 0.05n 420.2n 0 0.1n
  wrdata step_{$pf}.txt i(vin) i(vix)
end

* a small step at 20 uA for the margin from its overshoot
alterparam cpin = 0
reset
alter @isig[pulse] = [ 20u 20.2u 20n 100p 100p 200n 1u ]
tran 0.02n 120n 0 0.05n
wrdata small.txt i(vin) i(vix)
.endc
.end

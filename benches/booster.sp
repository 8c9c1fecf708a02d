booster study: the boosted copier at one corner, with ideal input, bias and outputs
.param ika=2u cpin=0 tr=100p ibias=0 rload=1e-3 vshift=0.08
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
Isig isrc 0 dc 0 pulse(0 20u 20n {tr} {tr} 200n 1u)
Cpin iin 0 {cpin}
Vc1 icp1 0 {vdd/2}
Vc2 icp2 0 {vdd/2}
Vc3 icp3 0 {vdd/2}
* ix is held 80 mV above vdd / 2, or fed through 10 kOhm from vdd / 2 when rload is set
Rload ix ixl {rload}
Vix ixl 0 {vdd/2+vshift}
Xcore vdd vcp gate fast icp1 icp2 icp3 ix copier4_core
.save i(vin) i(vix) i(vb) v(iin) v(fast) v(gate) @n.xb.xspd_1.nsg13_lv_pmos[ids] @n.xb.xspu_1.nsg13_lv_nmos[ids]
.control
* error, booster supply, outputs and pin at 0, 4 and 20 uA
dc isig 0 20u 4u
let err = 1e6 * (i(vix) - i(vin))
let supply = -1e6 * i(vb)
let ix_err_4u_ua = err[1]
let ix_err_20u_ua = err[5]
let boost_0u_ua = supply[0]
let boost_20u_ua = supply[5]
let pin_0u_mv = 1000 * v(iin)[0]
let pin_20u_mv = 1000 * v(iin)[5]
let fast_20u_mv = 1000 * v(fast)[5]
let gate_20u_mv = 1000 * v(gate)[5]
print ix_err_4u_ua ix_err_20u_ua boost_0u_ua boost_20u_ua pin_0u_mv pin_20u_mv fast_20u_mv gate_20u_mv
if haspull
  let pull = 1e9 * abs(@n.xb.xspd_1.nsg13_lv_pmos[ids])
  let pull_4u_na = pull[1]
  let pull_20u_na = pull[5]
  print pull_4u_na pull_20u_na
end
if pullup
  let up = 1e9 * abs(@n.xb.xspu_1.nsg13_lv_nmos[ids])
  let pullup_4u_na = up[1]
  let pullup_20u_na = up[5]
  print pullup_4u_na pullup_20u_na
end

* steps with 0 and 0.5 pF on iin, ix held
foreach pf 0 0.5p
  alterparam cpin = $pf
  reset
  tran 0.05n 420n 0 0.05n
  wrdata step_{$pf}.txt i(vin) i(vix) i(vb) v(iin) v(fast) v(gate)
  if haspull
    wrdata step_pull_{$pf}.txt @n.xb.xspd_1.nsg13_lv_pmos[ids]
  end
  if pullup
    wrdata step_up_{$pf}.txt @n.xb.xspu_1.nsg13_lv_nmos[ids]
  end
end

* the same steps with ix through 10 kOhm to vdd / 2
alterparam rload = 10k
alterparam vshift = 0
foreach pf 0 0.5p
  alterparam cpin = $pf
  reset
  tran 0.05n 420n 0 0.05n
  wrdata load_{$pf}.txt i(vin) i(vix)
end
alterparam rload = 1e-3
alterparam vshift = 0.08

* the hand-over on a 5 ns ramp, with 0 and 0.5 pF
alterparam tr = 5n
foreach pf 0 0.5p
  alterparam cpin = $pf
  reset
  tran 0.05n 220n 0 0.05n
  wrdata ramp_{$pf}.txt i(vin) i(vix) v(fast) v(gate)
  if haspull
    wrdata ramp_pull_{$pf}.txt @n.xb.xspd_1.nsg13_lv_pmos[ids]
  end
end
alterparam tr = 100p

* 0.2 uA steps at 2 and at 20 uA of signal, with 0 and 0.5 pF, which leave the booster off
foreach pf 0 0.5p
  alterparam cpin = $pf
  reset
  alter @isig[pulse] = [ 2u 2.2u 20n 100p 100p 200n 1u ]
  tran 0.02n 160n 0 0.05n
  wrdata small_{$pf}_2u.txt i(vin) i(vix)
  if haspull
    wrdata small_pull_{$pf}_2u.txt @n.xb.xspd_1.nsg13_lv_pmos[ids]
  end
  reset
  alter @isig[pulse] = [ 20u 20.2u 20n 100p 100p 200n 1u ]
  tran 0.02n 160n 0 0.05n
  wrdata small_{$pf}_20u.txt i(vin) i(vix)
  if haspull
    wrdata small_pull_{$pf}_20u.txt @n.xb.xspd_1.nsg13_lv_pmos[ids]
  end
end

* the tail: ix 200 ns and 1 us after the rising edge, against its dc value at 20 uA
alterparam cpin = 0
reset
alter @isig[pulse] = [ 0 20u 20n 100p 100p 2u 4u ]
tran 0.2n 1.2u 0 0.2n
wrdata tail.txt i(vin) i(vix)
.endc
.end

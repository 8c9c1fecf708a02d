booster study: IX's error and the booster's outputs at rest over mismatch samples with fixed seeds
.param ika=2u ibias=0
.include copier4_core.spice
.include booster.spice
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vcp vcp 0 {vdd-0.72}
Vbn vbn 0 0.75
Ibias vb bias {ibias}
Vin iin isrc 0
Ika isrc 0 {ika}
Isig isrc 0 4u
Vc1 icp1 0 {vdd/2}
Vc2 icp2 0 {vdd/2}
Vc3 icp3 0 {vdd/2}
Vix ix 0 {vdd/2+0.08}
Xcore vdd vcp gate fast icp1 icp2 icp3 ix copier4_core
* the booster comes after the copier, so that the copier's devices draw the same mismatch with and without it
.include booster_instance.spice
.save i(vin) i(vix) @n.xb.xspd_1.nsg13_lv_pmos[ids] @n.xb.xspu_1.nsg13_lv_nmos[ids]
.control
* one line a sample: seed, then IX's error in uA and the outputs in nA at 4 and at 20 uA
let k = 0
while k lt samples
  let seed = k + first
  setseed $&seed
  mc_source
  alter isig dc = 4u
  op
  let err4 = 1e6 * (i(vix) - i(vin))
  let pull4 = 0
  if haspull
    let pull4 = 1e9 * abs(@n.xb.xspd_1.nsg13_lv_pmos[ids])
  end
  let up4 = 0
  if pullup
    let up4 = 1e9 * abs(@n.xb.xspu_1.nsg13_lv_nmos[ids])
  end
  * each op makes a plot of its own, so the figures at 4 uA are kept in control variables
  set err4_v = "$&err4"
  set pull4_v = "$&pull4"
  set up4_v = "$&up4"
  alter isig dc = 20u
  op
  let err20 = 1e6 * (i(vix) - i(vin))
  let pull20 = 0
  if haspull
    let pull20 = 1e9 * abs(@n.xb.xspd_1.nsg13_lv_pmos[ids])
  end
  let up20 = 0
  if pullup
    let up20 = 1e9 * abs(@n.xb.xspu_1.nsg13_lv_nmos[ids])
  end
  echo "sample $&seed $err4_v $pull4_v $up4_v $&err20 $&pull20 $&up20" >> samples.txt
  let k = k + 1
end
.endc
.end

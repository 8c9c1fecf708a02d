booster study: the booster's edge cases over mismatch samples with fixed seeds, ideal source
.param ika=2u ibias=0
.include copier4_core.spice
.include booster.spice
.include booster_instance.spice
.include booster_stimulus.spice
Vdd vdd 0 {vdd}
Vb vb 0 {vdd}
Vcp vcp 0 {vdd-0.72}
Vbn vbn 0 0.75
Ibias vb bias {ibias}
Vin iin isrc 0
Ika isrc 0 {ika}
Vc1 icp1 0 {vdd/2}
Vc2 icp2 0 {vdd/2}
Vc3 icp3 0 {vdd/2}
Vix ix 0 {vdd/2+0.08}
Xcore vdd vcp gate fast icp1 icp2 icp3 ix copier4_core
.save i(vin) i(vix) @n.xb.xspd_1.nsg13_lv_pmos[ids] @n.xb.xspu_1.nsg13_lv_nmos[ids]
.control
let k = 0
while k lt samples
  let seed = k + first
  setseed $&seed
  mc_source
  tran 0.1n {stop} 0 0.1n
  wrdata edges_seed{$&seed}.txt i(vin) i(vix) @n.xb.xspd_1.nsg13_lv_pmos[ids]
  if pullup
    wrdata edges_up_seed{$&seed}.txt @n.xb.xspu_1.nsg13_lv_nmos[ids]
  end
  let k = k + 1
end
.endc
.end

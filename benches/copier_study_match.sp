copier study: the regulated stage's own error on the copier's input over 40 mismatch samples with fixed seeds
.include copier4_core.spice
.include regulated_stage.spice
Vdd vdd 0 {vdd}
Vstage vstage 0 {vdd}
Vcp vcp 0 {vdd-0.72}
Vbn vbn 0 0.75
Vcn vcn 0 0.6
Vbx vbx 0 {vdd-0.7}
Vcpu vcpu 0 {vdd-0.75}
Ibias vstage ibias 3u
Vin iin isrc 0
Iin isrc 0 14u
Vc1 icp1 0 {vdd/2}
Vc2 icp2 0 {vdd/2}
Vc3 icp3 0 {vdd/2}
Vix ix 0 {vdd/2+0.08}
Xcore vdd vcp gate fast icp1 icp2 icp3 ix copier4_core
Xstage vstage 0 gate fast iin ibias vbn vcn vbx vcpu regulated_stage
.control
let samples = 40
let k = 0
let stage = vector(samples)
let copy = vector(samples)
while k lt samples
  let seed = k + 1
  setseed $&seed
  mc_source
  op
  * the current of the input cascode is the current that the copier's input device passes
  let stage[k] = 1e6 * (@n.xcore.xcin_1.nsg13_lv_pmos[ids] - i(vin))
  let copy[k] = 1e6 * (i(vc3) - i(vin))
  let k = k + 1
end
let stage_err_mean_ua = mean(stage)
let stage_err_sigma_ua = sqrt(mean((stage - stage_err_mean_ua)^2) * samples / (samples - 1))
let copy3_err_mean_ua = mean(copy)
let copy3_err_sigma_ua = sqrt(mean((copy - copy3_err_mean_ua)^2) * samples / (samples - 1))
print stage_err_mean_ua stage_err_sigma_ua copy3_err_mean_ua copy3_err_sigma_ua
.endc
.end

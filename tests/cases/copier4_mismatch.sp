copier4 copy 3 against the input at 12 uA plus a 2 uA keep-alive, over 40 mismatch samples with fixed seeds
.include copier4.spice
Vdd vdd 0 {vdd}
Vcp vcp 0 {vdd-0.72}
Vin iin isrc 0
Iin isrc 0 14u
Vc1 icp1 0 {vdd/2}
Vc2 icp2 0 {vdd/2}
Vc3 icp3 0 {vdd/2}
Vix ix 0 {vdd/2+0.08}
Xdut vdd vcp iin icp1 icp2 icp3 ix copier4
.control
let samples = 40
let k = 0
let mis = vector(samples)
let gmid = vector(samples)
while k lt samples
  * seeds 1 to 40, because setseed 0 gave a different draw on every run
  let seed = k + 1
  setseed $&seed
  mc_source
  op
  let mis[k] = 100 * (i(vc3) - i(vin)) / i(vin)
  let gmid[k] = @n.xdut.xmin_1.nsg13_lv_pmos[gm] / @n.xdut.xmin_1.nsg13_lv_pmos[ids]
  let k = k + 1
end
let copy3_mean_pct = mean(mis)
let copy3_sigma_pct = sqrt(mean((mis - copy3_mean_pct)^2) * samples / (samples - 1))
let gm_id_input = mean(gmid)
print copy3_mean_pct copy3_sigma_pct gm_id_input
.endc
.end

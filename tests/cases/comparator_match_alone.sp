comparator alone over 40 mismatch samples with fixed seeds, an ideal current into in from -0.3 uA to 0.3 uA in 2 nA steps
.include comparator.spice
Vdd vdd 0 {vdd}
Iin 0 in dc 0
Xdut vdd 0 in b bn comparator
.control
let samples = 40
let k = 0
while k lt samples
  let seed = k + 1
  setseed $&seed
  mc_source
  dc iin -0.3u 0.3u 2n
  set name = "threshold_{$&seed}.txt"
  wrdata $name v(b)
  let k = k + 1
end
.endc
.end

comparator cell bench: comparator 3's threshold from 3 uA either side of its tap in 10 nA steps, and every comparator node's range, over 40 mismatch samples with fixed seeds
.param ika=2u ib=3u
.include copier4_core.spice
.include diode.spice
.include comparator_under_test.spice
.include comparator_path.spice
.control
let samples = 40
let k = 0
while k lt samples
  let seed = k + 1
  setseed $&seed
  mc_source
  dc isig 0 20u 0.25u
  set name = "match_window_{$&seed}.txt"
  wrdata $name v(n1) v(n2) v(n3)
  dc isig 9u 15u 10n
  let net = i(vm3) - i(vt3)
  set name = "match_threshold_{$&seed}.txt"
  wrdata $name net v(xc3.xcandidate.out1) v(b3)
  let k = k + 1
end
.endc
.end

sg13_lv_pmos current per square at the gm/ID targets of the copier and its cascode
.param length=1000n
vs s 0 {vsupply}
vg g 0 0.6
vd d 0 {vsupply/2}
xm d g s s sg13_lv_pmos w=10u l={length} ng=1
.control
foreach target 12 15
  foreach length 1000n 500n
    alterparam length = $length
    reset
    dc vg 0.85 0.3 -0.002
    let id = i(vd)
    let gm_id = -deriv(id) / id
    meas dc id_at_target find id when gm_id = $target
    let ua_per_square = 1e6 * id_at_target * {$length} / 10u
    echo "l{$length}_gm_id{$target}_ua_per_square = $&ua_per_square"
  end
end
.endc
.end

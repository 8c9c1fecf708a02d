sg13_lv_pmos diode at 10 nA, for the weak-inversion slope factor
vdd vdd 0 {vdd}
iin g 0 10n
xm g g vdd vdd sg13_lv_pmos w=6.25u l=1u ng=2
.control
op
let gm_id_weak = @n.xm.nsg13_lv_pmos[gm] / @n.xm.nsg13_lv_pmos[ids]
print gm_id_weak
.endc
.end

sg13_lv_pmos gate capacitance per gate area, diode-connected at the copier's full-scale current
.param idrain=22u
vs s 0 {vsupply}
id g 0 {idrain}
xm g g s s sg13_lv_pmos w=25u l=1u ng=8
.control
op
let cgg_ff_per_um2 = 1e15 * @n.xm.nsg13_lv_pmos[cgg] / 25
print cgg_ff_per_um2
.endc
.end

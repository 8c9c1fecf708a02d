operating point of one sg13_lv_pmos, bulk at source, against a point of its chars table
.param length=1 vgs=0.5 vds=0.3 sense=-1
vg g 0 {sense*vgs}
vd d 0 {sense*vds}
xm d g 0 0 sg13_lv_pmos w=5u l={length*1e-6} ng=1
.control
op
let id_per_w_ua_um = 1e6 * @n.xm.nsg13_lv_pmos[ids] / 5
let gm_id_per_v = @n.xm.nsg13_lv_pmos[gm] / @n.xm.nsg13_lv_pmos[ids]
let gds_id_per_v = @n.xm.nsg13_lv_pmos[gds] / @n.xm.nsg13_lv_pmos[ids]
let cgg_per_w_ff_um = 1e15 * (@n.xm.nsg13_lv_pmos[cgg] + @n.xm.nsg13_lv_pmos[cgsol] + @n.xm.nsg13_lv_pmos[cgdol]) / 5
let vdsat_mv = 1e3 * abs(@n.xm.nsg13_lv_pmos[vdss])
print id_per_w_ua_um gm_id_per_v gds_id_per_v cgg_per_w_ff_um vdsat_mv
.endc
.end

copier4 operating point at 20 uA input plus the keep-alive
.param iinput=22u vix=0.62
.include copier4.spice
vdd vdd 0 {vsupply}
vcp vcp 0 {vsupply-0.72}
iin iin 0 {iinput}
vcp1 icp1 0 {vsupply/2}
vcp2 icp2 0 {vsupply/2}
vcp3 icp3 0 {vsupply/2}
vix ix 0 {vix}
xdut vdd vcp iin icp1 icp2 icp3 ix copier4
.control
op
* the model's cgg leaves out the gate overlaps cgsol and cgdol
let cgg_ff = 1e15 * (@n.xdut.xmin_1.nsg13_lv_pmos[cgg] + @n.xdut.xmin_1.nsg13_lv_pmos[cgsol] + @n.xdut.xmin_1.nsg13_lv_pmos[cgdol] + @n.xdut.xmin_2.nsg13_lv_pmos[cgg] + @n.xdut.xmin_2.nsg13_lv_pmos[cgsol] + @n.xdut.xmin_2.nsg13_lv_pmos[cgdol] + @n.xdut.xmin_3.nsg13_lv_pmos[cgg] + @n.xdut.xmin_3.nsg13_lv_pmos[cgsol] + @n.xdut.xmin_3.nsg13_lv_pmos[cgdol] + @n.xdut.xmin_4.nsg13_lv_pmos[cgg] + @n.xdut.xmin_4.nsg13_lv_pmos[cgsol] + @n.xdut.xmin_4.nsg13_lv_pmos[cgdol] + @n.xdut.xmcp1_1.nsg13_lv_pmos[cgg] + @n.xdut.xmcp1_1.nsg13_lv_pmos[cgsol] + @n.xdut.xmcp1_1.nsg13_lv_pmos[cgdol] + @n.xdut.xmcp1_2.nsg13_lv_pmos[cgg] + @n.xdut.xmcp1_2.nsg13_lv_pmos[cgsol] + @n.xdut.xmcp1_2.nsg13_lv_pmos[cgdol] + @n.xdut.xmcp1_3.nsg13_lv_pmos[cgg] + @n.xdut.xmcp1_3.nsg13_lv_pmos[cgsol] + @n.xdut.xmcp1_3.nsg13_lv_pmos[cgdol] + @n.xdut.xmcp1_4.nsg13_lv_pmos[cgg] + @n.xdut.xmcp1_4.nsg13_lv_pmos[cgsol] + @n.xdut.xmcp1_4.nsg13_lv_pmos[cgdol] + @n.xdut.xmcp2_1.nsg13_lv_pmos[cgg] + @n.xdut.xmcp2_1.nsg13_lv_pmos[cgsol] + @n.xdut.xmcp2_1.nsg13_lv_pmos[cgdol] + @n.xdut.xmcp2_2.nsg13_lv_pmos[cgg] + @n.xdut.xmcp2_2.nsg13_lv_pmos[cgsol] + @n.xdut.xmcp2_2.nsg13_lv_pmos[cgdol] + @n.xdut.xmcp2_3.nsg13_lv_pmos[cgg] + @n.xdut.xmcp2_3.nsg13_lv_pmos[cgsol] + @n.xdut.xmcp2_3.nsg13_lv_pmos[cgdol] + @n.xdut.xmcp2_4.nsg13_lv_pmos[cgg] + @n.xdut.xmcp2_4.nsg13_lv_pmos[cgsol] + @n.xdut.xmcp2_4.nsg13_lv_pmos[cgdol] + @n.xdut.xmcp3_1.nsg13_lv_pmos[cgg] + @n.xdut.xmcp3_1.nsg13_lv_pmos[cgsol] + @n.xdut.xmcp3_1.nsg13_lv_pmos[cgdol] + @n.xdut.xmcp3_2.nsg13_lv_pmos[cgg] + @n.xdut.xmcp3_2.nsg13_lv_pmos[cgsol] + @n.xdut.xmcp3_2.nsg13_lv_pmos[cgdol] + @n.xdut.xmcp3_3.nsg13_lv_pmos[cgg] + @n.xdut.xmcp3_3.nsg13_lv_pmos[cgsol] + @n.xdut.xmcp3_3.nsg13_lv_pmos[cgdol] + @n.xdut.xmcp3_4.nsg13_lv_pmos[cgg] + @n.xdut.xmcp3_4.nsg13_lv_pmos[cgsol] + @n.xdut.xmcp3_4.nsg13_lv_pmos[cgdol] + @n.xdut.xmix_1.nsg13_lv_pmos[cgg] + @n.xdut.xmix_1.nsg13_lv_pmos[cgsol] + @n.xdut.xmix_1.nsg13_lv_pmos[cgdol] + @n.xdut.xmix_2.nsg13_lv_pmos[cgg] + @n.xdut.xmix_2.nsg13_lv_pmos[cgsol] + @n.xdut.xmix_2.nsg13_lv_pmos[cgdol] + @n.xdut.xmix_3.nsg13_lv_pmos[cgg] + @n.xdut.xmix_3.nsg13_lv_pmos[cgsol] + @n.xdut.xmix_3.nsg13_lv_pmos[cgdol] + @n.xdut.xmix_4.nsg13_lv_pmos[cgg] + @n.xdut.xmix_4.nsg13_lv_pmos[cgsol] + @n.xdut.xmix_4.nsg13_lv_pmos[cgdol])
let ix_ua = 1e6 * i(vix)
let gm_id_input = @n.xdut.xmin_1.nsg13_lv_pmos[gm] / @n.xdut.xmin_1.nsg13_lv_pmos[ids]
let vdsat_copier_mv = 1000 * @n.xdut.xmix_1.nsg13_lv_pmos[vdss]
let vdsat_cascode_mv = 1000 * @n.xdut.xcix_1.nsg13_lv_pmos[vdss]
let margin_cascode_mv = 1000 * (v(xdut.dix) - v(ix)) - vdsat_cascode_mv
let margin_copier_mv = 1000 * (v(vdd) - v(xdut.dix)) - vdsat_copier_mv
print cgg_ff ix_ua gm_id_input vdsat_copier_mv vdsat_cascode_mv margin_copier_mv margin_cascode_mv
.endc
.end

comparator cell bench: three comparators on the regulated copier's copies, with taps from an ideal reference through cascoded sinks
.param ika=2u ib=3u
.include copier4_core.spice
.include diode.spice
.include comparator_under_test.spice
.include comparator_path.spice

.control
* the up clamp's current is the taps' deficit, so it is taken out of each comparator's supply
save all @n.xc1.xcandidate.xmup_1.nsg13_lv_nmos[ids] @n.xc2.xcandidate.xmup_1.nsg13_lv_nmos[ids] @n.xc3.xcandidate.xmup_1.nsg13_lv_nmos[ids]
save @n.xcore.xccp1_1.nsg13_lv_pmos[vds] @n.xcore.xccp1_1.nsg13_lv_pmos[vdss] @n.xcore.xccp2_1.nsg13_lv_pmos[vds] @n.xcore.xccp2_1.nsg13_lv_pmos[vdss] @n.xcore.xccp3_1.nsg13_lv_pmos[vds] @n.xcore.xccp3_1.nsg13_lv_pmos[vdss]
save @n.xu1_1.xm.nsg13_lv_nmos[vds] @n.xu1_1.xm.nsg13_lv_nmos[vdss] @n.xu1_1.xc.nsg13_lv_nmos[vds] @n.xu1_1.xc.nsg13_lv_nmos[vdss]
save @n.xu2_1.xm.nsg13_lv_nmos[vds] @n.xu2_1.xm.nsg13_lv_nmos[vdss] @n.xu2_1.xc.nsg13_lv_nmos[vds] @n.xu2_1.xc.nsg13_lv_nmos[vdss]
save @n.xu3_1.xm.nsg13_lv_nmos[vds] @n.xu3_1.xm.nsg13_lv_nmos[vdss] @n.xu3_1.xc.nsg13_lv_nmos[vds] @n.xu3_1.xc.nsg13_lv_nmos[vdss]

* node window, saturation margins and supply over the input range
dc isig 0 20u 0.1u
let idd1 = i(vs1) - @n.xc1.xcandidate.xmup_1.nsg13_lv_nmos[ids]
let idd2 = i(vs2) - @n.xc2.xcandidate.xmup_1.nsg13_lv_nmos[ids]
let idd3 = i(vs3) - @n.xc3.xcandidate.xmup_1.nsg13_lv_nmos[ids]
let copy1 = abs(@n.xcore.xccp1_1.nsg13_lv_pmos[vds]) - abs(@n.xcore.xccp1_1.nsg13_lv_pmos[vdss])
let copy2 = abs(@n.xcore.xccp2_1.nsg13_lv_pmos[vds]) - abs(@n.xcore.xccp2_1.nsg13_lv_pmos[vdss])
let copy3 = abs(@n.xcore.xccp3_1.nsg13_lv_pmos[vds]) - abs(@n.xcore.xccp3_1.nsg13_lv_pmos[vdss])
let tapm1 = @n.xu1_1.xm.nsg13_lv_nmos[vds] - @n.xu1_1.xm.nsg13_lv_nmos[vdss]
let tapm2 = @n.xu2_1.xm.nsg13_lv_nmos[vds] - @n.xu2_1.xm.nsg13_lv_nmos[vdss]
let tapm3 = @n.xu3_1.xm.nsg13_lv_nmos[vds] - @n.xu3_1.xm.nsg13_lv_nmos[vdss]
let tapc1 = @n.xu1_1.xc.nsg13_lv_nmos[vds] - @n.xu1_1.xc.nsg13_lv_nmos[vdss]
let tapc2 = @n.xu2_1.xc.nsg13_lv_nmos[vds] - @n.xu2_1.xc.nsg13_lv_nmos[vdss]
let tapc3 = @n.xu3_1.xc.nsg13_lv_nmos[vds] - @n.xu3_1.xc.nsg13_lv_nmos[vdss]
wrdata window.txt v(n1) v(n2) v(n3) copy1 copy2 copy3 tapm1 tapm2 tapm3 tapc1 tapc2 tapc3 idd1 idd2 idd3

* threshold of each comparator, 2 uA either side of its tap in 1 nA steps
dc isig 2u 6u 1n
let net = i(vm1) - i(vt1)
let idd = i(vs1) - @n.xc1.xcandidate.xmup_1.nsg13_lv_nmos[ids]
wrdata threshold1.txt net v(xc1.xcandidate.out1) v(b1) idd
dc isig 6u 10u 1n
let net = i(vm2) - i(vt2)
let idd = i(vs2) - @n.xc2.xcandidate.xmup_1.nsg13_lv_nmos[ids]
wrdata threshold2.txt net v(xc2.xcandidate.out1) v(b2) idd
dc isig 10u 14u 1n
let net = i(vm3) - i(vt3)
let idd = i(vs3) - @n.xc3.xcandidate.xmup_1.nsg13_lv_nmos[ids]
wrdata threshold3.txt net v(xc3.xcandidate.out1) v(b3) idd

* the input steps from 0 to 20 uA
tran 0.02n 120n 0 0.05n
let net1 = i(vm1) - i(vt1)
let net2 = i(vm2) - i(vt2)
let net3 = i(vm3) - i(vt3)
let copy1 = abs(@n.xcore.xccp1_1.nsg13_lv_pmos[vds]) - abs(@n.xcore.xccp1_1.nsg13_lv_pmos[vdss])
let copy2 = abs(@n.xcore.xccp2_1.nsg13_lv_pmos[vds]) - abs(@n.xcore.xccp2_1.nsg13_lv_pmos[vdss])
let copy3 = abs(@n.xcore.xccp3_1.nsg13_lv_pmos[vds]) - abs(@n.xcore.xccp3_1.nsg13_lv_pmos[vdss])
wrdata step.txt i(vin) net1 net2 net3 v(n1) v(n2) v(n3) v(b1) v(b2) v(b3) copy1 copy2 copy3
.endc
.end

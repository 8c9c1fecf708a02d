* the comparator benches' circuit: the regulated copier with an ideal input and keep-alive, three comparators
* on its copies, and the taps from an ideal reference through cascoded sinks
Vdd vdd 0 {vdd}
Vstage vstage 0 {vdd}
Vcp vcp 0 {vdd-0.72}
Vbn vbn 0 0.75
Vcn vcn 0 0.6
Vbx vbx 0 {vdd-0.7}
Vcpu vcpu 0 {vdd-0.75}
* the taps' cascode gate splits the stack so that unit and cascode keep equal margins at ss with the node
* at its lower clamp
Vtc vtc 0 0.53
* gate voltages of the fixed-bias clamps, unused by the sense-inverter clamps
Vcu vcu 0 0.9
Vcd vcd 0 0.2
Ibias vstage ibias {ib}
Vin iin isrc 0
Ika isrc 0 {ika}
Isig isrc 0 dc 0 pulse(0 20u 20n 100p 100p 200n 1u)
Vix ix 0 {vdd/2+0.08}
Xcore vdd vcp gate fast icp1 icp2 icp3 ix copier4_core
Xstage vstage 0 gate fast iin ibias vbn vcn vbx vcpu diode_stage

* tap k and its keep-alive sink are 2k + 1 cascoded units of IF / 2 from a reference of N IF in 2N units
.subckt tap_unit d g c
XM s g 0 0 sg13_lv_nmos w=4u l=4u ng=1
XC d c s 0 sg13_lv_nmos w=4u l=0.5u ng=1
.ends tap_unit
Iref vdd ref 16u
Xref_1 ref ref vtc tap_unit
Xref_2 ref ref vtc tap_unit
Xref_3 ref ref vtc tap_unit
Xref_4 ref ref vtc tap_unit
Xref_5 ref ref vtc tap_unit
Xref_6 ref ref vtc tap_unit
Xref_7 ref ref vtc tap_unit
Xref_8 ref ref vtc tap_unit
Xu1_1 t1 ref vtc tap_unit
Xu1_2 t1 ref vtc tap_unit
Xu1_3 t1 ref vtc tap_unit
Xu2_1 t2 ref vtc tap_unit
Xu2_2 t2 ref vtc tap_unit
Xu2_3 t2 ref vtc tap_unit
Xu2_4 t2 ref vtc tap_unit
Xu2_5 t2 ref vtc tap_unit
Xu3_1 t3 ref vtc tap_unit
Xu3_2 t3 ref vtc tap_unit
Xu3_3 t3 ref vtc tap_unit
Xu3_4 t3 ref vtc tap_unit
Xu3_5 t3 ref vtc tap_unit
Xu3_6 t3 ref vtc tap_unit
Xu3_7 t3 ref vtc tap_unit

* each comparator on a supply of its own, its copy and its tap through current probes
Vs1 vdd s1 0
Vs2 vdd s2 0
Vs3 vdd s3 0
Vm1 icp1 n1 0
Vm2 icp2 n2 0
Vm3 icp3 n3 0
Vt1 n1 t1 0
Vt2 n2 t2 0
Vt3 n3 t3 0
Xc1 s1 0 n1 b1 bn1 vcu vcd comparator_under_test
Xc2 s2 0 n2 b2 bn2 vcu vcd comparator_under_test
Xc3 s3 0 n3 b3 bn3 vcu vcd comparator_under_test

* copier4_core, written by fukara build from designs/folder4/sized.json; edit the sizing record, not this file
.subckt copier4_core vdd vcp gate fast icp1 icp2 icp3 ix
XMin_1 din gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMin_2 din gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMin_3 din gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMin_4 din gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XCin_1 fast vcp din vdd sg13_lv_pmos w=20u l=0.25u ng=4
XMcp1_1 dcp1 gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMcp1_2 dcp1 gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMcp1_3 dcp1 gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMcp1_4 dcp1 gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XCcp1_1 icp1 vcp dcp1 vdd sg13_lv_pmos w=20u l=0.25u ng=4
XMcp2_1 dcp2 gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMcp2_2 dcp2 gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMcp2_3 dcp2 gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMcp2_4 dcp2 gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XCcp2_1 icp2 vcp dcp2 vdd sg13_lv_pmos w=20u l=0.25u ng=4
XMcp3_1 dcp3 gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMcp3_2 dcp3 gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMcp3_3 dcp3 gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMcp3_4 dcp3 gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XCcp3_1 icp3 vcp dcp3 vdd sg13_lv_pmos w=20u l=0.25u ng=4
XMix_1 dix gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMix_2 dix gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMix_3 dix gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XMix_4 dix gate vdd vdd sg13_lv_pmos w=5.6u l=1.4u ng=2
XCix_1 ix vcp dix vdd sg13_lv_pmos w=20u l=0.25u ng=4
.ends copier4_core

* the comparator of designs/folder4/sized.json, written from the description of its circuit, not from the writer
.subckt comparator vdd vss in b bn
* feedback inverter with rc and cc from out1 back to in
XM1 out1 in vss vss sg13_lv_nmos w=0.29e-6 l=2e-6 ng=1
XM2 out1 in vdd vdd sg13_lv_pmos w=0.97e-6 l=1e-6 ng=1
XR1 in out1 vss rppd w=0.5e-6 l=351e-6
XC1 in out1 cap_cmim w=1.14e-6 l=1.14e-6

* second inverter of the same size
XM3 out2 out1 vss vss sg13_lv_nmos w=0.29e-6 l=2e-6 ng=1
XM4 out2 out1 vdd vdd sg13_lv_pmos w=0.97e-6 l=1e-6 ng=1

* output inverters
XM5 bn out2 vss vss sg13_lv_nmos w=0.15e-6 l=0.5e-6 ng=1
XM6 bn out2 vdd vdd sg13_lv_pmos w=0.3e-6 l=0.5e-6 ng=1
XM7 b bn vss vss sg13_lv_nmos w=0.15e-6 l=0.5e-6 ng=1
XM8 b bn vdd vdd sg13_lv_pmos w=0.3e-6 l=0.5e-6 ng=1

* sense inverters
XM9 sl in vss vss sg13_lv_nmos w=0.15e-6 l=2e-6 ng=1
XM10 sl in vdd vdd sg13_lv_pmos w=0.5e-6 l=2e-6 ng=1
XM11 sh in vss vss sg13_lv_nmos w=0.15e-6 l=2e-6 ng=1
XM12 sh in vdd vdd sg13_lv_pmos w=1e-6 l=1e-6 ng=1

* clamps; the pmos sits in its own nwell, tied to in
XM13 vdd sl in vss sg13_lv_nmos w=2e-6 l=0.13e-6 ng=1
XM14 vss sh in in sg13_lv_pmos w=4e-6 l=0.13e-6 ng=1
.ends comparator

* comparator with clamps biased from fixed gate voltages, the comparator study's second candidate, written
* by reading the first candidate's netlist and replacing its sense inverters with the gate pins vcu and vcd
.subckt comparator_fixed vdd vss in b bn vcu vcd
XNfirst_1 out1 in vss vss sg13_lv_nmos w=0.29u l=2u ng=1
XPfirst_1 out1 in vdd vdd sg13_lv_pmos w=0.97u l=1u ng=1
XRc in out1 vss rppd w=0.5u l=351u
XCc in out1 cap_cmim w=1.14u l=1.14u
XNsecond_1 out2 out1 vss vss sg13_lv_nmos w=0.29u l=2u ng=1
XPsecond_1 out2 out1 vdd vdd sg13_lv_pmos w=0.97u l=1u ng=1
XNbn_1 bn out2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XPbn_1 bn out2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XNb_1 b bn vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XPb_1 b bn vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XMup_1 vdd vcu in vss sg13_lv_nmos w=2u l=0.13u ng=1
XMdown_1 vss vcd in in sg13_lv_pmos w=4u l=0.13u ng=1
.ends comparator_fixed

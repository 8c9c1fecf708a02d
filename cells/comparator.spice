* comparator, written by fukara build from designs/folder4/sized.json; edit the sizing record, not this file
.subckt comparator vdd vss in b bn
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
XNlow_1 sl in vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XPlow_1 sl in vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1
XNhigh_1 sh in vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XPhigh_1 sh in vdd vdd sg13_lv_pmos w=1u l=1u ng=1
XMup_1 vdd sl in vss sg13_lv_nmos w=2u l=0.13u ng=1
XMdown_1 vss sh in in sg13_lv_pmos w=4u l=0.13u ng=1
.ends comparator

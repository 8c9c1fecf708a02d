* copier4_boost_ratio, written by fukara build from designs/folder4/sized.json; edit the sizing record, not this file
.subckt copier4_boost_ratio vdd vss gate fast iin vbn
XMin_1 fast vbn iin vss sg13_lv_nmos w=3.8u l=0.3u ng=1
XRg fast gate vss rppd w=0.5u l=33u
XKdown_1 gate gate fast vss sg13_lv_nmos w=1u l=0.13u ng=1
XKup_1 fast fast gate vss sg13_lv_nmos w=1u l=0.13u ng=1
XPg_1 ng gate vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XPg_2 ng gate vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XPg_3 ng gate vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XPg_4 ng gate vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XNg_1 ng ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNg_2 ng ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNg_3 ng ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNg_4 ng ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XPx_1 x fast vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XPx_2 x fast vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XPx_3 x fast vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XPx_4 x fast vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XNx_1 x ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNx_2 x ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNx_3 x ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNx_4 x ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNx_5 x ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XDx_1 x x vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMpd_1 pd x vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XEn_1 xb x vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XEp_1 xb x vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XSpd_1 pd xb gate vdd sg13_lv_pmos w=2u l=0.5u ng=1
XPf_1 nf fast vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XPf_2 nf fast vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XPf_3 nf fast vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XPf_4 nf fast vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XNf_1 nf nf vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNf_2 nf nf vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNf_3 nf nf vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNf_4 nf nf vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XPy_1 y gate vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XPy_2 y gate vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XPy_3 y gate vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XPy_4 y gate vdd vdd sg13_lv_pmos w=1.45u l=1.4u ng=1
XNy_1 y nf vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNy_2 y nf vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNy_3 y nf vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNy_4 y nf vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNy_5 y nf vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XDy_1 y y vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XMy_1 z y vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XDz_1 z z vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1
XMpu_1 pu z vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XBn_1 yb y vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XBp_1 yb y vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XCn_1 yen yb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XCp_1 yen yb vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XSpu_1 pu yen gate vss sg13_lv_nmos w=1u l=0.5u ng=1
.ends copier4_boost_ratio

* copier4_boost_offset, written by fukara build from designs/folder4/sized.json; edit the sizing record, not this file
.subckt copier4_boost_offset vdd vss gate fast iin vbn bias
XMin_1 fast vbn iin vss sg13_lv_nmos w=3.8u l=0.3u ng=1
XRg fast gate vss rppd w=0.5u l=59u
XKdown_1 gate gate fast vss sg13_lv_nmos w=1u l=0.13u ng=1
XKup_1 fast fast gate vss sg13_lv_nmos w=1u l=0.13u ng=1
XPg_1 ng gate vdd vdd sg13_lv_pmos w=0.5u l=1.4u ng=1
XPg_2 ng gate vdd vdd sg13_lv_pmos w=0.5u l=1.4u ng=1
XPg_3 ng gate vdd vdd sg13_lv_pmos w=0.5u l=1.4u ng=1
XPg_4 ng gate vdd vdd sg13_lv_pmos w=0.5u l=1.4u ng=1
XNg_1 ng ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNg_2 ng ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNg_3 ng ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNg_4 ng ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XPx_1 x fast vdd vdd sg13_lv_pmos w=0.5u l=1.4u ng=1
XPx_2 x fast vdd vdd sg13_lv_pmos w=0.5u l=1.4u ng=1
XPx_3 x fast vdd vdd sg13_lv_pmos w=0.5u l=1.4u ng=1
XPx_4 x fast vdd vdd sg13_lv_pmos w=0.5u l=1.4u ng=1
XNx_1 x ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNx_2 x ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNx_3 x ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XNx_4 x ng vss vss sg13_lv_nmos w=0.15u l=2u ng=1
XOb_1 bias bias vss vss sg13_lv_nmos w=0.3u l=4u ng=1
XOx_1 x bias vss vss sg13_lv_nmos w=0.3u l=4u ng=1
XDx_1 x x vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XLpd_1 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_2 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_3 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_4 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_5 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_6 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_7 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_8 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_9 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_10 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_11 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_12 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_13 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_14 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XLpd_15 pd bias pl vss sg13_lv_nmos w=0.3u l=4u ng=1
XMpd_1 pl x vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMpd_2 pl x vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMpd_3 pl x vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XMpd_4 pl x vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
XEn_1 xb x vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XEp_1 xb x vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
XSpd_1 pd xb gate vdd sg13_lv_pmos w=2u l=0.5u ng=1
.ends copier4_boost_offset

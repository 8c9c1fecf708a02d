* regulated input candidate, the netlist that the copier study's first attempt ran: a diode at the fast
* node senses the error current, and a copy of it is mirrored with a gain of 2 onto the copier's gate line
.subckt diode_stage vdd vss gate fast iin ibias vbn vcn vbx vcpu
XMin_1 fast vbn iin vss sg13_lv_nmos w=3.8u l=0.3u ng=1
XMsense_1 dsense fast vdd vdd sg13_lv_pmos w=0.8u l=0.4u ng=1
XMsense_2 dsense fast vdd vdd sg13_lv_pmos w=0.8u l=0.4u ng=1
XCsense_1 fast vbx dsense vdd sg13_lv_pmos w=1.85u l=0.2u ng=1
XCsense_2 fast vbx dsense vdd sg13_lv_pmos w=1.85u l=0.2u ng=1
XMcopy_1 dcopy fast vdd vdd sg13_lv_pmos w=0.8u l=0.4u ng=1
XCcopy_1 zin vbx dcopy vdd sg13_lv_pmos w=1.85u l=0.2u ng=1
XMmin_1 smin zin vss vss sg13_lv_nmos w=0.25u l=0.3u ng=1
XCmin_1 zin vcn smin vss sg13_lv_nmos w=0.9u l=0.3u ng=1
XMmout_1 smout zin vss vss sg13_lv_nmos w=0.25u l=0.3u ng=1
XMmout_2 smout zin vss vss sg13_lv_nmos w=0.25u l=0.3u ng=1
XMmout_3 smout zin vss vss sg13_lv_nmos w=0.25u l=0.3u ng=1
XMmout_4 smout zin vss vss sg13_lv_nmos w=0.25u l=0.3u ng=1
XCmout_1 gate vcn smout vss sg13_lv_nmos w=0.9u l=0.3u ng=1
XCmout_2 gate vcn smout vss sg13_lv_nmos w=0.9u l=0.3u ng=1
XCmout_3 gate vcn smout vss sg13_lv_nmos w=0.9u l=0.3u ng=1
XCmout_4 gate vcn smout vss sg13_lv_nmos w=0.9u l=0.3u ng=1
XMref sref ibias vss vss sg13_lv_nmos w=1.35u l=2u ng=1
XCref ibias vcn sref vss sg13_lv_nmos w=3.75u l=0.5u ng=1
XMsink ssink ibias vss vss sg13_lv_nmos w=1.35u l=2u ng=1
XCsink fast vcn ssink vss sg13_lv_nmos w=3.75u l=0.5u ng=1
XMpdsink spdsink ibias vss vss sg13_lv_nmos w=1.35u l=2u ng=1
XCpdsink vbp vcn spdsink vss sg13_lv_nmos w=3.75u l=0.5u ng=1
XMpd_1 spu_ref vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=1
XCpd_1 vbp vcpu spu_ref vdd sg13_lv_pmos w=3.05u l=0.5u ng=1
XMpu_1 spu vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=1
XMpu_2 spu vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=1
XCpu_1 gate vcpu spu vdd sg13_lv_pmos w=3.05u l=0.5u ng=1
XCpu_2 gate vcpu spu vdd sg13_lv_pmos w=3.05u l=0.5u ng=1
.ends diode_stage

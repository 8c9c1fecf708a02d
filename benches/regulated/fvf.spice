* regulated input candidate: a flipped voltage follower holds the fast node, and the current of its
* shunt device is copied and mirrored with a gain of 2 onto the copier's gate line
.subckt fvf_stage vdd vss gate fast iin ibias vbn vcn vbx vcpu
XMin_1 fast vbn iin vss sg13_lv_nmos w=3.8u l=0.3u ng=1

* follower from the fast node, with its gate at vss, and its cascoded sink
XMfollow_1 y vss fast vdd sg13_lv_pmos w=8u l=0.3u ng=1
XMysink sysink ibias vss vss sg13_lv_nmos w=4.05u l=2u ng=1
XCysink y vcn sysink vss sg13_lv_nmos w=3.75u l=0.5u ng=1

* shunt device into the fast node and its copy
XMshunt_1 fast y vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMcopy_1 zin y vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1

* gain of 2 onto the gate line
XMmin_1 smin zin vss vss sg13_lv_nmos w=0.9u l=0.3u ng=1
XCmin_1 zin vcn smin vss sg13_lv_nmos w=0.9u l=0.3u ng=1
XMmout_1 smout zin vss vss sg13_lv_nmos w=0.9u l=0.3u ng=1
XMmout_2 smout zin vss vss sg13_lv_nmos w=0.9u l=0.3u ng=1
XCmout_1 gate vcn smout vss sg13_lv_nmos w=0.9u l=0.3u ng=1
XCmout_2 gate vcn smout vss sg13_lv_nmos w=0.9u l=0.3u ng=1

* bias reference and the pull-up of two bias units
XMref sref ibias vss vss sg13_lv_nmos w=4.05u l=2u ng=1
XCref ibias vcn sref vss sg13_lv_nmos w=3.75u l=0.5u ng=1
XMpdsink spdsink ibias vss vss sg13_lv_nmos w=4.05u l=2u ng=1
XCpdsink vbp vcn spdsink vss sg13_lv_nmos w=3.75u l=0.5u ng=1
XMpd_1 spu_ref vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=1
XCpd_1 vbp vcpu spu_ref vdd sg13_lv_pmos w=3.05u l=0.5u ng=1
XMpu_1 spu vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=1
XMpu_2 spu vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=1
XCpu_1 gate vcpu spu vdd sg13_lv_pmos w=3.05u l=0.5u ng=1
XCpu_2 gate vcpu spu vdd sg13_lv_pmos w=3.05u l=0.5u ng=1
.ends fvf_stage

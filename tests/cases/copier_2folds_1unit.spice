* copier of a record with 2 folds and one unit per device, written by reading the circuit in the copier's
* design notes: each mirror device from vdd to its inner node with its gate on iin, each cascode from
* the inner node to its output with its gate on vcp, and the input cascode ending on iin
.subckt copier4 vdd vcp iin icp1 ix
Xmin din iin vdd vdd sg13_lv_pmos w=6.25u l=1u ng=2
Xmcp1 dcp1 iin vdd vdd sg13_lv_pmos w=6.25u l=1u ng=2
Xmix dix iin vdd vdd sg13_lv_pmos w=6.25u l=1u ng=2
Xcin iin vcp din vdd sg13_lv_pmos w=25u l=0.5u ng=4
Xccp1 icp1 vcp dcp1 vdd sg13_lv_pmos w=25u l=0.5u ng=4
Xcix ix vcp dix vdd sg13_lv_pmos w=25u l=0.5u ng=4
.ends copier4

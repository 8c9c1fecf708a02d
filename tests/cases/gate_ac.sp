gate capacitance of one sg13_lv_pmos, bulk at source, from the imaginary part of its gate source's ac current
.param length=1 vgs=0.6 vds=0.3 sense=-1
vg g 0 dc {sense*vgs} ac 1
vd d 0 {sense*vds}
xm d g 0 0 sg13_lv_pmos w=5u l={length*1e-6} ng=1
.control
ac lin 1 1meg 1meg
let cgg_ac_per_w_ff_um = 1e15 * abs(imag(i(vg))) / (2 * pi * 1e6) / 5
print cgg_ac_per_w_ff_um
.endc
.end

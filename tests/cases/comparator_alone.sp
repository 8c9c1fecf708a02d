comparator alone with an ideal current into in from -0.3 uA to 0.3 uA in 1 nA steps, and a diode-connected copy of its first inverter
.include comparator.spice
.include first_inverter.spice
Vdd vdd 0 {vdd}
Iin 0 in dc 0
Xdut vdd 0 in b bn comparator
Vcopy vcopy 0 {vdd}
Xcopy vcopy 0 trip first_inverter
.control
op
let trip_v = v(trip)
let trip_ua = -1e6 * i(vcopy)
print trip_v trip_ua

dc iin -0.3u 0.3u 1n
wrdata sweep.txt v(xdut.out1) v(b)
.endc
.end

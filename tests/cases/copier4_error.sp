copier4 output minus input current at 4, 8, 12 and 20 uA plus a 2 uA keep-alive, the copies at vdd / 2 and ix 80 mV above
.include copier4.spice
Vdd vdd 0 {vdd}
Vcp vcp 0 {vdd-0.72}
Vin iin isrc 0
Ika isrc 0 2u
Isig isrc 0 0
Vc1 icp1 0 {vdd/2}
Vc2 icp2 0 {vdd/2}
Vc3 icp3 0 {vdd/2}
Vix ix 0 {vdd/2+0.08}
Xdut vdd vcp iin icp1 icp2 icp3 ix copier4
.control
foreach signal 4 8 12 20
  alter isig dc = {$signal}u
  op
  let ix_err = 1e6 * (i(vix) - i(vin))
  let cp_err = 1e6 * (i(vc3) - i(vin))
  let copier_vsd_mv = 1000 * (v(vdd) - v(xdut.dcp3))
  echo "ix_err_{$signal}u_ua = $&ix_err"
  echo "cp_err_{$signal}u_ua = $&cp_err"
  echo "copier_vsd_{$signal}u_mv = $&copier_vsd_mv"
end
.endc
.end

copier4 cell bench: mirror error, headroom and step settling with an ideal input, keep-alive and cascode bias
.param ika=2u
Vdd vdd 0 {vdd}
Vcp vcp 0 {vdd-0.72}
Vin iin isrc 0
Ika isrc 0 {ika}
Isig isrc 0 dc 0 pulse(0 20u 20n 100p 100p 200n 1u)
Vc1 icp1 0 {vdd/2}
Vc2 icp2 0 {vdd/2}
Vc3 icp3 0 {vdd/2}
Vix ix 0 {vdd/2+0.08}
Xdut vdd vcp iin icp1 icp2 icp3 ix copier4
.control
* mirror error at 0, 4, 8, 12, 16 and 20 uA
dc isig 0 20u 4u
let eix = 1e6*(i(vix) - i(vin))
let ec1 = 1e6*(i(vc1) - i(vin))
let ec2 = 1e6*(i(vc2) - i(vin))
let ec3 = 1e6*(i(vc3) - i(vin))
let ix_err_4u_ua = eix[1]
let ix_err_8u_ua = eix[2]
let ix_err_12u_ua = eix[3]
let ix_err_20u_ua = eix[5]
let cp1_err_4u_ua = ec1[1]
let cp1_err_8u_ua = ec1[2]
let cp1_err_12u_ua = ec1[3]
let cp1_err_20u_ua = ec1[5]
let cp2_err_4u_ua = ec2[1]
let cp2_err_8u_ua = ec2[2]
let cp2_err_12u_ua = ec2[3]
let cp2_err_20u_ua = ec2[5]
let cp3_err_4u_ua = ec3[1]
let cp3_err_8u_ua = ec3[2]
let cp3_err_12u_ua = ec3[3]
let cp3_err_20u_ua = ec3[5]
print ix_err_4u_ua ix_err_8u_ua ix_err_12u_ua ix_err_20u_ua
print cp1_err_4u_ua cp1_err_8u_ua cp1_err_12u_ua cp1_err_20u_ua
print cp2_err_4u_ua cp2_err_8u_ua cp2_err_12u_ua cp2_err_20u_ua
print cp3_err_4u_ua cp3_err_8u_ua cp3_err_12u_ua cp3_err_20u_ua

* headroom of the IX stack at 20 uA
alter isig dc = 20u
dc vix 0.54 0.66 0.04
let eout = 1e6*(i(vix) - i(vin))
let ix_err_out540_ua = eout[0]
let ix_err_out580_ua = eout[1]
let ix_err_out620_ua = eout[2]
let ix_err_out660_ua = eout[3]
print ix_err_out540_ua ix_err_out580_ua ix_err_out620_ua ix_err_out660_ua
foreach vout 0.54 0.58 0.62 0.66
  alter vix dc = $vout
  op
  echo "headroom $vout"
  show n : vds vdss
end
alter isig dc = 0
alter vix dc = 0.62

* steps at three keep-alive currents
foreach ka 0 2u 4u
  alterparam ika = $ka
  reset
  tran 0.1n 420.2n 0 0.2n
  wrdata step_ka{$ka}.txt i(vin) i(vix)
end
.endc
.end

* Centre frequency and Q

.include cells/galpilot.sp
.include benches/fixture.sp

.param code=4

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vd vd 0 dc 0 ac 1
Vtest test 0 0
xdut vdd vddd 0 inp inn vcmi out tout code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp galpilot
xfix vdd vddd 0 vd test inp inn vcmi outl toutl code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp fixture code={code}
Vout out outl 0
Vtout tout toutl 0

* save the measured nodes only
.save i(vout) v(xdut.xcore.z2) v(xdut.z1)

.control
set num_threads=1
foreach c 0 4 15
  alterparam code=$c
  reset
  op
  ac dec 100 1e4 1e8

  * f0 as the geometric mean of the -3 dB points of the load current
  unlet gmax flo fhi ph
  let g = mag(i(vout))
  wrdata ac_code{$c}.txt g
  meas ac gmax max g
  let g3 = gmax/sqrt(2)
  meas ac flo when g=g3 rise=1
  meas ac fhi when g=g3 fall=1
  let f0 = sqrt(flo*fhi)
  let q = f0/(fhi-flo)
  let f0mhz = f0/1e6
  let gain = gmax*1e6
  echo "f0_code{$c}_mhz = $&f0mhz"
  echo "q_code{$c} = $&q"
  echo "gain_code{$c}_us = $&gain"

  * excess phase of the second integrator at f0
  let h = v(xdut.xcore.z2)/v(xdut.z1)
  let hph = 180/pi*cph(h)
  meas ac ph find hph at=f0
  let excess = ph+90
  echo "excess_code{$c}_deg = $&excess"
end
.endc

.end

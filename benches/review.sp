* Design review cases

.include cells/galpilot.sp
.include benches/fixture.sp

.param code=4 rsource=1k iload=0

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vd vd 0 dc 0 ac 1
Vtest test 0 0
xdut vdd vddd 0 inp inn vcmi out tout code0 code1 code2 code3 testpin galpilot
xfix vdd vddd 0 vd test fixp fixn vcmi outl toutl code0 code1 code2 code3 testpin fixture code={code}
Vout out outl 0
Vtout tout toutl 0

* own driving stage with ideal source resistors; the fixture's stays unused
Ecm cm 0 vcmi 0 1
Ep sp cm vd 0 0.5
En sn cm vd 0 -0.5
Rp sp inp {max(rsource, 1m)}
Rn sn inn {max(rsource, 1m)}
Iload vcmi 0 {iload}

.control
set num_threads=1

* f0, Q and gain at source resistances of 0, 1 and 2 kOhm and with 0.1 uA from VCMI
foreach case 1 2 3 4
  if $case eq 1
    alterparam rsource=0
  end
  if $case eq 2
    alterparam rsource=1k
  end
  if $case eq 3
    alterparam rsource=2k
  end
  if $case eq 4
    alterparam rsource=1k
    alterparam iload=0.1u
  end
  reset
  op
  ac dec 100 1e5 1e7
  unlet gmax flo fhi
  let g = mag(i(vout))
  meas ac gmax max g
  let g3 = gmax/sqrt(2)
  meas ac flo when g=g3 rise=1
  meas ac fhi when g=g3 fall=1
  let f0 = sqrt(flo*fhi)/1e6
  let q = f0*1e6/(fhi-flo)
  let gdb = db(gmax)
  echo "case{$case}_f0_mhz = $&f0"
  echo "case{$case}_q = $&q"
  echo "case{$case}_gain_db = $&gdb"
end

* port emitter currents at code 15
alterparam rsource=1k
alterparam iload=0
alterparam code=15
reset
op
let ie_p1 = -@q.xdut.xcore.x1.xqp.qnpn13g2[ie]*1e6
let ie_n1 = -@q.xdut.xcore.x1.xqn.qnpn13g2[ie]*1e6
let ie_p2 = -@q.xdut.xcore.x2.xqp.qnpn13g2[ie]*1e6
let ie_n2 = -@q.xdut.xcore.x2.xqn.qnpn13g2[ie]*1e6
echo "code15_ie_p1_ua = $&ie_p1"
echo "code15_ie_n1_ua = $&ie_n1"
echo "code15_ie_p2_ua = $&ie_p2"
echo "code15_ie_n2_ua = $&ie_n2"
.endc

.end

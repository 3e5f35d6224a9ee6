* Idle supply current at code 4

.include cells/galpilot.sp
.include benches/fixture.sp

.param code=4

Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})
Vd vd 0 0
Vtest test 0 0
xdut vdd vddd 0 inp inn vcmi out tout code0 code1 code2 code3 testpin galpilot
xfix vdd vddd 0 vd test inp inn vcmi outl toutl code0 code1 code2 code3 testpin fixture code={code}
Vout out outl 0
Vtout tout toutl 0

* save the measured nodes only
.save i(vdd) i(vddd)

.control
set num_threads=1

* power up and average once settled
* vddd also feeds the fixture's input buffers, whose leakage is counted too
tran 20n 100u 0 5n uic
meas tran ianalog avg i(vdd) from=80u to=100u
meas tran idigital avg i(vddd) from=80u to=100u
let idd_ua = -(ianalog+idigital)*1e6
let iddd_ua = -idigital*1e6
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"
.endc

.end

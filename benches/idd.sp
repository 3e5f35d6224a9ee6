* Idle supply current at code 4, with the calibration off and on

.include cells/galpilot.sp
.include benches/fixture.sp

.param code=4

Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})
Vd vd 0 0
Vtest test 0 0
xdut vdd vddd 0 inp inn vcmi out tout code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp galpilot
xfix vdd vddd 0 vd test inp inn vcmi outl toutl code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp fixture code={code} calat=100u
Vout out outl 0
Vtout tout toutl 0

* save the measured nodes only
.save i(vdd) i(vddd)

.control
set num_threads=1

* power up and average once settled, then raise CALEN at 100 us
* vddd also feeds the fixture's input buffers, whose leakage is counted too
tran 20n 120u 0 5n uic
meas tran ianalog avg i(vdd) from=80u to=100u
meas tran idigital avg i(vddd) from=80u to=100u
let idd_ua = -(ianalog+idigital)*1e6
let iddd_ua = -idigital*1e6
echo "idd_ua = $&idd_ua"
echo "iddd_ua = $&iddd_ua"

* calibration on from 100 us at code 4, averaged well after the 128 clocks (5.1 us) that galcal allows it
meas tran ianalogc avg i(vdd) from=110u to=120u
meas tran idigitalc avg i(vddd) from=110u to=120u
let idd_cal_ua = -(ianalogc+idigitalc)*1e6
let idd_cal_extra_ua = idd_cal_ua-idd_ua
echo "idd_cal_ua = $&idd_cal_ua"
echo "idd_cal_extra_ua = $&idd_cal_extra_ua"
.endc

.end

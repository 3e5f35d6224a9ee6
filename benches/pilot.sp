* Pilot tone from power-up

.include cells/galpilot.sp
.include benches/fixture.sp

.param code=4

Vdd vdd 0 pwl(0 0 10u {vdd})
Vddd vddd 0 pwl(0 0 10u {vddd})
Vlow vd v1 dc 0 sin(0 3m 0.1meg)
Vpilot v1 v2 dc 0 sin(0 3m 1meg)
Vhigh v2 0 dc 0 sin(0 3m 10meg)
Vtest test 0 0
xdut vdd vddd 0 inp inn vcmi out tout code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp galpilot
xfix vdd vddd 0 vd test inp inn vcmi outl toutl code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp fixture code={code}
Vout out outl 0
Vtout tout toutl 0

* save the measured nodes only
.save i(vout)

.control
set num_threads=1
set wr_singlescale

* power up with the three tones on, keep the last 20 us
tran 1n 50u 30u 2n uic
linearize i(vout)
let iload = i(vout)
wrdata pilot_wave.txt iload
let f_low_hz = 0.1e6
let f_pilot_hz = 1e6
let f_high_hz = 10e6
let window_s = 20u
print f_low_hz f_pilot_hz f_high_hz window_s > pilot.txt
.endc

.end

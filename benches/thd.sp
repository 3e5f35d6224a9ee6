* Distortion of a 10 mV tone at f0

.include cells/galpilot.sp
.include benches/fixture.sp

.param code=4 amp=10m ftone=1meg

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vd vd 0 dc 0 ac 1 sin(0 {amp} {ftone})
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

* find f0 from the load current
op
ac dec 100 1e5 1e7
let g = mag(i(vout))
meas ac gmax max g
let g3 = gmax/sqrt(2)
meas ac flo when g=g3 rise=1
meas ac fhi when g=g3 fall=1
let f0 = sqrt(flo*fhi)
let f0mhz = f0/1e6
echo "f_tone_mhz = $&f0mhz"
set ftone = "$&f0"

* run ten periods of the tone and keep the last four and a little more
alterparam ftone=$ftone
reset
let period = 1/$ftone
let tstop = 10*period
let tstep = period/400
let tstart = 5.9*period
tran $&tstep $&tstop $&tstart $&tstep
linearize i(vout)
let iload = i(vout)
wrdata thd_wave.txt iload
let cycles = 4
let f_tone_hz = $ftone
print f_tone_hz cycles > thd.txt
.endc

.end

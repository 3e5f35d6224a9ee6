* Dynamic range at code 4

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

* dr_db is the peak input amplitude at -40 dB THD over the RMS input-referred
* noise from 0.1 to 10 MHz. The RMS-over-RMS figure is 3 dB lower.

* save the measured nodes only
* A noise analysis runs only when its spectrum and total are both saved.
.save i(vout) inoise_spectrum inoise_total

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
set ftone = "$&f0"

* integrate the input-referred noise at the load
noise v(outl) vd dec 50 1e5 1e7
setplot noise2
let noise_v = inoise_total
set noisev = "$&noise_v"

* one tone at f0 for each amplitude, the last four of ten periods kept, and a little more
set amps = ( 10m 15m 20m 25m 30m 40m )
let count = 6
let f_tone_hz = $ftone
let cycles = 4
let noise_v = $noisev
print f_tone_hz cycles noise_v count > dr.txt
foreach k 1 2 3 4 5 6
  alterparam amp=$amps[$k]
  alterparam ftone=$ftone
  reset
  let period = 1/$ftone
  let tstop = 10*period
  let tstep = period/400
  let tstart = 5.9*period
  tran $&tstep $&tstop $&tstart $&tstep
  linearize i(vout)
  let iload = i(vout)
  wrdata dr_wave_{$k}.txt iload
  let amp_{$k}_v = $amps[$k]
  print amp_{$k}_v >> dr.txt
end
.endc

.end

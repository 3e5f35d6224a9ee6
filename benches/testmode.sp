* Test-mode ringing

.include cells/galpilot.sp
.include benches/fixture.sp

.param code=4 tedge=4u ctout=1
.csparam code={code} tedge={tedge} testhigh={vddd} ctout={ctout}

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vd vd 0 dc 0 ac 1
Vtest test 0 dc 0 pwl(0 0 {tedge} 0 {tedge+1n} {vddd})
xdut vdd vddd 0 inp inn vcmi out tout code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp galpilot
xfix vdd vddd 0 vd test inp inn vcmi outl toutl code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp fixture code={code} ctout={ctout}
Vout out outl 0
Vtout tout toutl 0

* save the measured nodes only
* A noise analysis runs only when its spectrum and total are both saved.
.save i(vout) v(toutl) onoise_spectrum onoise_total

.control
set num_threads=1
set wr_singlescale

* find f0 and Q from the load current with TEST low
op
ac dec 100 1e5 1e7
let g = mag(i(vout))
meas ac gmax max g
let g3 = gmax/sqrt(2)
meas ac flo when g=g3 rise=1
meas ac fhi when g=g3 fall=1
let f0_ac_mhz = sqrt(flo*fhi)/1e6
let q_ac = sqrt(flo*fhi)/(fhi-flo)
let period_s = 6e-6/(2+code)
let load_tau_s = 20e3*ctout*1e-12
echo "f0_ac_mhz = $&f0_ac_mhz"
echo "q_ac = $&q_ac"
print f0_ac_mhz q_ac period_s load_tau_s > testmode.txt

* step into z1 at the TEST edge, record three nominal periods of TOUT
let tstop = tedge + 3*period_s
let tstart = tedge - 0.1u
tran 1n $&tstop $&tstart 1n
let v0 = v(toutl)[0]
set vbefore = "$&v0"
linearize v(toutl)
let tshift = time - tedge
let vtout = v(toutl) - $vbefore
setscale tshift
wrdata tout.txt vtout

* noise at TOUT with TEST held high
alter @vtest[dc] = $&testhigh
noise v(toutl) vd dec 20 1k 1g
setplot previous
wrdata tout_noise.txt onoise_spectrum
.endc

.end

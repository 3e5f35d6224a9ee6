* Design review cases

.include cells/galpilot.sp
.include benches/fixture.sp

.param code=4 iload=0

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vd vd 0 dc 0 ac 1
Vtest test 0 0
xdut vdd vddd 0 inp inn vcmi out tout code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp galpilot
xfix vdd vddd 0 vd test fixp fixn vcmi outl toutl code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp fixture code={code}
Vout out outl 0
Vtout tout toutl 0

* source resistance changed around the fixture's 1 kOhm: a bypass across it
* for none, an ideal resistor in series for 2 kOhm, 1 Ohm standing for nothing
Rbp xfix.sp fixp 1e12
Rbn xfix.sn fixn 1e12
Rp fixp inp 1
Rn fixn inn 1
Iload vcmi 0 {iload}

* save the measured nodes only
* A noise analysis runs only when its spectrum and total are both saved.
.save i(vout) onoise_spectrum onoise_total

.control
set num_threads=1

* f0, Q and gain at source resistances of 0, 1 and 2 kOhm and with 0.1 uA from VCMI
* The cases change elements in place, so each operating point starts from the last.
foreach case 1 2 3 4
  if $case eq 1
    alter rbp = 1
    alter rbn = 1
  end
  if $case eq 2
    alter rbp = 1e12
    alter rbn = 1e12
  end
  if $case eq 3
    alter rp = 1k
    alter rn = 1k
  end
  if $case eq 4
    alter rp = 1
    alter rn = 1
    alter iload dc = 0.1u
  end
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

* noise of the TOUT load with TEST low, over the band of the test-mode records
noise v(toutl) vd dec 20 1k 500meg
let tout_load_noise_uv = onoise_total*1e6
echo "tout_load_noise_uv = $&tout_load_noise_uv"
.endc

.end

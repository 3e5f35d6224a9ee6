* Trim search of the calibration at code 4, and f0 at code 4 at the trim found

.include cells/galpilot.sp
.include benches/fixture.sp

.param code=4 trim=0 cal=0

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vd vd 0 dc 0 ac 1
Vtest test 0 0
xdut vdd vddd 0 inp inn vcmi out tout code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp galpilot
xfix vdd vddd 0 vd test inp inn vcmi outl toutl code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen frst fint fchp calcmp fixture
+ code={code} trim={trim} cal={cal}
Vout out outl 0
Vtout tout toutl 0

* galcal's bit cycle on its 25 MHz clock, 40 clocks from the rise of CALRST
* CALRST for 4 clocks, CALINT for 32 with CALCHP high for the 16 between the first 8 and
* the last 8, and 4 clocks of waiting. Each trial's transient starts from the operating
* point with CALEN high at its trim, and its cycle one clock in.
.param tcal=40n
Vrst arst 0 pulse(0 {vddd} {tcal} 0.2n 0.2n 160n 1600n)
Vint aint 0 pulse(0 {vddd} {tcal+160n} 0.2n 0.2n 1280n 1600n)
Vchp achp 0 pulse(0 {vddd} {tcal+480n} 0.2n 0.2n 640n 1600n)
Xbrst calrst arst vddd 0 sg13g2_buf_1
Xbint calint aint vddd 0 sg13g2_buf_1
Xbchp calchp achp vddd 0 sg13g2_buf_1

* save the measured nodes only
.save i(vout) v(calcmp) v(vddd)

.control
set num_threads=1
* rshunt, 1 pA at 1 V on every node, lets the operating point with CALEN high converge at
* the slow corner. trtol 1, seven times tighter than the default on the local truncation
* error, takes shorter steps into the edges of CALINT and of the strobe delay, where a trial
* or two of a search stopped with "timestep too small" at the default; 26 single trials at
* the three corners ran through with it. reset builds the circuit again, so the options
* are given again after each reset.
option noinit rshunt=1e12 trtol=1

* The trim and CALEN are parameters of the fixture's buffers, set by alterparam and reset;
* the run keeps its mismatch draw across them. Every analysis opens a new plot, so the
* search keeps its state in shell variables.

* f0 at code 4 untrimmed, calibration off
op
ac dec 100 1e4 1e8
unlet gmax flo fhi
let g = mag(i(vout))
meas ac gmax max g
let g3 = gmax/sqrt(2)
meas ac flo when g=g3 rise=1
meas ac fhi when g=g3 fall=1
let f0u = sqrt(flo*fhi)/1e6
set f0_uncal = "$&f0u"
rusage time

* successive approximation on u = t + 128, from the top bit down
* Each trial is one short transient from the operating point with CALEN high at the trial's
* trim, as galcal's first trial starts after its settling: CALRST from 40 ns for 4 clocks,
* CALINT for 32, and the decision, read 2 ns before the next rise of CALRST, where galcal's
* flip-flops have taken CALCMP. galcal's later trials follow back to back, and the first
* reset from the operating point leaves C_R a few mV below their start, so galcal ends
* several trim steps above this search. A high CALCMP (gm/C above the balance) clears the
* trial bit. The first trial, u = 128, is t = 0. The transients keep the sign-off's reltol
* of 1e-4: at 1e-3 more of them stopped with "timestep too small" where CALINT falls or the
* latch fires.
set u = 0
set trialv = 128
set decisions = 0
foreach w 64 32 16 8 4 2 1 0
  let t = $trialv - 128
  alterparam trim = $&t
  alterparam cal = 1
  reset
  option noinit rshunt=1e12 trtol=1
  tran 2n 1.638u 0 20n
  * a decision counts only where the transient reached its end
  let tend = time[length(time)-1]
  if tend > 1.6379e-6
    let cmp = v(calcmp)[length(v(calcmp))-1]
    let vhalf = v(vddd)[length(v(vddd))-1]/2
    let count = $decisions+1
    set decisions = "$&count"
    echo "trial at u $trialv, CALCMP $&cmp V"
    if cmp < vhalf
      set u = $trialv
    end
  end
  destroy all
  let trial = $u+$w
  set trialv = "$&trial"
end

rusage time

* f0 at code 4 at the trim found, calibration off
let code_found = $u - 128
set trim_found = "$&code_found"
alterparam trim = $trim_found
alterparam cal = 0
reset
option noinit rshunt=1e12 trtol=1
op
ac dec 100 1e4 1e8
unlet gmax flo fhi
let g = mag(i(vout))
meas ac gmax max g
let g3 = gmax/sqrt(2)
meas ac flo when g=g3 rise=1
meas ac fhi when g=g3 fall=1
let f0_cal_mhz = sqrt(flo*fhi)/1e6
let cal_err_code4_pct = 100*abs(f0_cal_mhz-1.0)/1.0

* every decision must have been read, or no figure is printed
if $decisions = 8
  echo "trim_code = $trim_found"
  echo "f0_uncal_mhz = $f0_uncal"
  echo "f0_cal_mhz = $&f0_cal_mhz"
  echo "cal_err_code4_pct = $&cal_err_code4_pct"
else
  echo "error: $decisions of 8 decisions read"
end
.endc

.end

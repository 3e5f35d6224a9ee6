* Tail current against the trim code

.include cells/galpilot.sp

* bias and dac alone at code 4, the string copy off
Vdd vdd 0 {vdd}
xbias vdd 0 iub is1 is2 vbp vref vcc vcp vcn vcmi ir vdd bias
Viu iub iu 0
xdac vdd 0 iu b0 b0b b1 b1b b2 b2b b3 b3b t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b
+ en ib13 ib23 isp isn itr vgd vcp dac

* code 4, CALEN low
Vb0 b0 0 0
Vb0b b0b 0 {vdd}
Vb1 b1 0 0
Vb1b b1b 0 {vdd}
Vb2 b2 0 {vdd}
Vb2b b2b 0 0
Vb3 b3 0 0
Vb3b b3b 0 {vdd}
Ven en 0 0

* sink drains
* Each sink's drain follows the sum diode's drain dd, so that M is the dac's own ratio at
* every corner. In the whole circuit the tails' drains sit 0.07 V either side of dd at the
* corners (ib13 at 0.369, 0.442 and 0.535 V at slow, tt and fast), which moves every
* tail alike and which the calibration takes in.
E13 h13 0 xdac.dd 0 1
V13 ib13 h13 0
E23 ib23 0 xdac.dd 0 1
Esp isp 0 xdac.dd 0 1
Esn isn 0 xdac.dd 0 1
Etr itr 0 xdac.dd 0 1

* trim rails from the offset-binary code u = t + 128
* One dc sweep of u takes each code from the last, in half codes. At a half code every
* rail that changes is low, so each segment that changes is off for that point, as from
* a non-overlapping driver, and each code starts from the solution of the last.
.func bit(x, w) {floor(floor(x)/w) - 2*floor(floor(x)/(2*w))}
.func hi(x, w) {bit(x + 0.25, w)*bit(x + 0.75, w)}
.func lo(x, w) {(1 - bit(x + 0.25, w))*(1 - bit(x + 0.75, w))}
Vu u 0 0
Bt0 t0 0 V={vdd}*hi(v(u), 1)
Bt0b t0b 0 V={vdd}*lo(v(u), 1)
Bt1 t1 0 V={vdd}*hi(v(u), 2)
Bt1b t1b 0 V={vdd}*lo(v(u), 2)
Bt2 t2 0 V={vdd}*hi(v(u), 4)
Bt2b t2b 0 V={vdd}*lo(v(u), 4)
Bt3 t3 0 V={vdd}*hi(v(u), 8)
Bt3b t3b 0 V={vdd}*lo(v(u), 8)
Bt4 t4 0 V={vdd}*hi(v(u), 16)
Bt4b t4b 0 V={vdd}*lo(v(u), 16)
Bt5 t5 0 V={vdd}*hi(v(u), 32)
Bt5b t5b 0 V={vdd}*lo(v(u), 32)
Bt6 t6 0 V={vdd}*hi(v(u), 64)
Bt6b t6b 0 V={vdd}*lo(v(u), 64)
Bt7 t7 0 V={vdd}*lo(v(u), 128)
Bt7b t7b 0 V={vdd}*hi(v(u), 128)

* The drain of a segment whose switch is off floats, held by leakage alone, and so do the
* inner nodes of its series stack. 100 GOhm to ground fixes them.
.option rshunt=1e11

* save the measured currents only
.save i(viu) i(v13)

.control
set num_threads=1

* a failed sweep leaves ok at 0 in a plot of its own
setplot new
let ok = 0
dc vu 0 255 0.5
let ok = length(i(v13)) eq 511

if ok eq 1
  * M at the whole codes, t from -128 up
  let mall = i(v13)/(12*i(viu))
  let tv = vector(256) - 128
  let m = 0*tv
  let k = 0
  repeat 256
    let m[k] = mall[2*k]
    let k = k + 1
  end
  let m0err = 100*abs(m[128] - 1)
  let mlow = m[0]
  let mhigh = m[255]

  * steps from each code to the next, the largest where M lies between 0.66 and 1.72
  let ma = m[0,254]
  let mb = m[1,255]
  let step = 100*(mb - ma)/ma
  let inside = (ma ge 0.66) and (ma le 1.72)
  let stepmax = vecmax(step*inside - 1e3*(1 - inside))
  let reversals = mean(mb le ma)*length(ma)
  echo "m0_err_pct = $&m0err"
  echo "m_low = $&mlow"
  echo "m_high = $&mhigh"
  echo "step_max_pct = $&stepmax"
  echo "trim_reversals = $&reversals"

  * M against t for the datasheet
  setscale tv
  wrdata trim_m.txt m
else
  echo "m0_err_pct = failed"
  echo "m_low = failed"
  echo "m_high = failed"
  echo "step_max_pct = failed"
  echo "trim_reversals = failed"
end
.endc

.end

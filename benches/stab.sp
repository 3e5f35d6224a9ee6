* Bias loop phase margin

.include cells/galpilot.sp
.include benches/fixture.sp

.param code=4

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vd vd 0 0
Vtest test 0 0
xdut vdd vddd 0 inp inn vcmi out tout code0 code1 code2 code3 testpin galpilot
xfix vdd vddd 0 vd test inp inn vcmi outl toutl code0 code1 code2 code3 testpin fixture code={code}
Vout out outl 0
Vtout tout toutl 0

* loop break at the gate of the drive transistor
* The cell's drive transistor is scaled off below and this copy, sized from it, takes its place.
* Its gate reaches the amplifier output through 1 MH for DC and the test signal through 1 F.
XMbreak xdut.xbias.pgate gate 0 0 sg13_hv_nmos w=1u l=1u
Lbreak xdut.xbias.amp gate 1e6
Cbreak gate inject 1
Vinject inject 0 dc 0 ac 1

* VT ln 8 at the run's temperature
Bvt vtln8 0 V = 8.617333e-5*(temper+273.15)*ln(8)

.control
set num_threads=1
let w = @n.xdut.xbias.xmdrive.nsg13_hv_nmos[w]
let l = @n.xdut.xbias.xmdrive.nsg13_hv_nmos[l]
alter @n.xmbreak.nsg13_hv_nmos[w] = w
alter @n.xmbreak.nsg13_hv_nmos[l] = l
alter @n.xdut.xbias.xmdrive.nsg13_hv_nmos[mult] = 1e-9
op
* a dead core (PTAT drop far from VT ln 8) gives no margin
let drop = v(xdut.xbias.core8) - v(xdut.xbias.diode8)
let ratio = drop/v(vtln8)
set ratio = "$&ratio"
ac dec 50 10 1g
let loop = -v(xdut.xbias.amp)/v(gate)
let mag = db(loop)
let phase = 180/pi*cph(loop)
* crossover between the last point above 0 dB and the next; the gain falls once
let k = floor(mean(mag gt 0)*length(mag) + 0.5)
let pm = 0
if k > 0
  let a = mag[k-1]/(mag[k-1] - mag[k])
  let lag = phase[k-1] + a*(phase[k] - phase[k-1])
  let fc = frequency[k-1] + a*(frequency[k] - frequency[k-1])
  let pm = 180 + lag
  let dc = mag[0]
  echo "loop gain $&dc dB at 10 Hz, crossover at $&fc Hz"
end
if abs($ratio - 1) > 0.1
  echo "operating point does not conduct"
  let pm = 0
end
echo "pm_deg = $&pm"
.endc
.end

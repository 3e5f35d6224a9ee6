* Bias loop phase margins

.include cells/galpilot.sp
.include benches/fixture.sp

.param code=4

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vd vd 0 0
Vtest test 0 0
xdut vdd vddd 0 inp inn vcmi out tout code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp galpilot
xfix vdd vddd 0 vd test inp inn vcmi outl toutl code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp fixture code={code}
Vout out outl 0
Vtout tout toutl 0

* loop break at the gate of the drive transistor
* The cell's drive transistor is scaled off below and this copy, sized from it, takes its place.
* A series voltage source into its gate injects the test signal. A break of 1 MH and 1 F
* left the operating point with no solution at some crossings.
XMbreak xdut.xbias.pgate gate 0 0 sg13_hv_nmos w=1u l=1u
Vinject gate xdut.xbias.amp dc 0 ac 1

* loop break at the gate of the vbp follower, the same way
XMfbreak vdd fgate xdut.vbp 0 sg13_hv_nmos w=1u l=1u
Vfinject fgate xdut.vcc dc 0 ac 0

* VT ln 8 at the run's temperature
Bvt vtln8 0 V = 8.617333e-5*(temper+273.15)*ln(8)

* save the measured nodes only
.save v(vtln8) v(xdut.xbias.core8) v(xdut.xbias.diode8) v(xdut.xbias.emitter)
+ v(gate) v(xdut.xbias.amp) v(fgate) v(xdut.vcc)

.control
set num_threads=1
let w = @n.xdut.xbias.xmdrive.nsg13_hv_nmos[w]
let l = @n.xdut.xbias.xmdrive.nsg13_hv_nmos[l]
alter @n.xmbreak.nsg13_hv_nmos[w] = w
alter @n.xmbreak.nsg13_hv_nmos[l] = l
alter @n.xdut.xbias.xmdrive.nsg13_hv_nmos[mult] = 1e-9
let w = @n.xdut.xbias.xmf.nsg13_hv_nmos[w]
let l = @n.xdut.xbias.xmf.nsg13_hv_nmos[l]
alter @n.xmfbreak.nsg13_hv_nmos[w] = w
alter @n.xmfbreak.nsg13_hv_nmos[l] = l
alter @n.xdut.xbias.xmf.nsg13_hv_nmos[mult] = 1e-9
op
* a dead core (PTAT drop far from VT ln 8) gives no margin
let drop = v(xdut.xbias.core8) - v(xdut.xbias.diode8)
let ratio = drop/v(vtln8)
set ratio = "$&ratio"
* a vbp line whose npn carries no current gives no margin either
let vre = v(xdut.xbias.emitter)
set vre = "$&vre"

* the PTAT loop first, then the vbp line loop, each injected alone
foreach index 1 2
  if $index eq 2
    alter @vinject[acmag] = 0
    alter @vfinject[acmag] = 1
  end
  ac dec 50 10 1g
  if $index eq 1
    let loop = -v(xdut.xbias.amp)/v(gate)
  else
    let loop = -v(xdut.vcc)/v(fgate)
  end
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
    echo "loop $index gain $&dc dB at 10 Hz, crossover at $&fc Hz"
  end
  if $index eq 1
    if abs($ratio - 1) > 0.1
      echo "operating point does not conduct"
      let pm = 0
    end
    echo "pm_deg = $&pm"
  else
    if $vre < 0.2
      echo "vbp line npn does not conduct"
      let pm = 0
    end
    echo "vbp_pm_deg = $&pm"
  end
end
.endc
.end

* Bias start-up

.include cells/galpilot.sp
.include benches/fixture.sp

.param ramp_us=10 code=4
.csparam ramp = {ramp_us*1u}
.csparam tstop = {ramp_us*1u + 100u}
.csparam tmax = {min(ramp_us*0.5n, 10n)}

* supplies ramped together from zero
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
Vddd vddd 0 dc {vddd} pwl(0 0 {ramp_us*1u} {vddd})
Vd vd 0 0
Vtest test 0 0
xdut vdd vddd 0 inp inn vcmi out tout code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp galpilot
xfix vdd vddd 0 vd test inp inn vcmi outl toutl code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp fixture code={code}
Vout out outl 0
Vtout tout toutl 0


* VT ln 8 at the run's temperature
Bvt vtln8 0 V = 8.617333e-5*(temper+273.15)*ln(8)

* save the measured nodes only
.save v(vtln8) v(xdut.xbias.core8) v(xdut.xbias.diode8)
+ v(xdut.xcore.x1_cp) v(xdut.xcore.x1_cn) v(xdut.xcore.x1_ca) v(xdut.xcore.x1_cb)
+ v(xdut.xcore.x2_cp) v(xdut.xcore.x2_cn) v(xdut.xcore.x2_ca) v(xdut.xcore.x2_cb)
+ v(inp) v(inn) v(xdut.ib13) v(xdut.ib23) v(xdut.isp) v(xdut.isn)
+ v(xdut.xbias.core1) v(xdut.xbias.collector) v(xdut.xbias.emitter)
+ v(xdut.xbias.replica) v(vcmi) v(xdut.vbp)

.control
set num_threads=1
* Steps stay under 5 ns through a 10 us ramp and 10 ns through a slow one:
* longer ones stall the HBT models while the integrators slew up from zero, or
* while a level shifter flips as vddd passes its threshold during a 1 ms ramp.
tran 0.1u $&tstop 0 $&tmax

* The target is the model's PTAT drop, which lies 1.6 to 3.4 percent above VT ln 8
* over the corners, so a window of 5 percent about 1.025 VT ln 8 holds every conducting
* core and no dead one. The deck runs no operating point, because a dead bias leaves
* the solver without one and the run would then give no figure at all.
let target = 1.025*v(vtln8)[0]
let lo = 0.95*target
let hi = 1.05*target
let drop = v(xdut.xbias.core8) - v(xdut.xbias.diode8)
let outside = (drop lt lo) + (drop gt hi)
let tlast = vecmax(time*outside)
let n = length(drop)
let startup = 1e6
if outside[n-1] eq 0
  let startup = (tlast - ramp)/1u
  if startup < 0
    let startup = 0
  end
end
echo "startup_us = $&startup"

* largest collector-emitter voltage of every npn through the power-up
* The core is simulated as its flat extracted netlist, where x1/cp is the net x1_cp, and
* signoff renames such probes only for a cell that the deck instantiates itself.
let vce = vector(12)
let vce[0] = vecmax(v(xdut.xcore.x1_cp) - v(inp))
let vce[1] = vecmax(v(xdut.xcore.x1_cn) - v(inn))
let vce[2] = vecmax(v(xdut.xcore.x1_ca) - v(xdut.ib13))
let vce[3] = vecmax(v(xdut.xcore.x1_cb) - v(xdut.ib13))
let vce[4] = vecmax(v(xdut.xcore.x2_cp) - v(xdut.isp))
let vce[5] = vecmax(v(xdut.xcore.x2_cn) - v(xdut.isn))
let vce[6] = vecmax(v(xdut.xcore.x2_ca) - v(xdut.ib23))
let vce[7] = vecmax(v(xdut.xcore.x2_cb) - v(xdut.ib23))
let vce[8] = vecmax(v(xdut.xbias.core1))
let vce[9] = vecmax(v(xdut.xbias.diode8))
let vce[10] = vecmax(v(xdut.xbias.collector) - v(xdut.xbias.emitter))
let vce[11] = vecmax(v(xdut.xbias.replica) - v(vcmi))
let vce_max_v = vecmax(vce)
echo "vce_max_v = $&vce_max_v"

* largest reverse emitter-base voltage of the ports
let veb = vector(4)
let veb[0] = vecmax(v(inp) - v(xdut.vbp))
let veb[1] = vecmax(v(inn) - v(xdut.vbp))
let veb[2] = vecmax(v(xdut.isp) - v(xdut.vbp))
let veb[3] = vecmax(v(xdut.isn) - v(xdut.vbp))
let veb_max_v = vecmax(veb)
echo "veb_max_v = $&veb_max_v"
.endc
.end

* Centre frequency under input DC offset

.include cells/galpilot.sp
.include benches/fixture.sp

.param code=0 offset=0

Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vd vd 0 dc {offset} ac 1
Vtest test 0 0
xdut vdd vddd 0 inp inn vcmi out tout code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp galpilot
xfix vdd vddd 0 vd test inp inn vcmi outl toutl code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp fixture code={code}
Vout out outl 0
Vtout tout toutl 0

* The pin table allows 2 mV of differential DC at the input. f0 is found at
* codes 0 and 1 with none and with 2 mV of either sign, and the largest move
* is printed.

* save the measured nodes only
.save i(vout)

.control
set num_threads=1
set worst = 0
foreach c 0 1
  foreach v 0 2m -2m
    alterparam code=$c
    alterparam offset=$v
    reset
    op
    ac dec 100 1e4 1e7
    unlet gmax flo fhi
    let g = mag(i(vout))
    meas ac gmax max g
    let g3 = gmax/sqrt(2)
    meas ac flo when g=g3 rise=1
    meas ac fhi when g=g3 fall=1
    let f0 = sqrt(flo*fhi)
    set label = plus
    if $v < 0
      set label = minus
    end
    if $v eq 0
      set reference = "$&f0"
      set label = none
    end
    let f0mhz = f0/1e6
    echo "f0_code{$c}_offset_{$label}_mhz = $&f0mhz"

    * keep the largest move from the zero-offset f0
    let shift = 100*abs(f0-$reference)/$reference
    let larger = (shift+$worst+abs(shift-$worst))/2
    set worst = "$&larger"
  end
end
echo "f0_shift_pct = $worst"
.endc

.end

* Core centre frequency and Q

.include cells/core.sp

Vdd vdd 0 {vdd}

* bias lines at code 4, from the bias generator's operating point at the typical corner
* vcp follows the supply as the bias generator's does, the others stay within 40 mV over the corners.
Vbp vbp 0 1.16
Vref vref 0 1.155
Vcc vcc 0 2.05
Vcp vcp 0 {vdd-1.38}
Vcn vcn 0 1.22

* currents of the bias generator and the dac at code 4
* They are PTAT as on the chip, with the resistor held at its typical value.
Bib13 ib13 0 i = 24u*(temper+273.15)/300.15
Bib23 ib23 0 i = 6u*(temper+273.15)/300.15
Bisp isp 0 i = 4.8u*(temper+273.15)/300.15
Bisn isn 0 i = 4.8u*(temper+273.15)/300.15
Bis1 vdd is1 i = 2u*(temper+273.15)/300.15
Bis2 vdd is2 i = 1u*(temper+273.15)/300.15

* differential input current into the ports, output into mid-supply
Iinp 0 inp dc 0 ac 0.5
Iinn 0 inn dc 0 ac 0.5 180
Vmid mid 0 {vdd/2}
Vout iout mid 0

xcore vdd 0 inp inn z1 iout ib13 ib23 isp isn is1 is2 vbp vref vcc vcp vcn core

* save the measured nodes only
.save i(vout)

.control
set num_threads=1
op
ac dec 100 1e4 1e8

* f0 as the geometric mean of the -3 dB points of the output current
let g = mag(i(vout))
meas ac gmax max g
let g3 = gmax/sqrt(2)
meas ac flo when g=g3 rise=1
meas ac fhi when g=g3 fall=1
let f0 = sqrt(flo*fhi)
let q = f0/(fhi-flo)
let f0mhz = f0/1e6
echo "f0_mhz = $&f0mhz"
echo "q = $&q"
.endc

.end

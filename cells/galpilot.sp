* galpilot top level

.include bias.sp
.include dac.sp
.include core.sp
.include testblk.sp
.include lshift.sp

.subckt galpilot vdd vddd vss inp inn vcmi out tout code0 code1 code2 code3 test

* control inputs
xls0 vdd vddd vss code0 b0 b0b lshift
xls1 vdd vddd vss code1 b1 b1b lshift
xls2 vdd vddd vss code2 b2 b2b lshift
xls3 vdd vddd vss code3 b3 b3b lshift
xls4 vdd vddd vss test t tb lshift

* bias and tuning
xbias vdd vss iu is1 is2 vbp vref vcc vcp vcn vcmi bias
xdac vdd vss iu b0 b0b b1 b1b b2 b2b b3 b3b ib13 ib23 isp isn vgd vcp dac

* filter
xcore vdd vss inp inn z1 iout ib13 ib23 isp isn is1 is2 vbp vref vcc vcp vcn core

* test mode and output steering
xtest vdd vss iout out tout z1 t tb vgd vcn testblk

* estimated wire loads between blocks
* The core is drawn and extracted, so only the wiring outside it is estimated here.
XWz1 z1 vss cparasitic c=20f
XWisp isp vss cparasitic c=20f
XWisn isn vss cparasitic c=20f
XWinp inp vss cparasitic c=20f
XWinn inn vss cparasitic c=20f
XWout iout vss cparasitic c=30f

.ends galpilot

* galpilot top level

.include bias.sp
.include dac.sp
.include core.sp
.include testblk.sp
.include lshift.sp
.include calrep.sp

.subckt galpilot vdd vddd vss inp inn vcmi out tout code0 code1 code2 code3 test
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp

* control inputs
xls0 vdd vddd vss code0 b0 b0b lshift
xls1 vdd vddd vss code1 b1 b1b lshift
xls2 vdd vddd vss code2 b2 b2b lshift
xls3 vdd vddd vss code3 b3 b3b lshift
xls4 vdd vddd vss test t tb lshift

* calibration inputs
* All low at power-up, so an uncalibrated part keeps t = 0 and calrep stays off.
xls5 vdd vddd vss trim0 t0 t0b lshift
xls6 vdd vddd vss trim1 t1 t1b lshift
xls7 vdd vddd vss trim2 t2 t2b lshift
xls8 vdd vddd vss trim3 t3 t3b lshift
xls9 vdd vddd vss trim4 t4 t4b lshift
xls10 vdd vddd vss trim5 t5 t5b lshift
xls11 vdd vddd vss trim6 t6 t6b lshift
xls12 vdd vddd vss trim7 t7 t7b lshift
xls13 vdd vddd vss calen cen cenb lshift
xls14 vdd vddd vss calrst crst crstb lshift
xls15 vdd vddd vss calint cint cintb lshift
xls16 vdd vddd vss calchp cchp cchpb lshift

* bias and tuning
xbias vdd vss iu is1 is2 vbp vref vcc vcp vcn vcmi ir cenb bias
xdac vdd vss iu b0 b0b b1 b1b b2 b2b b3 b3b t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b
+ cen ib13 ib23 isp isn itr vgd vcp dac

* calibration replica
xcal vdd vddd vss itr ir cen cenb crst crstb cint cintb cchp cchpb calcmp calrep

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
XWitr itr vss cparasitic c=20f
XWir ir vss cparasitic c=20f

.ends galpilot

* Filter core

.include cccdta1.sp
.include cccdta2.sp

.subckt core vdd vss inp inn z1 iout ib13 ib23 isp isn is1 is2 vbp vref vcc vcp vcn

* integrators
x1 vdd vss inp inn z1 vref z1 isp isn iout ib13 is1 vbp vcc vcp vcn cccdta1
x2 vdd vss isp isn z2 vref z1 ib23 is2 vbp vcc vcp vcn cccdta2

* C1, 32 units in common centroid, sized to centre f0 at 0.96 MHz at code 4
XC1u00 z1 vss cap_cmim w=28u l=28u
XC1u01 z1 vss cap_cmim w=28u l=28u
XC1u02 z1 vss cap_cmim w=28u l=28u
XC1u03 z1 vss cap_cmim w=28u l=28u
XC1u04 z1 vss cap_cmim w=28u l=28u
XC1u05 z1 vss cap_cmim w=28u l=28u
XC1u06 z1 vss cap_cmim w=28u l=28u
XC1u07 z1 vss cap_cmim w=28u l=28u
XC1u08 z1 vss cap_cmim w=28u l=28u
XC1u09 z1 vss cap_cmim w=28u l=28u
XC1u10 z1 vss cap_cmim w=28u l=28u
XC1u11 z1 vss cap_cmim w=28u l=28u
XC1u12 z1 vss cap_cmim w=28u l=28u
XC1u13 z1 vss cap_cmim w=28u l=28u
XC1u14 z1 vss cap_cmim w=28u l=28u
XC1u15 z1 vss cap_cmim w=28u l=28u
XC1u16 z1 vss cap_cmim w=28u l=28u
XC1u17 z1 vss cap_cmim w=28u l=28u
XC1u18 z1 vss cap_cmim w=28u l=28u
XC1u19 z1 vss cap_cmim w=28u l=28u
XC1u20 z1 vss cap_cmim w=28u l=28u
XC1u21 z1 vss cap_cmim w=28u l=28u
XC1u22 z1 vss cap_cmim w=28u l=28u
XC1u23 z1 vss cap_cmim w=28u l=28u
XC1u24 z1 vss cap_cmim w=28u l=28u
XC1u25 z1 vss cap_cmim w=28u l=28u
XC1u26 z1 vss cap_cmim w=28u l=28u
XC1u27 z1 vss cap_cmim w=28u l=28u
XC1u28 z1 vss cap_cmim w=28u l=28u
XC1u29 z1 vss cap_cmim w=28u l=28u
XC1u30 z1 vss cap_cmim w=28u l=28u
XC1u31 z1 vss cap_cmim w=28u l=28u

* C2, 16 units
XC2u00 z2 vss cap_cmim w=28u l=28u
XC2u01 z2 vss cap_cmim w=28u l=28u
XC2u02 z2 vss cap_cmim w=28u l=28u
XC2u03 z2 vss cap_cmim w=28u l=28u
XC2u04 z2 vss cap_cmim w=28u l=28u
XC2u05 z2 vss cap_cmim w=28u l=28u
XC2u06 z2 vss cap_cmim w=28u l=28u
XC2u07 z2 vss cap_cmim w=28u l=28u
XC2u08 z2 vss cap_cmim w=28u l=28u
XC2u09 z2 vss cap_cmim w=28u l=28u
XC2u10 z2 vss cap_cmim w=28u l=28u
XC2u11 z2 vss cap_cmim w=28u l=28u
XC2u12 z2 vss cap_cmim w=28u l=28u
XC2u13 z2 vss cap_cmim w=28u l=28u
XC2u14 z2 vss cap_cmim w=28u l=28u
XC2u15 z2 vss cap_cmim w=28u l=28u

.ends core

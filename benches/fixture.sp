* Bench fixture

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Drives galpilot as a chip would: a differential stage whose common mode senses VCMI,
* 1 kOhm source resistors, CODE and TEST from standard-cell buffers on vddd, and the
* pad loads of OUT and TOUT at outl and toutl, ctout pF on TOUT. The bench puts its current
* sense between.
.subckt fixture vdd vddd vss vd test inp inn vcmi outl toutl code0 code1 code2 code3 testpin code=4 ctout=1

* driving stage, common mode taken from vcmi
Ecm cm vss vcmi vss 1
Ep sp cm vd vss 0.5
En sn cm vd vss -0.5
XRsp sp inp vss rppd w=2u l=7.47u b=0                  ; 1 kOhm
XRsn sn inn vss rppd w=2u l=7.47u b=0
XCcm vcmi vss cap_cmim w=81.6u l=81.6u                 ; 10 pF

* code and test buffers
Vc0 a0 vss {vddd*(floor(code/1)-2*floor(code/2))}
Vc1 a1 vss {vddd*(floor(code/2)-2*floor(code/4))}
Vc2 a2 vss {vddd*(floor(code/4)-2*floor(code/8))}
Vc3 a3 vss {vddd*(floor(code/8)-2*floor(code/16))}
Xb0 code0 a0 vddd vss sg13g2_buf_1
Xb1 code1 a1 vddd vss sg13g2_buf_1
Xb2 code2 a2 vddd vss sg13g2_buf_1
Xb3 code3 a3 vddd vss sg13g2_buf_1
Xbt testpin test vddd vss sg13g2_buf_1

* pad loads to mid-supply
Vmid mid vss {vdd/2}
XRout outl mid vss rppd w=1u l=77.7u b=0               ; 20 kOhm
XCout outl vss cap_cmim w=25.8u l=25.8u                ; 1 pF
XRtout toutl mid vss rppd w=1u l=77.7u b=0
XCtout toutl vss cap_cmim w={25.8u*sqrt(ctout)} l={25.8u*sqrt(ctout)}

.ends fixture

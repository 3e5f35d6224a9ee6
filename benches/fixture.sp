* Bench fixture

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Drives galpilot as a chip would: a differential stage whose common mode senses VCMI,
* 1 kOhm source resistors, CODE, TEST and the calibration inputs from standard-cell buffers
* on vddd, one standard-cell input on CALCMP, and the pad loads of OUT and TOUT at outl and
* toutl, ctout pF on TOUT. The bench puts its current sense between. trim is the two's-complement
* trim code t, cal the level of CALEN at the start and calat the time at which it rises (after
* any bench's end by default). CALRST, CALINT and CALCHP stay low.
.subckt fixture vdd vddd vss vd test inp inn vcmi outl toutl code0 code1 code2 code3 testpin
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 calen calrst calint calchp calcmp
+ code=4 ctout=1 trim=0 cal=0 calat=1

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

* calibration buffers
.param u={trim-256*floor(trim/256)}
Vt0 at0 vss {vddd*(floor(u/1)-2*floor(u/2))}
Vt1 at1 vss {vddd*(floor(u/2)-2*floor(u/4))}
Vt2 at2 vss {vddd*(floor(u/4)-2*floor(u/8))}
Vt3 at3 vss {vddd*(floor(u/8)-2*floor(u/16))}
Vt4 at4 vss {vddd*(floor(u/16)-2*floor(u/32))}
Vt5 at5 vss {vddd*(floor(u/32)-2*floor(u/64))}
Vt6 at6 vss {vddd*(floor(u/64)-2*floor(u/128))}
Vt7 at7 vss {vddd*(floor(u/128)-2*floor(u/256))}
Vcen acen vss pwl(0 {vddd*cal} {calat} {vddd*cal} {calat+1n} {vddd})
Xbt0 trim0 at0 vddd vss sg13g2_buf_1
Xbt1 trim1 at1 vddd vss sg13g2_buf_1
Xbt2 trim2 at2 vddd vss sg13g2_buf_1
Xbt3 trim3 at3 vddd vss sg13g2_buf_1
Xbt4 trim4 at4 vddd vss sg13g2_buf_1
Xbt5 trim5 at5 vddd vss sg13g2_buf_1
Xbt6 trim6 at6 vddd vss sg13g2_buf_1
Xbt7 trim7 at7 vddd vss sg13g2_buf_1
Xbcen calen acen vddd vss sg13g2_buf_1
Xbrst calrst vss vddd vss sg13g2_buf_1
Xbint calint vss vddd vss sg13g2_buf_1
Xbchp calchp vss vddd vss sg13g2_buf_1
Xbcmp cmpload calcmp vddd vss sg13g2_buf_1

* pad loads to mid-supply
Vmid mid vss {vdd/2}
XRout outl mid vss rppd w=1u l=77.7u b=0               ; 20 kOhm
XCout outl vss cap_cmim w=25.8u l=25.8u                ; 1 pF
XRtout toutl mid vss rppd w=1u l=77.7u b=0
XCtout toutl vss cap_cmim w={25.8u*sqrt(ctout)} l={25.8u*sqrt(ctout)}

.ends fixture

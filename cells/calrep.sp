* Calibration replica

.subckt calrep vdd vddd vss itr ir en enb rst rstb int intb chp chpb cmp

* level stack on ir
* The follower below copies e, the replica's source, to vo: a VGS and a PTAT drop
* above vss, which keeps the pair's emitters 0.38 V or more above vss at every corner.
XMg  ir ir e vss sg13_hv_nmos w=26u l=1u              ; replica of XMf at 1 uA
XRx  e vbn vss rppd w=0.5u l=99u b=15                 ; 0.83 MOhm, PTAT part of vo
XMd  vbn vbn vss vss sg13_hv_nmos w=2u l=2u           ; 1 uA, unit of the sinks
XCg  ir vss cap_cmim w=14u l=14u                      ; 0.3 pF
XMgo ir enb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMbo vbn enb vss vss sg13_hv_nmos w=0.5u l=0.45u

* string top
* vo is C_R's start level. Its 2.2 uA carry the string alone, so that vo and the
* string's current do not move with the replica's output.
XMf  vdd ir vo vss sg13_hv_nmos w=72u l=1u            ; 2.2 uA, weak inversion for the most gm
XMvo vo enb vss vss sg13_hv_nmos w=0.5u l=0.45u          ; string and its taps at vss while CALEN is low

* dump
* Outside the window the replica's output goes to vd, which a diode on vo and a
* follower of the same density hold within a few mV of vo. The follower has its own
* gate because its steps, on ir, took 0.5 us to settle.
XPx  gx vbp vdd vdd sg13_hv_pmos w=1u l=4u            ; 0.25 uA
XMx  gx gx vo vss sg13_hv_nmos w=7u l=1u
XMfd vdd gx vd vss sg13_hv_nmos w=28u l=1u            ; 1 uA with the typical dump
XMdb vd vbn vss vss sg13_hv_nmos w=0.5u l=2u          ; 0.25 uA keeps it on
XMxo gx enb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMvd vd enb vss vss sg13_hv_nmos w=0.5u l=0.45u

* PMOS bias line
XMbl vbp vbn vss vss sg13_hv_nmos w=0.5u l=3u         ; 0.25 uA
XPbl vbp vbp vdd vdd sg13_hv_pmos w=1u l=4u
XPbo vbp en vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XCbp vbp vdd cap_cmim w=10u l=10u                     ; 0.15 pF, up within 1 us of en

* rppd string
* Every unit is w=1u l=14.5u, 3.8 kOhm, its own instance, so that each draws its
* own mismatch. V_in is 4 groups of 8 units in parallel, half a unit. V_ref is the
* 42 units, a half and a quarter between vo and vref, so V_ref/V_in = 85.5 is a
* ratio of units. The knob is the count of units above vref: the fractions on either
* side of it can move across, and a unit is 2.3 percent of the balance, an eighth 0.3.
* At 84.75 the search of the cal_mismatch bench at tt ended on trim 9, 0.78 percent
* under 1.000 MHz, so the balance lay between the f0 of trims 9 and 10, 0.992 and
* 1.001 MHz. Three eighths more, 0.89 percent, put it between 1.001 and 1.010 MHz, which
* held the aim of half a step (0.43 percent) above 1.000 MHz on that bench. With galcal
* the search ends above the aim at every corner.
XRr01 vo r01 vss rppd w=1u l=14.5u b=0
XRr02 r01 r02 vss rppd w=1u l=14.5u b=0
XRr03 r02 r03 vss rppd w=1u l=14.5u b=0
XRr04 r03 r04 vss rppd w=1u l=14.5u b=0
XRr05 r04 r05 vss rppd w=1u l=14.5u b=0
XRr06 r05 r06 vss rppd w=1u l=14.5u b=0
XRr07 r06 r07 vss rppd w=1u l=14.5u b=0
XRr08 r07 r08 vss rppd w=1u l=14.5u b=0
XRr09 r08 r09 vss rppd w=1u l=14.5u b=0
XRr10 r09 r10 vss rppd w=1u l=14.5u b=0
XRr11 r10 r11 vss rppd w=1u l=14.5u b=0
XRr12 r11 r12 vss rppd w=1u l=14.5u b=0
XRr13 r12 r13 vss rppd w=1u l=14.5u b=0
XRr14 r13 r14 vss rppd w=1u l=14.5u b=0
XRr15 r14 r15 vss rppd w=1u l=14.5u b=0
XRr16 r15 r16 vss rppd w=1u l=14.5u b=0
XRr17 r16 r17 vss rppd w=1u l=14.5u b=0
XRr18 r17 r18 vss rppd w=1u l=14.5u b=0
XRr19 r18 r19 vss rppd w=1u l=14.5u b=0
XRr20 r19 r20 vss rppd w=1u l=14.5u b=0
XRr21 r20 r21 vss rppd w=1u l=14.5u b=0
XRr22 r21 r22 vss rppd w=1u l=14.5u b=0
XRr23 r22 r23 vss rppd w=1u l=14.5u b=0
XRr24 r23 r24 vss rppd w=1u l=14.5u b=0
XRr25 r24 r25 vss rppd w=1u l=14.5u b=0
XRr26 r25 r26 vss rppd w=1u l=14.5u b=0
XRr27 r26 r27 vss rppd w=1u l=14.5u b=0
XRr28 r27 r28 vss rppd w=1u l=14.5u b=0
XRr29 r28 r29 vss rppd w=1u l=14.5u b=0
XRr30 r29 r30 vss rppd w=1u l=14.5u b=0
XRr31 r30 r31 vss rppd w=1u l=14.5u b=0
XRr32 r31 r32 vss rppd w=1u l=14.5u b=0
XRr33 r32 r33 vss rppd w=1u l=14.5u b=0
XRr34 r33 r34 vss rppd w=1u l=14.5u b=0
XRr35 r34 r35 vss rppd w=1u l=14.5u b=0
XRr36 r35 r36 vss rppd w=1u l=14.5u b=0
XRr37 r36 r37 vss rppd w=1u l=14.5u b=0
XRr38 r37 r38 vss rppd w=1u l=14.5u b=0
XRr39 r38 r39 vss rppd w=1u l=14.5u b=0
XRr40 r39 r40 vss rppd w=1u l=14.5u b=0
XRr41 r40 r41 vss rppd w=1u l=14.5u b=0
XRr42 r41 r42 vss rppd w=1u l=14.5u b=0
XRq1 r42 rq vss rppd w=1u l=14.5u b=0                 ; half unit
XRq2 r42 rq vss rppd w=1u l=14.5u b=0
XRe1 rq vref vss rppd w=1u l=14.5u b=0                ; quarter unit
XRe2 rq vref vss rppd w=1u l=14.5u b=0
XRe3 rq vref vss rppd w=1u l=14.5u b=0
XRe4 rq vref vss rppd w=1u l=14.5u b=0
XRh1 vref rh vss rppd w=1u l=14.5u b=0                ; half unit
XRh2 vref rh vss rppd w=1u l=14.5u b=0
XRl1 rh va vss rppd w=0.5u l=42u b=1                  ; 44 kOhm, va 0.45 V below vo
* V_in, 8 units in parallel in each of 4 groups
XRi01 va i1 vss rppd w=1u l=14.5u b=0
XRi02 va i1 vss rppd w=1u l=14.5u b=0
XRi03 va i1 vss rppd w=1u l=14.5u b=0
XRi04 va i1 vss rppd w=1u l=14.5u b=0
XRi05 va i1 vss rppd w=1u l=14.5u b=0
XRi06 va i1 vss rppd w=1u l=14.5u b=0
XRi07 va i1 vss rppd w=1u l=14.5u b=0
XRi08 va i1 vss rppd w=1u l=14.5u b=0
XRi09 i1 i2 vss rppd w=1u l=14.5u b=0
XRi10 i1 i2 vss rppd w=1u l=14.5u b=0
XRi11 i1 i2 vss rppd w=1u l=14.5u b=0
XRi12 i1 i2 vss rppd w=1u l=14.5u b=0
XRi13 i1 i2 vss rppd w=1u l=14.5u b=0
XRi14 i1 i2 vss rppd w=1u l=14.5u b=0
XRi15 i1 i2 vss rppd w=1u l=14.5u b=0
XRi16 i1 i2 vss rppd w=1u l=14.5u b=0
XRi17 i2 i3 vss rppd w=1u l=14.5u b=0
XRi18 i2 i3 vss rppd w=1u l=14.5u b=0
XRi19 i2 i3 vss rppd w=1u l=14.5u b=0
XRi20 i2 i3 vss rppd w=1u l=14.5u b=0
XRi21 i2 i3 vss rppd w=1u l=14.5u b=0
XRi22 i2 i3 vss rppd w=1u l=14.5u b=0
XRi23 i2 i3 vss rppd w=1u l=14.5u b=0
XRi24 i2 i3 vss rppd w=1u l=14.5u b=0
XRi25 i3 vb vss rppd w=1u l=14.5u b=0
XRi26 i3 vb vss rppd w=1u l=14.5u b=0
XRi27 i3 vb vss rppd w=1u l=14.5u b=0
XRi28 i3 vb vss rppd w=1u l=14.5u b=0
XRi29 i3 vb vss rppd w=1u l=14.5u b=0
XRi30 i3 vb vss rppd w=1u l=14.5u b=0
XRi31 i3 vb vss rppd w=1u l=14.5u b=0
XRi32 i3 vb vss rppd w=1u l=14.5u b=0
XRl2 vb vt vss rppd w=0.5u l=51u b=1                  ; 53 kOhm, bases 0.11 V above vt
* string bottom
* A diode, not a sink, so that a step of the replica cascode's current on vt leaves
* the string's current alone.
XMs  vt vt vss vss sg13_hv_nmos w=1.5u l=4u           ; 2.45 uA at 0.97 V

* collector level
* The cascodes' gate line is a replica cascode standing on vt, so the collectors sit
* near vt at every corner, 0.15 V below the bases and 0.25 V below vref.
XPr  vcg vbp vdd vdd sg13_hv_pmos w=1u l=4u           ; 0.25 uA
XMr  vcg vcg vt vss sg13_hv_nmos w=1.5u l=1u          ; density of XNd and XNo
XMro vcg enb vss vss sg13_hv_nmos w=0.5u l=0.45u

* input chopper
* chp low puts va on side a, chp high puts it on side b.
XSia ba chpb va vss sg13_hv_nmos w=4u l=0.45u          ; 1 kOhm, the bases swap within 1 ns
XSib ba chp vb vss sg13_hv_nmos w=4u l=0.45u
XSja bb chpb vb vss sg13_hv_nmos w=4u l=0.45u
XSjb bb chp va vss sg13_hv_nmos w=4u l=0.45u

* replica pair, 16 a side
* Written in the order of a 4 by 8 common-centroid placement, rows a b b a a b b a and
* b a a b b a a b mirrored top to bottom. The kit draws a 10 percent area mismatch per
* instance, which 16 a side bring to 0.28 percent of chopping residue at 3 sigma.
XQ11 ca ba itr vss npn13G2 Nx=1 selft=0
XQ12 cb bb itr vss npn13G2 Nx=1 selft=0
XQ13 cb bb itr vss npn13G2 Nx=1 selft=0
XQ14 ca ba itr vss npn13G2 Nx=1 selft=0
XQ15 ca ba itr vss npn13G2 Nx=1 selft=0
XQ16 cb bb itr vss npn13G2 Nx=1 selft=0
XQ17 cb bb itr vss npn13G2 Nx=1 selft=0
XQ18 ca ba itr vss npn13G2 Nx=1 selft=0
XQ21 cb bb itr vss npn13G2 Nx=1 selft=0
XQ22 ca ba itr vss npn13G2 Nx=1 selft=0
XQ23 ca ba itr vss npn13G2 Nx=1 selft=0
XQ24 cb bb itr vss npn13G2 Nx=1 selft=0
XQ25 cb bb itr vss npn13G2 Nx=1 selft=0
XQ26 ca ba itr vss npn13G2 Nx=1 selft=0
XQ27 ca ba itr vss npn13G2 Nx=1 selft=0
XQ28 cb bb itr vss npn13G2 Nx=1 selft=0
XQ31 cb bb itr vss npn13G2 Nx=1 selft=0
XQ32 ca ba itr vss npn13G2 Nx=1 selft=0
XQ33 ca ba itr vss npn13G2 Nx=1 selft=0
XQ34 cb bb itr vss npn13G2 Nx=1 selft=0
XQ35 cb bb itr vss npn13G2 Nx=1 selft=0
XQ36 ca ba itr vss npn13G2 Nx=1 selft=0
XQ37 ca ba itr vss npn13G2 Nx=1 selft=0
XQ38 cb bb itr vss npn13G2 Nx=1 selft=0
XQ41 ca ba itr vss npn13G2 Nx=1 selft=0
XQ42 cb bb itr vss npn13G2 Nx=1 selft=0
XQ43 cb bb itr vss npn13G2 Nx=1 selft=0
XQ44 ca ba itr vss npn13G2 Nx=1 selft=0
XQ45 ca ba itr vss npn13G2 Nx=1 selft=0
XQ46 cb bb itr vss npn13G2 Nx=1 selft=0
XQ47 cb bb itr vss npn13G2 Nx=1 selft=0
XQ48 ca ba itr vss npn13G2 Nx=1 selft=0

* output chopper
* The larger collector goes to the output branch: side a while chp is low.
XSca ca chpb co vss sg13_hv_nmos w=2u l=0.45u          ; small drop, the collectors barely move
XScb ca chp cd vss sg13_hv_nmos w=2u l=0.45u
XSda cb chpb cd vss sg13_hv_nmos w=2u l=0.45u
XSdb cb chp co vss sg13_hv_nmos w=2u l=0.45u

* collector cascodes
XNd  k vcg cd vss sg13_hv_nmos w=24u l=1u            ; 4 uA, weak inversion: both collectors alike
XNo  ob vcg co vss sg13_hv_nmos w=24u l=1u

* output mirror
* Self-biased cascode: the diode branch's resistor puts the cascode gates below the
* mirror gates. The two mirror devices change roles with the chopper, at their drains,
* where both branches sit at the same level.
XPa  sa h vdd vdd sg13_hv_pmos w=4u l=4u             ; 4 uA
XPb  sb h vdd vdd sg13_hv_pmos w=4u l=4u
XSpa sa chp sd vdd sg13_hv_pmos w=0.3u l=0.45u        ; small charge on sd and so
XSpb sa chpb so vdd sg13_hv_pmos w=0.3u l=0.45u
XSqa sb chpb sd vdd sg13_hv_pmos w=0.3u l=0.45u
XSqb sb chp so vdd sg13_hv_pmos w=0.3u l=0.45u
XPd  h k sd vdd sg13_hv_pmos w=8u l=2u              ; large, their mismatch is not chopped
XPo  ob k so vdd sg13_hv_pmos w=8u l=2u
XRsb h k vss rppd w=0.5u l=107u b=1                  ; 110 kOhm, 0.45 V keeps XPa and XPb saturated
XPho h en vdd vdd sg13_hv_pmos w=0.5u l=0.45u           ; mirror off and defined while CALEN is low
XPua sa en vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XPub sb en vdd vdd sg13_hv_pmos w=0.5u l=0.45u

* integrate and dump
* gi and gd never overlap: driven straight from the level shifter's int and intb, the
* two switches were on together while int fell, and vd, 0.4 V above C_R, put 30 to
* 40 mV onto it at the end of every window.
XNg1 gi intb vss vss sg13_hv_nmos w=0.5u l=0.45u      ; gi = NOR(intb, gd)
XNg2 gi gd vss vss sg13_hv_nmos w=0.5u l=0.45u
XPg1 pg intb vdd vdd sg13_hv_pmos w=1u l=0.45u
XPg2 gi gd pg vdd sg13_hv_pmos w=1u l=0.45u
XNh1 gd int vss vss sg13_hv_nmos w=0.5u l=0.45u       ; gd = NOR(int, gi)
XNh2 gd gi vss vss sg13_hv_nmos w=0.5u l=0.45u
XPh1 ph int vdd vdd sg13_hv_pmos w=1u l=0.45u
XPh2 gd gi ph vdd sg13_hv_pmos w=1u l=0.45u
XSoi ob gi cr vss sg13_hv_nmos w=0.5u l=0.45u
XSod ob gd vd vss sg13_hv_nmos w=0.5u l=0.45u

* C_R, two units of the core's capacitor with a dummy at each end
XCd1 vss vss cap_cmim w=28u l=28u
XCr1 cr vss cap_cmim w=28u l=28u
XCr2 cr vss cap_cmim w=28u l=28u
XNcr cr enb vss vss sg13_hv_nmos w=0.5u l=0.45u          ; defined while CALEN is low, under 1 fF on C_R
XCd2 vss vss cap_cmim w=28u l=28u

* reset
* C_R holds from the fall of int until the latch has decided, then goes to vd, and to
* vo while rst is high. vd takes the window's charge, so that vo and the string see
* only the last few mV, which settle within the 160 ns of rst.
XNe1 holdb nr ne1 vss sg13_hv_nmos w=1u l=0.45u
XNe2 ne1 q1 ne2 vss sg13_hv_nmos w=1u l=0.45u
XNe3 ne2 q2 vss vss sg13_hv_nmos w=1u l=0.45u
XPe1 holdb nr vdd vdd sg13_hv_pmos w=1u l=0.45u
XPe2 holdb q1 vdd vdd sg13_hv_pmos w=1u l=0.45u
XPe3 holdb q2 vdd vdd sg13_hv_pmos w=1u l=0.45u
XNf1 csb nr nf1 vss sg13_hv_nmos w=0.3u l=4u
XNf2 nf1 holdb vss vss sg13_hv_nmos w=0.3u l=4u
XPf1 csb nr vdd vdd sg13_hv_pmos w=0.3u l=4u
XPf2 csb holdb vdd vdd sg13_hv_pmos w=0.3u l=4u
XNf3 cs csb vss vss sg13_hv_nmos w=0.3u l=4u           ; slow edge, C_R meets vd gently
XPf3 cs csb vdd vdd sg13_hv_pmos w=0.3u l=4u
XSvn cr cs vd vss sg13_hv_nmos w=2u l=0.45u
XSvp cr csb vd vdd sg13_hv_pmos w=2u l=0.45u
XSrn cr rst vo vss sg13_hv_nmos w=1u l=0.45u
XSrp cr rstb vo vdd sg13_hv_pmos w=1u l=0.45u

* comparator input
* While rst or int is high both inputs sit on vref and the preamplifier's offset is
* stored. When int falls, C_R is shared onto the input, which moves it towards vref
* but never across it, and C_R carries no comparator load while it integrates.
XSgr cg az vref vss sg13_hv_nmos w=0.5u l=0.45u
XSgc cg nr cr vss sg13_hv_nmos w=0.5u l=0.45u

* preamplifier
XPt  pt vbp vdd vdd sg13_hv_pmos w=4u l=4u            ; 0.9 uA
XNpt pt enb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMi1 o1 vref pt vdd sg13_hv_pmos w=4u l=1u
XMi2 o2 cg pt vdd sg13_hv_pmos w=4u l=1u
XNl1 o1 o1 vss vss sg13_hv_nmos w=0.5u l=10u          ; strong inversion, gain about 4
XNl2 o2 o2 vss vss sg13_hv_nmos w=0.5u l=10u

* offset storage
XCc1 o1 l1 cap_cmim w=10u l=10u
XCc2 o2 l2 cap_cmim w=10u l=10u
XSz1 l1 az vo vss sg13_hv_nmos w=0.5u l=0.45u
XSz2 l2 az vo vss sg13_hv_nmos w=0.5u l=0.45u

* latch
XMt  x strobe vss vss sg13_hv_nmos w=2u l=1u          ; slow enough for the simulator
XMxl x enb vss vss sg13_hv_nmos w=0.5u l=0.45u
XMl1 p1 l1 x vss sg13_hv_nmos w=4u l=2u              ; 3.5 mV of offset, a fourth at the input
XMl2 p2 l2 x vss sg13_hv_nmos w=4u l=2u
XMn1 q1 q2 p1 vss sg13_hv_nmos w=2u l=1u
XMn2 q2 q1 p2 vss sg13_hv_nmos w=2u l=1u
XMp1 q1 q2 vdd vdd sg13_hv_pmos w=2u l=1u
XMp2 q2 q1 vdd vdd sg13_hv_pmos w=2u l=1u
XMr1 q1 strobe vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XMr2 q2 strobe vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XMr3 p1 strobe vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XMr4 p2 strobe vdd vdd sg13_hv_pmos w=0.5u l=0.45u

* phases
* nr is high from the fall of gi to the rise of rst, while en is high. gi, so that C_R is
* off ob before cg takes it, and int as well, which holds nr low over the gap between
* the fall of rst and the rise of gi, both on one edge of galcal's clock.
XNa0 nr int vss vss sg13_hv_nmos w=0.5u l=0.45u
XNa1 nr gi vss vss sg13_hv_nmos w=0.5u l=0.45u
XNa2 nr rst vss vss sg13_hv_nmos w=0.5u l=0.45u
XNa3 nr enb vss vss sg13_hv_nmos w=0.5u l=0.45u
XPa0 na0 int vdd vdd sg13_hv_pmos w=1u l=0.45u
XPa1 na1 gi na0 vdd sg13_hv_pmos w=1u l=0.45u
XPa2 na2 rst na1 vdd sg13_hv_pmos w=1u l=0.45u
XPa3 nr enb na2 vdd sg13_hv_pmos w=1u l=0.45u
XNa4 az nr vss vss sg13_hv_nmos w=0.5u l=0.45u
XPa4 az nr vdd vdd sg13_hv_pmos w=1u l=0.45u

* strobe delay
* dn is held high until nr rises, then a copy of the string's bottom diode discharges
* it, and the latch fires about 37 ns later, once the preamplifier has settled. The
* copy hangs on vt, because on the PMOS line it kicked the preamplifier's tail.
XPd2 dn nr vdd vdd sg13_hv_pmos w=0.5u l=0.45u
XNd1 dn nr dm vss sg13_hv_nmos w=0.5u l=0.45u
XNd0 dm vt vss vss sg13_hv_nmos w=0.9u l=4u           ; 1.4 uA, only while dn falls
XNdm dm enb vss vss sg13_hv_nmos w=0.5u l=0.45u
XCdn dn vss cap_cmim w=3.5u l=3.5u                    ; 19 fF
XNd2 dnb dn vss vss sg13_hv_nmos w=0.3u l=2u          ; long, dn passes its threshold slowly
XPd3 dnb dn vdd vdd sg13_hv_pmos w=0.3u l=2u
XNd3 sbn nr sn1 vss sg13_hv_nmos w=0.5u l=0.45u
XNd4 sn1 dnb vss vss sg13_hv_nmos w=0.5u l=0.45u
XPd4 sbn nr vdd vdd sg13_hv_pmos w=1u l=0.45u
XPd5 sbn dnb vdd vdd sg13_hv_pmos w=1u l=0.45u
XNd5 strobe sbn vss vss sg13_hv_nmos w=0.5u l=0.45u
XPd6 strobe sbn vdd vdd sg13_hv_pmos w=1u l=0.45u

* decision
* The latch sees equal loads on q1 and q2, or the first to fall is the lighter one.
XNs  set q2 vss vss sg13_hv_nmos w=0.5u l=0.45u
XPs  set q2 vdd vdd sg13_hv_pmos w=1u l=0.45u
XNs1 nset q1 vss vss sg13_hv_nmos w=0.5u l=0.45u
XPs1 nset q1 vdd vdd sg13_hv_pmos w=1u l=0.45u

* shift to vddd
* One side of the lv latch on vddd is always pulled down, yb while the latch holds a
* high decision and y otherwise. Left to hold by itself, it flipped in transients with
* steps of a few ns.
XNsb setb set vss vss sg13_hv_nmos w=0.5u l=0.45u
XPsb setb set vdd vdd sg13_hv_pmos w=1u l=0.45u
XNy1 yb set vss vss sg13_hv_nmos w=1u l=0.45u
XNy2 y setb vss vss sg13_hv_nmos w=1u l=0.45u
XLn1 y yb vss vss sg13_lv_nmos w=0.3u l=0.13u
XLp1 y yb vddd vddd sg13_lv_pmos w=0.3u l=0.13u
XLn2 yb y vss vss sg13_lv_nmos w=0.3u l=0.13u
XLp2 yb y vddd vddd sg13_lv_pmos w=0.3u l=0.13u
XLn3 cmp yb vss vss sg13_lv_nmos w=1u l=0.13u
XLp3 cmp yb vddd vddd sg13_lv_pmos w=2u l=0.13u
.ends calrep

* Tail current DAC

.subckt dac vdd vss iu b0 b0b b1 b1b b2 b2b b3 b3b ib13 ib23 isp isn vgd vcp
* reference diode
XMr ar iu vdd vdd sg13_hv_pmos w=4u l=2u ng=2      ; 2 units of w=2u l=2u, 1 uA each
XMrc iu vcp ar vdd sg13_hv_pmos w=2u l=1u ng=2     ; 1 uA per um like the vcp generator
* fixed leg
XMf af iu vdd vdd sg13_hv_pmos w=4u l=2u ng=2
XMfc vgd vcp af vdd sg13_hv_pmos w=2u l=1u ng=2
* leg 0
XM0 a0 iu vdd vdd sg13_hv_pmos w=2u l=2u
XM0c vgd g0 a0 vdd sg13_hv_pmos w=1u l=1u
XS0n g0 b0 vcp vss sg13_hv_nmos w=1u l=0.45u
XS0p g0 b0b vcp vdd sg13_hv_pmos w=1u l=0.45u
XS0u g0 b0 vdd vdd sg13_hv_pmos w=1u l=0.45u       ; cascode gate at vdd turns the leg off
* leg 1
XM1 a1 iu vdd vdd sg13_hv_pmos w=4u l=2u ng=2
XM1c vgd g1 a1 vdd sg13_hv_pmos w=2u l=1u ng=2
XS1n g1 b1 vcp vss sg13_hv_nmos w=1u l=0.45u
XS1p g1 b1b vcp vdd sg13_hv_pmos w=1u l=0.45u
XS1u g1 b1 vdd vdd sg13_hv_pmos w=1u l=0.45u
* leg 2
XM2 a2 iu vdd vdd sg13_hv_pmos w=8u l=2u ng=4
XM2c vgd g2 a2 vdd sg13_hv_pmos w=4u l=1u ng=4
XS2n g2 b2 vcp vss sg13_hv_nmos w=1u l=0.45u
XS2p g2 b2b vcp vdd sg13_hv_pmos w=1u l=0.45u
XS2u g2 b2 vdd vdd sg13_hv_pmos w=1u l=0.45u
* leg 3
XM3 a3 iu vdd vdd sg13_hv_pmos w=16u l=2u ng=8
XM3c vgd g3 a3 vdd sg13_hv_pmos w=8u l=1u ng=8
XS3n g3 b3 vcp vss sg13_hv_nmos w=1u l=0.45u
XS3p g3 b3b vcp vdd sg13_hv_pmos w=1u l=0.45u
XS3u g3 b3 vdd vdd sg13_hv_pmos w=1u l=0.45u
* sum diode
* The diode drain sits about 0.45 V down from a cascode, near the output
* nodes, so that drain-voltage modulation at l=2u does not cost 3 to 5 percent.
XMd dd vgd vss vss sg13_hv_nmos w=30u l=2u ng=15   ; 30 units of w=1u l=2u
XMdc vgd vb dd vss sg13_hv_nmos w=30u l=1u ng=15
* drain level bias
XMb ab iu vdd vdd sg13_hv_pmos w=2u l=2u           ; 1 unit, always on
XMbc vb vcp ab vdd sg13_hv_pmos w=1u l=1u
XMbd vb vb vss vss sg13_hv_nmos w=0.5u l=8u        ; about 1.15 V at 1 uA, so dd is 0.4 to 0.48 V
* tail and port sinks
XMo13 ib13 vgd vss vss sg13_hv_nmos w=120u l=2u ng=60 ; 4 IC, no cascode, holds to 0.3 V
XMo23 ib23 vgd vss vss sg13_hv_nmos w=30u l=2u ng=15  ; IC
XMop isp vgd vss vss sg13_hv_nmos w=24u l=2u ng=12    ; 0.8 IC
XMon isn vgd vss vss sg13_hv_nmos w=24u l=2u ng=12
.ends dac

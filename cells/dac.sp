* Tail current DAC

.subckt dac vdd vss iu b0 b0b b1 b1b b2 b2b b3 b3b
+ t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b t6 t6b t7 t7b en ib13 ib23 isp isn itr vgd vcp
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
* The trim sizes the diode that every sink copies: D fingers give M = 15/D, 0.652 at
* t = -128, 1 at t = 0 and 2.12 at t = 127. A fraction of a finger is a series stack of
* the finger itself, so the ratios hold over the corners.
XMd dd vgd vss vss sg13_hv_nmos w=14u l=2u ng=7     ; base, 7 fingers of w=2u l=2u
XMdb00 dd vgd db1 vss sg13_hv_nmos w=2u l=2u        ; base 1/16 finger, 16 in series
XMdb01 db1 vgd db2 vss sg13_hv_nmos w=2u l=2u
XMdb02 db2 vgd db3 vss sg13_hv_nmos w=2u l=2u
XMdb03 db3 vgd db4 vss sg13_hv_nmos w=2u l=2u
XMdb04 db4 vgd db5 vss sg13_hv_nmos w=2u l=2u
XMdb05 db5 vgd db6 vss sg13_hv_nmos w=2u l=2u
XMdb06 db6 vgd db7 vss sg13_hv_nmos w=2u l=2u
XMdb07 db7 vgd db8 vss sg13_hv_nmos w=2u l=2u
XMdb08 db8 vgd db9 vss sg13_hv_nmos w=2u l=2u
XMdb09 db9 vgd db10 vss sg13_hv_nmos w=2u l=2u
XMdb10 db10 vgd db11 vss sg13_hv_nmos w=2u l=2u
XMdb11 db11 vgd db12 vss sg13_hv_nmos w=2u l=2u
XMdb12 db12 vgd db13 vss sg13_hv_nmos w=2u l=2u
XMdb13 db13 vgd db14 vss sg13_hv_nmos w=2u l=2u
XMdb14 db14 vgd db15 vss sg13_hv_nmos w=2u l=2u
XMdb15 db15 vgd vss vss sg13_hv_nmos w=2u l=2u
* trim segments
* Segment i is on while bit i of 255 - u is high (u = t + 128), so t = 0 leaves 15 fingers.
* Every segment's gate stays on vgd and a switch in its drain turns it on: switched at
* the gate, a segment's gate charge and the overlap of its pass and pull-down switches
* pulled vgd down by up to 0.12 V for 0.2 us on a change of the trim.
XMs000 sd0 vgd s0_1 vss sg13_hv_nmos w=2u l=2u       ; bit 0, 1/16 finger, 16 in series
XMs001 s0_1 vgd s0_2 vss sg13_hv_nmos w=2u l=2u
XMs002 s0_2 vgd s0_3 vss sg13_hv_nmos w=2u l=2u
XMs003 s0_3 vgd s0_4 vss sg13_hv_nmos w=2u l=2u
XMs004 s0_4 vgd s0_5 vss sg13_hv_nmos w=2u l=2u
XMs005 s0_5 vgd s0_6 vss sg13_hv_nmos w=2u l=2u
XMs006 s0_6 vgd s0_7 vss sg13_hv_nmos w=2u l=2u
XMs007 s0_7 vgd s0_8 vss sg13_hv_nmos w=2u l=2u
XMs008 s0_8 vgd s0_9 vss sg13_hv_nmos w=2u l=2u
XMs009 s0_9 vgd s0_10 vss sg13_hv_nmos w=2u l=2u
XMs010 s0_10 vgd s0_11 vss sg13_hv_nmos w=2u l=2u
XMs011 s0_11 vgd s0_12 vss sg13_hv_nmos w=2u l=2u
XMs012 s0_12 vgd s0_13 vss sg13_hv_nmos w=2u l=2u
XMs013 s0_13 vgd s0_14 vss sg13_hv_nmos w=2u l=2u
XMs014 s0_14 vgd s0_15 vss sg13_hv_nmos w=2u l=2u
XMs015 s0_15 vgd vss vss sg13_hv_nmos w=2u l=2u
XS0s dd t0b sd0 vss sg13_hv_nmos w=2u l=0.45u      ; on at 2.8 V of VGS, so the segment's drain sits just below dd
XMs100 sd1 vgd s1_1 vss sg13_hv_nmos w=2u l=2u       ; bit 1, 1/8 finger, 8 in series
XMs101 s1_1 vgd s1_2 vss sg13_hv_nmos w=2u l=2u
XMs102 s1_2 vgd s1_3 vss sg13_hv_nmos w=2u l=2u
XMs103 s1_3 vgd s1_4 vss sg13_hv_nmos w=2u l=2u
XMs104 s1_4 vgd s1_5 vss sg13_hv_nmos w=2u l=2u
XMs105 s1_5 vgd s1_6 vss sg13_hv_nmos w=2u l=2u
XMs106 s1_6 vgd s1_7 vss sg13_hv_nmos w=2u l=2u
XMs107 s1_7 vgd vss vss sg13_hv_nmos w=2u l=2u
XS1s dd t1b sd1 vss sg13_hv_nmos w=2u l=0.45u
XMs200 sd2 vgd s2_1 vss sg13_hv_nmos w=2u l=2u       ; bit 2, 1/4 finger, 4 in series
XMs201 s2_1 vgd s2_2 vss sg13_hv_nmos w=2u l=2u
XMs202 s2_2 vgd s2_3 vss sg13_hv_nmos w=2u l=2u
XMs203 s2_3 vgd vss vss sg13_hv_nmos w=2u l=2u
XS2s dd t2b sd2 vss sg13_hv_nmos w=2u l=0.45u
XMs300 sd3 vgd s3_1 vss sg13_hv_nmos w=2u l=2u       ; bit 3, 1/2 finger, 2 in series
XMs301 s3_1 vgd vss vss sg13_hv_nmos w=2u l=2u
XS3s dd t3b sd3 vss sg13_hv_nmos w=2u l=0.45u
XMs4 sd4 vgd vss vss sg13_hv_nmos w=2u l=2u          ; bit 4, 1 finger
XS4s dd t4b sd4 vss sg13_hv_nmos w=2u l=0.45u
XMs5 sd5 vgd vss vss sg13_hv_nmos w=4u l=2u ng=2     ; bit 5, 2 fingers
XS5s dd t5b sd5 vss sg13_hv_nmos w=2u l=0.45u
XMs6 sd6 vgd vss vss sg13_hv_nmos w=8u l=2u ng=4     ; bit 6, 4 fingers
XS6s dd t6b sd6 vss sg13_hv_nmos w=2u l=0.45u
XMs7 sd7 vgd vss vss sg13_hv_nmos w=16u l=2u ng=8    ; bit 7, 8 fingers
XS7s dd t7 sd7 vss sg13_hv_nmos w=2u l=0.45u
* diode cascode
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
* replica tail
* Drawn in common centroid with the sinks of IB13 and IB23 and sized with them for the
* sink-to-sink term. The dac from Iu to the tails spreads with a sigma of 2.0 percent over
* 30 mismatch samples at tt, which a PMOS copy of the reference would not see, so only the
* sink devices themselves lie outside the calibration loop.
XMotr atr vgd vss vss sg13_hv_nmos w=40u l=2u ng=20   ; 4/3 IC, 8 uA at code 4, 155 uS in the pair
XStr itr en atr vss sg13_hv_nmos w=10u l=0.45u        ; off while CALEN is low, under 4 mV at 2.2 times 8 uA
.ends dac

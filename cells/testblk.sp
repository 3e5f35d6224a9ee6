* Test step and output steering

.subckt testblk vdd vss iout out tout z1 t tb vgd vcn
* step source
XMs s1 vgd vss vss sg13_hv_nmos w=5u l=2u          ; IC/6 = IB13/24, one sixth of the dac diode
XMsc z1 gc s1 vss sg13_hv_nmos w=4u l=1u           ; small drain, so z1 sees a few fF when off
* cascode gate switch
XMgn gc t vcn vss sg13_hv_nmos w=1u l=0.45u
XMgp gc tb vcn vdd sg13_hv_pmos w=1u l=0.45u
XMgo gc tb vss vss sg13_hv_nmos w=1u l=0.45u       ; TEST low holds the cascode off
* output gate
XMon iout tb out vss sg13_hv_nmos w=10u l=0.45u       ; under 0.7 kOhm from 0.8 to 2.5 V at slow, 50 fF on iout
XMop iout t out vdd sg13_hv_pmos w=20u l=0.45u
* test output gate
XMtn iout t tout vss sg13_hv_nmos w=10u l=0.45u
XMtp iout tb tout vdd sg13_hv_pmos w=20u l=0.45u
.ends testblk

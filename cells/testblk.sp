* Test step and output steering

.subckt testblk vdd vss iout out tout z1 t tb vgd vcn

* step source
* The switch sits under the mirror device, so the cascode gate stays on vcn.
* Switching that gate instead shorted vcn to vss for a moment and upset every
* NMOS cascode of the core.
XMs s1 vgd sw vss sg13_hv_nmos w=5u l=2u           ; IC/6 = IB13/24, one sixth of the dac diode
XMsw sw t vss vss sg13_hv_nmos w=10u l=0.45u       ; under 1 mV of drop at the step current
XMsc z1 vcn s1 vss sg13_hv_nmos w=4u l=1u          ; small drain, so z1 sees a few fF when off

* output gate
XMon iout tb out vss sg13_hv_nmos w=2u l=0.45u        ; narrow to keep the gate charge off the pads
XMop iout t out vdd sg13_hv_pmos w=2u l=0.45u         ; equal width, so the two gate charges cancel

* test output gate
XMtn iout t tout vss sg13_hv_nmos w=2u l=0.45u
XMtp iout tb tout vdd sg13_hv_pmos w=2u l=0.45u
.ends testblk

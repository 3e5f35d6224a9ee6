* Level shifter

.subckt lshift vdd vddd vss a y yb
* input inverter
XMip ab a vddd vddd sg13_lv_pmos w=1u l=0.13u
XMin ab a vss vss sg13_lv_nmos w=0.5u l=0.13u
* input pair
XM1 n1 a vss vss sg13_lv_nmos w=4u l=0.13u   ; wide, the 1.08 V drive is all the pull-down has
XM2 n2 ab vss vss sg13_lv_nmos w=4u l=0.13u
* cascodes
XM3 x vddd n1 vss sg13_hv_nmos w=8u l=0.45u  ; gate on vddd keeps the lv drains below vddd
XM4 xb vddd n2 vss sg13_hv_nmos w=8u l=0.45u
* cross-coupled load
XM5 x xb vdd vdd sg13_hv_pmos w=0.3u l=2u   ; weak, so the cascodes win at 1.08 V and -20 C
XM6 xb x vdd vdd sg13_hv_pmos w=0.3u l=2u
* power-up state
* While vddd is still below threshold neither input device conducts. These caps make
* x follow vdd and xb follow vss, so the latch comes up with y low (code bit and
* TEST off) instead of floating mid-rail. A high input flips it once vddd arrives.
XCu x vdd cap_cmim w=5u l=5u
XCd xb vss cap_cmim w=5u l=5u
* output inverters
XM7 y x vdd vdd sg13_hv_pmos w=2u l=0.45u
XM8 y x vss vss sg13_hv_nmos w=1u l=0.45u
XM9 yb xb vdd vdd sg13_hv_pmos w=2u l=0.45u
XM10 yb xb vss vss sg13_hv_nmos w=1u l=0.45u
.ends lshift

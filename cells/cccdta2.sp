* Second integrator

.subckt cccdta2 vdd vss p n z ref ol ib is vbp vcc vcp vcn

* ports
* The kit draws an npn13G2's area mismatch per instance, whatever its Nx, so
* matched devices are built from separate Nx=1 instances.
* Self-heating is off on every npn: at microamperes it is negligible, and at zero
* current during power-up it stalls the simulator.
XQpa cp vbp p vss npn13G2 Nx=1 selft=0   ; 3 x 1 uA, same density as the vcmi replica
XQpb cp vbp p vss npn13G2 Nx=1 selft=0
XQpc cp vbp p vss npn13G2 Nx=1 selft=0
XQna cn vbp n vss npn13G2 Nx=1 selft=0
XQnb cn vbp n vss npn13G2 Nx=1 selft=0
XQnc cn vbp n vss npn13G2 Nx=1 selft=0

* port sinks, the code-scaled part comes from the dac
XMsr is is vss vss sg13_hv_nmos w=2u l=4u          ; 1 uA from the bias
XMsp p is vss vss sg13_hv_nmos w=6u l=4u           ; x3
XMsn n is vss vss sg13_hv_nmos w=6u l=4u

* overload clamps
* At power-up the feed copies can source more than the sinks take, so the
* port emitters would float towards VDD. These stay off in operation.
XMcp vss vbp p p sg13_hv_pmos w=1u l=0.5u
XMcn vss vbp n n sg13_hv_pmos w=1u l=0.5u

* z clamp
* Off in operation, with vcn at most a threshold above z. It stops the lossless
* integrator node from falling towards ground while the simulator searches for the
* operating point, where the slow corner's solution was otherwise not found.
XMzc vdd vcn z vss sg13_hv_nmos w=1u l=1u

* port collector cascodes
XMkp gp vcc cp vss sg13_hv_nmos w=6u l=1u
XMkn gn vcc cn vss sg13_hv_nmos w=6u l=1u

* port collector loads
XPp1 sp gp vdd vdd sg13_hv_pmos w=6u l=2u           ; large, its mismatch lands on z2 at every code
XPp2 gp vcp sp vdd sg13_hv_pmos w=6u l=2u
XPn1 sn gn vdd vdd sg13_hv_pmos w=6u l=2u
XPn2 gn vcp sn vdd sg13_hv_pmos w=6u l=2u

* differencer, n side sourced into z
XPz1 szp gn vdd vdd sg13_hv_pmos w=6u l=2u
XPz2 z vcp szp vdd sg13_hv_pmos w=6u l=2u

* differencer, p side turned and sunk from z
XPt1 stp gp vdd vdd sg13_hv_pmos w=6u l=2u
XPt2 dt vcp stp vdd sg13_hv_pmos w=6u l=2u
XNt1 stn dt vss vss sg13_hv_nmos w=3u l=2u
XNt2 dt vcn stn vss sg13_hv_nmos w=3u l=2u
XNz1 szn dt vss vss sg13_hv_nmos w=3u l=2u
XNz2 z vcn szn vss sg13_hv_nmos w=3u l=2u

* OTA pair, z against ref
XQaa ca z ib vss npn13G2 Nx=1 selft=0   ; quad
XQab ca z ib vss npn13G2 Nx=1 selft=0
XQba cb ref ib vss npn13G2 Nx=1 selft=0
XQbb cb ref ib vss npn13G2 Nx=1 selft=0

* pair collector cascodes
XMka ga vcc ca vss sg13_hv_nmos w=6u l=1u
XMkb gb vcc cb vss sg13_hv_nmos w=6u l=1u

* pair loads, 3 uA a side at code 4
XPa1 sa ga vdd vdd sg13_hv_pmos w=3u l=1u
XPa2 ga vcp sa vdd sg13_hv_pmos w=3u l=1u
XPb1 sb gb vdd vdd sg13_hv_pmos w=3u l=1u
XPb2 gb vcp sb vdd sg13_hv_pmos w=3u l=1u

* loop copy, 1.25 push-pull into ol
XPlb1 slb gb vdd vdd sg13_hv_pmos w=3.75u l=1u
XPlb2 ol vcp slb vdd sg13_hv_pmos w=3.75u l=1u
XPla1 sla ga vdd vdd sg13_hv_pmos w=3.75u l=1u
XPla2 dl vcp sla vdd sg13_hv_pmos w=3.75u l=1u
XNld1 sld dl vss vss sg13_hv_nmos w=1.875u l=1u
XNld2 dl vcn sld vss sg13_hv_nmos w=1.875u l=1u
XNlo1 slo dl vss vss sg13_hv_nmos w=1.875u l=1u
XNlo2 ol vcn slo vss sg13_hv_nmos w=1.875u l=1u

.ends cccdta2

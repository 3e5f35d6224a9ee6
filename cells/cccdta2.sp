* Second integrator

.subckt cccdta2 vdd vss p n z ref ol ib is vbp vcc vcp vcn

* ports
XQp cp vbp p vss npn13G2 Nx=3                     ; 3 uA, same density as the vcmi replica
XQn cn vbp n vss npn13G2 Nx=3

* port sinks, the code-scaled part comes from the dac
XMsr is is vss vss sg13_hv_nmos w=2u l=4u          ; 1 uA from the bias
XMsp p is vss vss sg13_hv_nmos w=6u l=4u           ; x3
XMsn n is vss vss sg13_hv_nmos w=6u l=4u

* port collector cascodes
XMkp gp vcc cp vss sg13_hv_nmos w=6u l=1u
XMkn gn vcc cn vss sg13_hv_nmos w=6u l=1u

* port collector loads
XPp1 sp gp vdd vdd sg13_hv_pmos w=3u l=1u
XPp2 gp vcp sp vdd sg13_hv_pmos w=3u l=1u
XPn1 sn gn vdd vdd sg13_hv_pmos w=3u l=1u
XPn2 gn vcp sn vdd sg13_hv_pmos w=3u l=1u

* differencer, n side sourced into z
XPz1 szp gn vdd vdd sg13_hv_pmos w=3u l=1u
XPz2 z vcp szp vdd sg13_hv_pmos w=3u l=1u

* differencer, p side turned and sunk from z
XPt1 stp gp vdd vdd sg13_hv_pmos w=3u l=1u
XPt2 dt vcp stp vdd sg13_hv_pmos w=3u l=1u
XNt1 stn dt vss vss sg13_hv_nmos w=1.5u l=1u
XNt2 dt vcn stn vss sg13_hv_nmos w=1.5u l=1u
XNz1 szn dt vss vss sg13_hv_nmos w=1.5u l=1u
XNz2 z vcn szn vss sg13_hv_nmos w=1.5u l=1u

* OTA pair, z against ref
XQa ca z ib vss npn13G2 Nx=1
XQb cb ref ib vss npn13G2 Nx=1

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

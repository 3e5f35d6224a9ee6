* First integrator

.subckt cccdta1 vdd vss p n z ref od fp fn op ib is vbp vcc vcp vcn

* ports
* The kit draws an npn13G2's area mismatch per instance, whatever its Nx, so
* matched devices are built from separate Nx=1 instances.
* Self-heating is off on every npn: at microamperes it is negligible, and at zero
* current during power-up it stalls the simulator.
XQpa cp vbp p vss npn13G2 Nx=1 selft=0   ; 8 x 1 uA, same density as the vcmi replica
XQpb cp vbp p vss npn13G2 Nx=1 selft=0
XQpc cp vbp p vss npn13G2 Nx=1 selft=0
XQpd cp vbp p vss npn13G2 Nx=1 selft=0
XQpe cp vbp p vss npn13G2 Nx=1 selft=0
XQpf cp vbp p vss npn13G2 Nx=1 selft=0
XQpg cp vbp p vss npn13G2 Nx=1 selft=0
XQph cp vbp p vss npn13G2 Nx=1 selft=0
XQna cn vbp n vss npn13G2 Nx=1 selft=0
XQnb cn vbp n vss npn13G2 Nx=1 selft=0
XQnc cn vbp n vss npn13G2 Nx=1 selft=0
XQnd cn vbp n vss npn13G2 Nx=1 selft=0
XQne cn vbp n vss npn13G2 Nx=1 selft=0
XQnf cn vbp n vss npn13G2 Nx=1 selft=0
XQng cn vbp n vss npn13G2 Nx=1 selft=0
XQnh cn vbp n vss npn13G2 Nx=1 selft=0

* port sinks
XMsr is is vss vss sg13_hv_nmos w=2u l=4u          ; 2 uA from the bias
XMsp p is vss vss sg13_hv_nmos w=8u l=4u           ; x4, long for low noise into the port
XMsn n is vss vss sg13_hv_nmos w=8u l=4u

* port collector cascodes
XMkp gp vcc cp vss sg13_hv_nmos w=16u l=1u         ; low density puts the collector above vbp
XMkn gn vcc cn vss sg13_hv_nmos w=16u l=1u

* port collector loads
XPp1 sp gp vdd vdd sg13_hv_pmos w=16u l=2u          ; large, its mismatch lands on z1 at every code
XPp2 gp vcp sp vdd sg13_hv_pmos w=16u l=2u
XPn1 sn gn vdd vdd sg13_hv_pmos w=16u l=2u
XPn2 gn vcp sn vdd sg13_hv_pmos w=16u l=2u

* differencer, n side sourced into z
XPz1 szp gn vdd vdd sg13_hv_pmos w=16u l=2u
XPz2 z vcp szp vdd sg13_hv_pmos w=16u l=2u

* differencer, p side turned and sunk from z
XPt1 stp gp vdd vdd sg13_hv_pmos w=16u l=2u
XPt2 dt vcp stp vdd sg13_hv_pmos w=16u l=2u
XNt1 stn dt vss vss sg13_hv_nmos w=8u l=2u
XNt2 dt vcn stn vss sg13_hv_nmos w=8u l=2u
XNz1 szn dt vss vss sg13_hv_nmos w=8u l=2u
XNz2 z vcn szn vss sg13_hv_nmos w=8u l=2u

* OTA pair, z against ref
XQaa ca z ib vss npn13G2 Nx=1 selft=0   ; quad, 6 uA each at code 4
XQab ca z ib vss npn13G2 Nx=1 selft=0
XQba cb ref ib vss npn13G2 Nx=1 selft=0
XQbb cb ref ib vss npn13G2 Nx=1 selft=0

* pair collector cascodes
XMka ga vcc ca vss sg13_hv_nmos w=24u l=1u
XMkb gb vcc cb vss sg13_hv_nmos w=24u l=1u

* pair loads, 12 uA a side at code 4
* Narrow and uncascoded: their noise reaches the output unfiltered, so their gm
* is kept low, and a cascode on vcp has no room at these overdrives at code 15.
XPa ga ga vdd vdd sg13_hv_pmos w=3u l=2u
XPb gb gb vdd vdd sg13_hv_pmos w=3u l=2u

* damping copy, 0.53 push-pull into od, which centres Q on 1 with the core extracted
XPdb od gb vdd vdd sg13_hv_pmos w=1.6u l=2u
XPda dd ga vdd vdd sg13_hv_pmos w=1.6u l=2u
XNdd1 sdd dd vss vss sg13_hv_nmos w=6u l=1u
XNdd2 dd vcn sdd vss sg13_hv_nmos w=6u l=1u
XNdo1 sdo dd vss vss sg13_hv_nmos w=6u l=1u
XNdo2 od vcn sdo vss sg13_hv_nmos w=6u l=1u

* feed copies, 0.4 single-ended into the cccdta2 ports
XPfa fp ga vdd vdd sg13_hv_pmos w=1.2u l=2u
XPfb fn gb vdd vdd sg13_hv_pmos w=1.2u l=2u

* output copy, 1.0 push-pull into op
XPoa op ga vdd vdd sg13_hv_pmos w=3u l=2u
XPob do gb vdd vdd sg13_hv_pmos w=3u l=2u
XNod do do sod vss sg13_hv_nmos w=12u l=1u
XRod sod vss vss rppd w=0.5u l=36u b=0           ; 20 kOhm cuts this mirror's noise at the output
XNoo op do soo vss sg13_hv_nmos w=12u l=1u
XRoo soo vss vss rppd w=0.5u l=36u b=0

.ends cccdta1

* Bias generator

.subckt bias vdd vss iu is1 is2 vbp vref vcc vcp vcn vcmi ir enb
* PTAT core
* Self-heating is off on every npn: at microamperes it is negligible, and at zero
* current during power-up it stalls the simulator.
XMp1 core1 pgate vdd vdd sg13_hv_pmos w=2u l=4u         ; 1 uA, unit of every PMOS copy
XMp8 core8 pgate vdd vdd sg13_hv_pmos w=2u l=4u
XQ1a core1 core1 vss vss npn13G2 Nx=1 selft=0           ; 1:8 from separate instances, the kit draws mismatch per instance
XQ1b core1 core1 vss vss npn13G2 Nx=1 selft=0
XQ8a diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8b diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8c diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8d diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8e diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8f diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8g diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8h diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8i diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8j diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8k diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8l diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8m diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8n diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8o diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XQ8p diode8 diode8 vss vss npn13G2 Nx=1 selft=0
XR   core8 diode8 vss rppd w=0.5u l=108u b=0             ; 55 kOhm, 1.0 uA from the model's 55 mV
* error amplifier
XMt  tail pgate vdd vdd sg13_hv_pmos w=1u l=4u          ; 0.5 uA
XMa  mirror core1 tail tail sg13_hv_pmos w=8u l=2u
XMb  amp core8 tail tail sg13_hv_pmos w=8u l=2u
XMm  mirror mirror vss vss sg13_hv_nmos w=1u l=4u
XMo  amp mirror vss vss sg13_hv_nmos w=1u l=4u
XCc  amp vss cap_cmim w=36u l=36u                       ; dominant pole
* gate line
XMdrive pgate amp vss vss sg13_hv_nmos w=2u l=4u       ; 0.5 uA, VGS equal to the mirror's
XMd  pgate pgate vdd vdd sg13_hv_pmos w=1u l=4u
* start-up
* The follower lifts the amplifier output while the core is dead, so the loop starts itself.
* Pulling pgate down instead left the amplifier without tail current and made it relax-oscillate.
XMw  start vss vdd vdd sg13_hv_pmos w=0.5u l=100u       ; weak pull-up, always on
XMs  start ngate vss vss sg13_hv_nmos w=4u l=2u         ; 2 Iu once the core conducts
XMk  vdd start amp vss sg13_hv_nmos w=1u l=2u           ; follower onto the amplifier output
* sink reference and NMOS cascode line
XMn  vcn pgate vdd vdd sg13_hv_pmos w=2u l=4u
XRn  vcn ngate vss rppd w=0.5u l=108u b=8               ; 9 units, 0.5 V above VGS
XMnc ngate vcn nref vss sg13_hv_nmos w=2u l=1u          ; nref at the level of sink, so iu copies exactly
XMnd nref ngate vss vss sg13_hv_nmos w=2u l=2u
* unit current sink
XMi1 sink ngate vss vss sg13_hv_nmos w=2u l=2u
XMi2 sink ngate vss vss sg13_hv_nmos w=2u l=2u
XMic iu vcn sink vss sg13_hv_nmos w=4u l=1u
* port sources
XMs1a is1 pgate vdd vdd sg13_hv_pmos w=2u l=4u
XMs1b is1 pgate vdd vdd sg13_hv_pmos w=2u l=4u
XMs2 is2 pgate vdd vdd sg13_hv_pmos w=2u l=4u
* calibration string current
XMir ar pgate vdd vdd sg13_hv_pmos w=2u l=4u            ; untrimmed 1 uA for the replica's rppd string
XSir ir enb ar vdd sg13_hv_pmos w=1u l=0.45u            ; off while CALEN is low
* port base line
XMv  vcc pgate vdd vdd sg13_hv_pmos w=2u l=4u
XMc  vcc vcc collector vss sg13_hv_nmos w=1u l=1u      ; holds the collector near vbp
XQb  collector vbp emitter vss npn13G2 Nx=1 selft=0
XRb  emitter vss vss rppd w=0.5u l=108u b=8             ; 9 units, 0.5 V PTAT
XMf  vdd vcc vbp vss sg13_hv_nmos w=8u l=1u             ; wide, so vcc sits low enough that an off collector stays under 1.6 V of VCE
XMbl vbp ngate vss vss sg13_hv_nmos w=2u l=2u           ; follower bias
XCx  vcc vss cap_cmim w=36u l=36u                       ; dominant pole of the vbp loop
* replica port and PMOS cascode line
XMpc pdiode pdiode vdd vdd sg13_hv_pmos w=1u l=1u       ; replica's 1 uA, VSG at 1 uA per um
XRc  pdiode vcp vss rppd w=0.5u l=108u b=8               ; 9 units, 0.5 V below the VSG
XMrc vcp vcc replica vss sg13_hv_nmos w=2u l=1u         ; cascode as above the ports
XQr  replica vbp vcmi vss npn13G2 Nx=1 selft=0
XMr  vcmi ngate vss vss sg13_hv_nmos w=2u l=2u
XCp  vcp vdd cap_cmim w=26u l=26u                       ; line bypass
XCn  vcn vss cap_cmim w=26u l=26u
* reference filter
XRf  vbp vref vss rppd w=0.5u l=108u b=5                ; 6 units
XCf  vref vss cap_cmim w=115u l=115u                    ; 25 kHz
.ends bias

# Design failures

Each entry is a failure met while the first schematic of galpilot was built, with its cause and the fix now in the design. Every figure is from the schematic, at the typical corner unless a corner is named, from the run named beside it. A private run is a deck made while the block was designed and not kept in the project.

## Bias start-up oscillated
The first start-up device pulled the PMOS gate line of the PTAT core down. That also removed the tail current of the error amplifier, and the loop relaxation-oscillated with a period of about 8 us (startup bench). The start-up follower now lifts the amplifier output instead, and the gate line is left to the amplifier.

## Unit current sink 2.7 percent low
The iu sink was a plain l=2u NMOS mirror whose output sat at a different VDS from its diode. It is now a wide-swing cascoded mirror on vcn and is within 0.02 percent (private operating-point runs of the bias).

## DAC outputs 2.6 to 4.5 percent low
The sum diode's drain sat at 0.6 to 0.8 V while the tail outputs sit at 0.35 V, and drain-voltage modulation at l=2u cost up to 4.5 percent at the slow corner (private operating-point runs of the dac). The diode now sits under a cascode whose gate holds its drain at 0.40 to 0.48 V, near the outputs. This costs 1 uA more from VDD.

## Test-mode estimate 2.1 percent low
The transmission gates that steer the output were 10 um and 20 um wide. Their gate charge put a 21 mV step on the 1 pF TOUT load, which decays with the 20 ns pad pole and was still 1.2 percent of the ringing where the estimator starts. Both gates are now 2 um wide with equal NMOS and PMOS widths, so their charges cancel, and the test-mode error fell to 0.5 percent (testmode bench).

## Output noise of the turning mirror
The NMOS mirror that turns one side of the output copy carried 15 percent of the output noise power. Each of its two devices now has 20 kOhm of rppd in its source. This mirror drives the output at mid-supply, where there is headroom for the drop, and the input-referred noise fell from 193 to 181 uV (private run of the core with ideal bias lines).

## Power-up runs stopped on the HBT models
Transient runs from power-up stopped with "timestep too small" on an npn13G2 of the bias, always while the integrators slewed up from zero. The same runs with time steps of 5 ns or less pass and show a smooth waveform, so this is the simulator's step control, not a circuit fault. The power-up benches limit the step to 5 ns during a 10 us ramp. Self-heating is switched off on every npn13G2 (selft=0), since its heating at microamperes is negligible and it stalled the models at zero current.

## npn collector-emitter voltage 1.63 V during power-up
While the integrators charge from zero at power-up, the OTA pair emitters sit near ground, and the collector of a pair device that carries no current floats up to the cascode gate line minus one threshold. At the fast corner this gave 1.63 V of VCE, above the model's 1.6 V. The follower that drives the cascode line vcc was widened from 1 um to 8 um, which lowers vcc by about 0.13 V, and the largest VCE at the fast corner is now 1.47 V. The startup bench, which gave both figures, prints it as vce_max_v.

## Q and f0 at code 0 scattered across mismatch samples
In the first mismatch run, f0 at code 0 ranged from 0.13 to 0.38 MHz, and two of 30 samples lost their bandpass shape, so the ac bench gave no figure there. The kit draws the area mismatch of an npn13G2 once an instance, with a sigma of 10 percent whatever its Nx. The input ports were single Nx=8 devices, so their VBE mismatch drove up to 2 uA of DC into z1, more than OTA2's loop copy can absorb at code 0 (2.5 uA). The ports are now eight (cccdta1) and three (cccdta2) separate Nx=1 instances a side, the OTA pairs are quads of Nx=1 devices, the PTAT core is built from 2 and 16 instances, and the differencer mirrors are larger. Q at code 4 over 30 samples now lies from 1.00 to 1.13 (ac bench, mismatch runs of the row q_mismatch).

## Test step upset every NMOS cascode
The step source was first switched at its cascode gate, which a transmission gate connected to vcn while a pull-down released it. For a moment both conducted and shorted vcn to VSS, and vcn fell from 1.22 to 0.65 V. Every wide-swing NMOS cascode of the core then disturbed z1, and the ringing read 37 percent low (testmode bench). The switch now sits under the mirror device, and the cascode gate stays on vcn.

## Dynamic range at the slow corner
The first complete sign-off run gave 39.6 dB at the slow corner. The noise analysis of the dr bench there put 46 percent of the output noise power in the OTA1 pair and 31 percent in its PMOS loads and output copies. Those PMOS devices went from w=12u l=1u with cascodes to w=6u l=2u without, which lowered their gm. In the sign-off run of the current design the slow figure is 40.04 dB, which meets the limit by 0.04 dB only.

## Operating point at the slow corner
The operating point of the whole circuit at the slow corner converges or fails with small changes to a deck, such as an extra resistor or a .nodeset, and a failed one ends the run. The row benches converge as they stand. The design review deck does not converge at the slow corner, so its cases are recorded at tt and fast only. A robust start for the operating point is still open.

# Design failures

Each entry is a failure met while the first schematic of galpilot was built, with its cause and the fix now in the design. Figures are from schematic runs at the typical corner unless a corner is named.

## Bias start-up oscillated
The first start-up device pulled the PMOS gate line of the PTAT core down. That also removed the tail current of the error amplifier, and the loop relaxation-oscillated with a period of about 8 us. The start-up follower now lifts the amplifier output instead, and the gate line is left to the amplifier.

## Unit current sink 2.7 percent low
The iu sink was a plain l=2u NMOS mirror whose output sat at a different VDS from its diode. It is now a wide-swing cascoded mirror on vcn and is within 0.02 percent.

## DAC outputs 2.6 to 4.5 percent low
The sum diode's drain sat at 0.6 to 0.8 V while the tail outputs sit at 0.35 V, and drain-voltage modulation at l=2u cost up to 4.5 percent at the slow corner. The diode now sits under a cascode whose gate holds its drain at 0.40 to 0.48 V, near the outputs. This costs 1 uA more from VDD.

## Test-mode estimate 2.1 percent low
The transmission gates that steer the output were 10 um and 20 um wide. Their gate charge put a 21 mV step on the 1 pF TOUT load, which decays with the 20 ns pad pole and was still 1.2 percent of the ringing where the estimator starts. Both gates are now 2 um wide with equal NMOS and PMOS widths, so their charges cancel, and the test-mode error fell to 0.5 percent.

## Output noise of the turning mirror
The NMOS mirror that turns one side of the output copy carried 15 percent of the output noise power. Each of its two devices now has 20 kOhm of rppd in its source. This mirror drives the output at mid-supply, where there is headroom for the drop, and the input-referred noise fell from 193 to 181 uV (private run of the core with ideal bias lines).

## Power-up runs stopped on the HBT models
Transient runs from power-up stopped with "timestep too small" on an npn13G2 of the bias, always while the integrators slewed up from zero. The same runs with time steps of 5 ns or less pass and show a smooth waveform, so this is the simulator's step control, not a circuit fault. The power-up benches limit the step to 5 ns during a 10 us ramp. Self-heating is switched off on every npn13G2 (selft=0), since its heating at microamperes is negligible and it stalled the models at zero current.

## npn collector-emitter voltage 1.63 V during power-up
While the integrators charge from zero at power-up, the OTA pair emitters sit near ground, and the collector of a pair device that carries no current floats up to the cascode gate line minus one threshold. At the fast corner this gave 1.63 V of VCE, above the model's 1.6 V. The follower that drives the cascode line vcc was widened from 1 um to 8 um, which lowers vcc by about 0.13 V, and the largest VCE at the fast corner is now 1.47 V. The startup bench prints it as vce_max_v.

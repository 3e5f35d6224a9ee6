# Design failures

Each entry is a failure met while galpilot was built, with its cause and the fix now in the design. Every figure is from the schematic unless it is marked as extracted (the drawn core with its extracted capacitance), at the typical corner unless a corner is named, from the run named beside it. A private run is a deck made while the block was designed and not kept in the project.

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
The first complete sign-off run gave 39.6 dB at the slow corner. The noise analysis of the dr bench there put 46 percent of the output noise power in the OTA1 pair and 31 percent in its PMOS loads and output copies. Those PMOS devices went from w=12u l=1u with cascodes to w=6u l=2u without, which lowered their gm, and the sign-off run of that design gave 40.04 dB.

That margin was too thin to survive extraction, so the noise was split per source at the slow corner (private .noise run of the dr bench's deck, schematic, per-device contributions). Of the output noise power from 0.1 to 10 MHz, the OTA1 pair holds 23 percent, its PMOS loads and copies 14 percent, its differencer 12 percent, its damping mirror 5 percent and its output rppd 3 percent. cccdta2 holds 22 percent, the dac's port sinks of cccdta2 6.5 percent, the bench's own resistors 4.4 percent, and the bias and dac overhead under 1.5 percent. The input-referred spectrum shows where it counts. 80 percent of the integrated input-referred power lies above 5 MHz, where the filter's gain falls with frequency and the sources that reach the output unfiltered dominate. From 3 to 10 MHz the OTA1 pair holds 44 percent, its loads and output copies 27 percent, the output rppd 7 percent and the load resistor 6 percent.

The levers were then weighed against the supply current. Of the 19.6 uA of bias and dac current at tt, only about 3 uA is not needed for a function, so spending it on IB13 would gain under 0.1 dB and would also need new copy ratios and capacitors. The levers tried are below, each at the slow corner with code 4.

| Attempt | Result | Source and run |
|---|---|---|
| PMOS loads and copies of OTA1 at half width (W/L 3 to 1.5) | 40.52 dB, noise 193.2 to 187.9 uV, -40 dB amplitude 19.42 to 19.94 mV. With the core extracted, 40.13 dB. Kept. | schematic and extracted, dr bench (`signoff sim ... dr --corner slow`) |
| The same loads at a quarter (w=3u l=4u), or l=3u | Noise 0.41 dB lower, but at code 15 the loads leave the OTA1 cascodes no headroom and the operating point was not found. With the core extracted, l=3u gave 188.1 uV and a THD of -38.7 dB at 20 mV, so 39.9 dB. Rejected. | schematic, private noise runs; extracted, private THD run at 20 mV |
| z2 to z1 swing ratio moved by the feed and loop copy ratios, -33 to +20 percent | Every move raised the THD. z2 swing 1.5 times lower gave 38.3 dB, 1.2 times higher 38.6 dB, 5 percent higher 40.24 dB. The drawn ratio sits at the point where the two pairs' third-order terms cancel best. Rejected. | extracted, private THD runs at 20 mV |
| Damping copy from 0.5 to 0.53 | Q at code 4 falls from 1.053 to 0.987, so z1 swings less at f0 for the same input, while the noise above f0, which the damping does not set, stays the same. 40.69 dB, noise 190.9 uV, amplitude 20.67 mV. Supply current at tt 148.4 uA. Kept. | extracted, dr and idd benches |

Extraction itself cost 0.4 dB, almost all of it THD. With the capacitance of the nets inside cccdta2 removed from the extracted netlist the figure rose by 0.3 dB (private THD run), so the capacitance there moves the cancellation of the third-order terms.

## Operating point at the slow corner
The operating point of the whole circuit at the slow corner converged or failed with small changes to a deck, and the design review deck did not converge there at all. Private runs of the dr bench's deck at slow showed the cause. With z2 forced by a source anywhere from 0 to 0.9 V, every other node settled to the same state, so there is no second solution. With a .nodeset of z2 at 1.14 V the operating point converged, and with one at 0 or 0.3 V it failed. z2 is the node of the lossless integrator, with no DC path of its own, and while the simulator searched it fell towards ground, where Newton's steps on it ran away. An sg13_hv_nmos clamp from VDD with its gate on vcn now holds z2 above about vcn minus one threshold. It is off in operation (2 fA at fast). With it, the review deck converges at all three corners and no .nodeset is left in any bench. Some private variants of the core (a feed ratio 5 percent lower, for one) still did not converge at slow, so the margin is not large, and every sizing change is checked with the ac, dr and review benches at the slow corner.

## Level shifter floated mid-rail at power-up
A 1 ms ramp to 3.6 V at -20 C stopped with "timestep too small" at 600 us (startup bench at the crossing of ss MOS with bcs passives, and at slow with 3.6 V). While VDDD is below the NMOS threshold, neither input device of a level shifter conducts, and the latch floated with the TEST output between 0.3 and 1.4 V. It flipped once VDDD arrived, which disturbed vcp and stalled the run. Making one PMOS of the latch wider did not help, since the floating node still settled on the wrong side. Two small MIM capacitors now tie x to VDD and xb to VSS, so the latch comes up with its output low, and TEST stays low through the ramp (private run of the startup deck at slow and 3.6 V).

## Slow ramps stalled the simulator
With the level shifter mended, 1 ms ramps still stopped with "timestep too small", at 673 us at slow and 3.6 V and at 502.7 us at tt, always on an npn13G2 of the bias or the core. Gear or trapezoidal integration and a reltol of 1e-3 or 1e-4 all stopped at the same instant at tt. The saved waveforms showed the event: the level shifter of CODE2, whose input is high at code 4, flipped there as VDDD passed 0.60 V and switched the dac's leg on. The steps of the startup bench through a slow ramp were limited to 50 ns. They are now limited to 10 ns, and the tt run then completes with a start-up time of 0 us (private runs of the startup deck at tt, 1 ms ramp, with 20 ns and 10 ns). 20 ns was not enough.

## Loop break of the bias stability bench
At the crossing of ss MOS with bcs passives at 3.0 V, the operating point of the stab bench did not converge with its loop break of 1 MH and 1 F, while every other bench did. The break is now a 0 V series source at the gate of the copied drive transistor, which gives 84.1 degrees at slow against 83.4 degrees with the old break (stab bench).

## Start-up fault gave no figure at slow
With the circuit changes above, the planted fault that ties the start-up follower's gate to VSS left the startup deck's operating point unsolved at the slow corner, since a dead bias has no defined state there. ngspice then reported an error, and a run with an error gives no figure, so the fault was not caught at slow (sign-off run on a clean clone). The deck no longer runs an operating point. Its target is 1.025 VT ln 8, the middle of the model's PTAT drop over the corners, with the same 5 percent window. At slow the good circuit starts in 0 us and the planted fault gives 1e6 us (startup bench, with and without the patch applied to a copy).

## Model port with a negative capacitance
The first fit of the CCCDTA model stopped at tt because the input port of cccdta1 came out with a capacitance of -0.49 pF (model bench). The port is a common-base npn13G2 emitter, and at a microampere its current gain has already begun to fall at 1 MHz, so the emitter looks like a resistance in series with an inductance (0.2965 mS minus 2.9 uS imaginary). Each model port is now a series resistance and inductance with a capacitance across it, and the fit takes the inductance or the capacitance by the sign of the admittance's imaginary part.

## Model parameter named ln
The series inductance of the n port was first named ln. OpenVAF compiled the model without a warning, but ngspice never set the parameter, since ln is also the natural logarithm of Verilog-A, and the port stayed purely resistive. The pytest case that simulates block runs on the compiled model and fits them found it (0 against 0.87 uH). The parameters are now lsp and lsn. The model's f0 did not move, because the ports of cccdta1 carry only the input.


## Test-mode estimate refused noisy records
The first estimator fitted a second-order linear predictor to two nominal periods resampled at 64 points a period, and the test rows were met on noiseless transients. With the filter's own output noise at TOUT added (212, 344 and 611 uV rms at codes 0, 4 and 15 at tt, testmode bench's .noise run), it refused every single record at codes 0 and 4 at all three corners because the fitted poles came out real, and at code 0 it still refused 149 of 200 averages of 16 records at fast and gave a 95th-percentile error of 5.8 percent at tt and 6.9 percent at fast with 64 (the testmode bench's runs at each corner, read by the first estimator). The predictor weighs the noise above f0 as much as the ringing. The estimator is now a least-squares fit of a damped sinusoid with an offset to every sample of its window, started from a scan of f0 at Q = 1, and the tester averages records aligned on the TEST edge.

## Load column of the estimator read noisy records worse
The estimator first took the load's exponential, exp(-t/RC), as one more free column of its fit and kept its skip of 100 ns. Clean records through loads of up to 10 pF then read within 0.01 percent, but noisy ones read worse than before. At tt the 95th percentile with eight averaged records rose from 1.47 to 1.66 percent at code 0 and from 1.17 to 1.39 percent at code 4 (the testmode post script run on the bench's tt runs, extracted core), and on the estimator tests' seeded records a single record at code 4 and Q = 0.8 rose from 1.97 to 3.08 percent. A free exponential takes up the start of the window, where the ringing is largest.

Since the load's settling is fitted, the skip could be shortened. At 20 ns, just past the switching glitch, which settles in about 12 ns, the slow corner read 1.57 percent at code 15, above the 1.49 percent of the earlier sign-off, because the step still holds OTA2 off its rest point there and the noiseless ringing read f0 0.93 percent off. The skip is now 40 ns. Every corner and code then reads at or below its earlier figure, at most 1.47 percent, and the noiseless error at slow and code 15 is 0.42 percent (the post script with each skip from 20 to 80 ns, run on the runs of `make testnoise` on 4442466).

## Settling count of the sequencer truncated
The settling count of galcal was first written as 128 in a 7-bit constant. Icarus warned that the constant was truncated, which would have left no settling at all before the first trial. The constant is now 8 bits wide and the counter is loaded with 127, so that CALEN is high for 128 clocks before the first CALRST, which the logic bench checks clock by clock.

## Calibration replica: integrate and dump switches overlapped
The replica's output goes through one switch onto C_R while CALINT is high and through another to vd outside the window. Both were first driven straight from the level shifter of CALINT, whose two outputs cross at mid-swing, so for a few ns at the fall of CALINT both were on and vd, about 0.4 V above C_R, put 30 to 40 mV onto C_R at the end of every window. That is about a tenth of the 350 mV that C_R integrates, and the first whole-circuit trim search at tt (cal_mismatch deck, on 436e001) ended at t = 37 with f0 at code 4 at 1.126 MHz, 12.6 percent high. A pair of cross-coupled NOR gates now drives the two switches so that one is off before the other turns on, the comparator's phase logic takes the integrate switch's gate, and the same search ends at t = 12 with f0 at 1.003 MHz (the cal_mismatch deck at tt through signoff sim, on the schematic with the extracted core).

## Trim change dipped the dac's gate line
The trim segments of the dac's diode were first switched at their gates: a pass switch put vgd on a segment's gate and a pull-down held it at VSS. On a change of the trim the two switches of a segment overlapped at mid-swing and shorted vgd to VSS for a moment, and a segment turned on drew its gate charge from vgd. vgd fell from 0.65 to 0.53 V and took about 0.2 us to recover, which moved the replica's tail during the next window (private whole-circuit transient with the trim stepped). Every segment's gate now stays on vgd and one switch in its drain turns it on, and vgd moves to its new level within 0.1 us without a dip (the same transient).

## Calibration replica's nodes floated with CALEN low
With CALEN low the replica's string, dump follower, output mirror, C_R, preamplifier tail, latch tail and delay source had no defined level, since their bias lines are off. Small devices on enb or en now pull each of them to a rail while CALEN is low, so that the whole circuit's operating point has one solution and the replica draws leakage only.

## Replica latch favoured one decision
The comparator's latch first drove the decision's inverter from one side only. The lighter side of a latch falls first, so the latch leaned to one answer. Each side now drives an inverter of the same size (private runs of calrep).

## Replica's dump moved the string
Outside the window the replica's output first went into vo, the start level of C_R and the top of the rppd string, and each switch of the output moved vo and the string's current. The output now goes to vd, which a diode on vo and a follower of the same density hold within a few mV of vo. The follower first shared its gate with the string's top on ir, and its steps took 0.5 us to settle there; it now has its own gate (private runs of calrep).

## Steps on the string's bottom
The string first ended in a current sink. A step of the replica cascode's current on vt then moved the string's current, and with it V_in and V_ref. The string now ends in a diode, whose current does not follow vt (private runs of calrep).

## Strobe delay kicked the preamplifier's tail
The current source that discharges the strobe delay first hung on the replica's PMOS bias line, which also sets the preamplifier's tail, and each start of the delay kicked the tail just before the latch fired. It now copies the string's bottom diode on vt (private runs of calrep).

## Level shift of CALCMP flipped by itself
The low-voltage latch that takes the decision down to VDDD was first left to hold its state alone, and it flipped in transients with steps of a few ns. One of its sides is now always pulled down, yb while the decision is high and y otherwise (private runs of calrep).

## Slow-corner runs four times slower with the trim
With the trim's segments and calrep in the circuit, whole-circuit transients at the slow corner spent most of their time factoring the matrix: a 2 us transient of the dr deck at slow took 120 s, 31.7 s of it in the transient's factorisations, against 29 s and 1.5 s at tt (private runs of the dr deck's circuit, extracted core, 5611 equations), and the 1 ms ramps at slow ran past signoff's 30-minute time-out in CI. The per-iteration factor time was 13.7 ms at slow and 0.75 ms at tt on the same matrix, so the ordering, not the size, had grown: at -20 C many entries lie below the sparse solver's default pivot threshold of 1e-13, so it chose pivots off the diagonal and filled the matrix in. With pivtol=1e-20 in the sign-off's [spice] options the same run took 32 s and 1.7 s of factoring, and both 1 ms ramps at slow ran through in 23 minutes each, beside three other runs (`signoff sim signoff/galpilot.toml startup --corner slow`). Leaving out the trim's series stacks (4.7 ms an iteration) or calrep (5 ms) had helped less.

## Trim search's transient stopped by the simulator
The cal_mismatch deck searches the trim on the whole circuit in galcal's bit cycle, each trial from the operating point. Its transients stop with "timestep too small", an npn13G2 of the bias or of the replica failing its convergence test, in some trials, mostly within 40 ns after CALINT falls, where the comparator's strobe delay runs and the latch fires. The same trial passes or stops with small changes of the tolerances, so the stop is the simulator's, and the circuit's waveforms up to it are smooth. Five attempts were made, each run through signoff sim at tt, slow and fast on the schematic with the extracted core:

1. The two circuit faults above (the overlapping integrate and dump switches and the trim's gate switching) were mended, and the search was run as one transient that pauses before each CALRST. At tt it ran through once with the sign-off's tolerances and a 1 pA rshunt, which the operating point with CALEN high needs (trim 12, f0 at code 4 at 1.003 MHz, 0.35 percent off), and stopped in the first decision after a later change to the comparator's phase logic.
2. Tolerances were varied in about 30 private runs of that transient at tt: reltol 1e-4, 3e-4 and 1e-3, the largest step 5, 10, 20 and 50 ns, gmin, abstol, vntol, chgtol, itl4, maxord 2, the trapezoidal method (which ran through but let the latch decide against a 16 mV input) and KLU (which stopped at the first point). Each setting that ran through at one corner or state stopped at another: with reltol 1e-3 and abstol 1e-10 the search ran through at tt (0.49 percent) and stopped at slow and fast.
3. The extracted core had left the kit's default of self-heating on its 30 npn13G2, whose VBIC temperature came out NaN once in every run; the extraction now gets selft=0 back, as the schematic has it, which removed the NaN and not the stops. Each trial was then made a short transient of its own from the operating point with CALEN high at its trim, and a trial that stops is run again with a shorter step and then at reltol 1e-4. The search then ran through at tt (2 tries run again, trim 9, 0.78 percent), slow (1 try, trim 46, 1.87 percent) and fast (9 tries, trim -41, 0.30 percent), but signoff reads the logged stop of a try as a failed run and gives no figure.
4. The trim and CALEN became parameters of the fixture's buffers, set by alterparam and reset before each trial, so that each trial starts on a circuit built again with the run's mismatch draw kept, and the trials kept the sign-off's reltol of 1e-4 in place of the deck's 1e-3; the retries were dropped. The search then ran through at tt (trim 9, 0.78 percent) and fast (trim -41, 0.30 percent) and stopped at slow in its seventh trial (t = 45) at 1.528 us, as the strobe delay's slow inverter switched. With the replica's balance then raised by three eighths of a string unit (cells/calrep.sp), the same deck ran through at fast (trim -38, 1.0077 MHz, 0.77 percent) and stopped at tt in its second and seventh trials (t = 64 and 11, both at 1.519 us) and at slow in its seventh (t = 45, 1.528 us). 26 single trials at the three corners, the codes each search passed and those beside its result, were then run privately with six settings: the sign-off's tolerances (1 stop, at slow t = 45), abstol 1e-11 (4 stops), gmin 1e-10 (1), pivrel 1e-2 (1), the trapezoidal method (2) and, for the stopped trials, KLU and bypass=0 (the same stops at the same instants). rshunt of 1e10 and 1e9 in place of 1e12 (1 and 4 stops), and a faster inverter or the two inputs of the strobe's NAND swapped in calrep (1 stop each) did not help either. A stop is reproducible to the picosecond in its trial and moves with the setting, the sparse solver or KLU alike, and lies at an edge of CALINT or of the strobe delay, while the bias whose npn13G2 is named stays still to five digits.

5. The same search over the 30 mismatch samples at tt (`make calmismatch` on e41908a, stopped after 9 samples) stopped in 5 of the first 9, at the same two edges. Three of the trials that had stopped were run privately with reltol 1e-5 and with trtol 1 in place of the default 7, and all ran through; with trtol 1 all 26 single trials ran through, in 1.5 times the time. The deck now sets trtol 1. It moved the decisions next to the balance by a code or two at fast, slow and tt against the runs at the default trtol, as a tighter control of the integration error may.

With trtol 1 the search ran through at the three corners, and the row cal_search_f0 holds: trim 11 and f0 at code 4 0.05 percent off 1.000 MHz at tt, trim 47 and 1.38 percent at slow, trim -39 and 0.42 percent at fast (`signoff sim signoff/galpilot.toml cal_mismatch --corner tt,slow,fast`, extracted core, 8.3 minutes each beside one another).

## Calibrated f0 over mismatch: one sample 5.2 percent low
The trim search over the 30 mismatch samples at tt (`make calmismatch` on a33178a, doc/records/cal_mismatch.md, extracted core) narrowed the sigma of f0 at code 4 from 9.94 to 1.94 percent, but sample 23 ended 5.20 percent low, over the row's 5 percent, and four samples beyond the 3 percent aim, all low. The core's own ratio of f0 to its tail currents spreads with a sigma of 1.17 percent, which no replica sees, so about 1.5 percent is the replica's. The likeliest part is the sink-to-sink mismatch of the dac: the replica's tail sink (XMotr, 40u by 2u) and the core's tail sinks (XMo13, 120u by 2u, and XMo23, 30u by 2u) each draw their own threshold mismatch. The kit's mismatch library gives the hv NMOS a threshold sigma of 7 mV over the square root of the gate area in square microns, so by hand, with gm/I of about 17, 18.5 and 12 per volt at their inversion, the replica's sink spreads by 1.33 percent and the core's pair moves f0 by 0.88 percent; with the core's 1.17 percent these add to 1.98 percent, close to the 1.94 measured. This is the first attempt at the row. Doubling the length and width of the three sinks would halve their term, but the diode that they copy and its trim segments are of 2 um units, so a longer sink alone moves every tail current, and the dac would be redrawn in longer units as a whole.

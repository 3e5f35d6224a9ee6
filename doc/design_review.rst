Design review
=============

The plan of galpilot was reviewed before design by reading and hand calculation, with no simulation. This table keeps every fault that the reviews showed, with its failing case, its severity, the fix in the design and the row or run that now covers it. Findings 1 to 9 came from the first review of the plan, and findings 10 to 13 from a second one. Findings 14 to 22 came from a review of the first circuit, of its sign-off and of the plan for the drawn core and the model. Findings 23 and 24 came up while the model was fitted. Findings 25 and 26 came from a review of the test mode on the record that a tester takes, with noise drawn from the .noise density of the testmode bench, findings 27 and 28 from a review of the test mode on a tester's own load and digitizer, findings 29 to 32 from the review of the calibration plan, on its logic, findings 33 to 36 from the review of the calibration's analog blocks, and finding 37 from galcal driving the whole circuit. Figures in the failing cases are from the hand calculations of the reviews or from the runs that they name. Covering figures of findings 2 to 13 are from schematic runs of the first circuit. Those of findings 1 and 6 and of findings 14 to 21 are from runs with the core drawn and extracted. Those of findings 29 to 32 are from the logic bench, ``make logic`` on a5e82b2, which simulates the RTL of galcal in Icarus against a model of the replica and the trim. A figure beside a row name is from the signoff run, and the other runs are named beside their figures. A run named "signoff" is ``signoff run signoff/galpilot.toml`` on the commit that holds this file. A run named "review bench" is ``signoff sim signoff/galpilot.toml review --corner C`` on the same design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, with its result
   * - 1
     - Damping and loop copies fed into p1 and n1, which the 1 kOhm source also drives, so f0 and Q followed the driver's impedance (0.48 MHz and Q = 2.06 at code 4).
     - blocks f0, Q, THD, DR, pilot, test rows
     - p1 and n1 carry the input alone. Damping and loop are push-pull copies summed at z1, and the feed pair drives the undriven ports of cccdta2.
     - Review bench with source resistances of 0, 1 and 2 kOhm, extracted core. f0 is 0.7945, 0.9534 and 1.1631 MHz and Q is 0.9866, 0.9951 and 1.0077 at slow, tt and fast, the same in all three cases within 0.002 percent.
   * - 2
     - Single-ended copies put code-scaled DC into fixed PTAT port sinks, which cut the cccdta2 port npn off from about code 10.
     - blocks f0_code15, q_code15
     - Only the feed pair lands on ports, and the dac adds 0.8 Iu (2 + code) to each cccdta2 port sink.
     - Rows f0_code15 and q_code15 (met at every corner, 2.239 MHz and Q = 1.161 at slow). Port collector currents at code 15, slow, printed by the ac deck of the signoff run: 6.20 and 6.20 uA in cccdta1, 2.16 and 2.17 uA in cccdta2 (2.31 uA at code 0).
   * - 3
     - Dynamic range was budgeted at typical only, and the slow corner loses 2.8 dB.
     - blocks dr at slow
     - Budget at slow, z2 swings 1.6 times z1, and the output path is kept quiet: the first OTA's PMOS loads and copies run at a low W/L with no cascode, and its NMOS turning mirror has 20 kOhm of rppd degeneration.
     - Row dr: 42.3 dB at tt, 40.04 dB at slow, 44.4 dB at fast. The -40 dB amplitude and the noise are printed beside it (19.4 mV and 193 uV at slow).
   * - 4
     - Mirror poles at 50 f0 raise Q to 1.11 to 1.40 and shift f0 by about 3 percent.
     - degrades Q rows and model_f0
     - Each mirror, cascode and port pole sits well above f0, and the ac bench prints the excess phase of the second integrator at f0.
     - Rows q_code4 (1.064 worst, fast) and q_code15 (1.248 worst, fast). Excess phase at tt (ac bench, signoff run): 1.2 deg at code 0, 3.1 deg at code 4, 7.8 deg at code 15. The model's pole is not built yet.
   * - 5
     - A large test step detunes OTA2, a predictor with no constant term reads the TOUT offset as an f0 error, a fixed skip is too long at code 15, and f0 read from v(OUT) carries the pad pole.
     - blocks test_f0
     - Step of IB13/24, a predictor with a constant term, a skip of five load time constants or a tenth of the period, and f0 measured on the load current.
     - Row test_f0: 0.91, 1.20 and 0.67 percent at tt, slow and fast. Estimator tests at codes 0, 4 and 15 with offsets of both signs.
   * - 6
     - VCMI is a bare replica port, so a 1 uA load moves it by 18 mV.
     - degrades the gain
     - VCMI is sense only, at most 0.1 uA and 10 pF, and the benches load it with 10 pF. The replica runs at 1 uA, so its output resistance is about 26 kOhm.
     - Review bench with 0.1 uA drawn from VCMI, extracted core: the gain at f0 rises by 0.47 dB at tt and 0.36 dB at fast, within 0.5 dB, but by 0.60 dB at slow, which is open in the pending list. f0 moves by under 0.01 percent at every corner.
   * - 7
     - The corner shifts of +22 and -17 percent leave little margin at fast when typical is centred near 0.98 MHz.
     - degrades f0_code4
     - The capacitor units centre the typical f0 at 0.965 MHz.
     - Row f0_code4: 0.801, 0.965 and 1.182 MHz at slow, tt and fast.
   * - 8
     - Start-up timed from the start of a 1 ms ramp cannot meet 50 us.
     - blocks startup
     - startup_us is timed from the end of the ramp.
     - Row startup at ramps of 10 us and 1 ms: 0 us at every corner, since the unit current has settled before the ramp ends.
   * - 9
     - More than 5 MOhm on each z node cannot be met, and a sentence on the noise bandwidth was ambiguous.
     - cosmetic
     - The rule is 1 MOhm, and the sentence was rewritten.
     - None needed.
   * - 10
     - At power-up the feed copies can source more current into p2 and n2 than their sinks take, so the port emitters float towards VDD and reverse-bias the emitter junctions.
     - breakdown at power-up
     - An sg13_hv_pmos clamp from each of p2 and n2 to VSS, with its gate on the port base line, holds the port below vbp plus one threshold. It is off in operation.
     - Own rows npn_vce and port_veb of the startup bench at codes 4 and 15: VCE at most 1.51 V (fast, code 15), reverse VEB at most 0.83 V (slow, code 15).
   * - 11
     - The start-up figure was taken against the run's own final value, so a bias stuck near zero current would pass.
     - hides a dead bias
     - The target is the model's PTAT drop, 1.025 VT ln 8 (the model lies 1.6 to 3.4 percent above VT ln 8 over the corners), with a window of 5 percent, and the bench prints 1e6 unless the last point is inside the window. It takes no operating point, since a dead bias leaves the solver without one and the run would give no figure.
     - Row startup. The planted fault tests/faults/startup_dead.patch, a start-up follower whose gate is tied to VSS, makes the row fail at every corner in the signoff run.
   * - 12
     - The f0 error rows had an upper limit only and the error was not defined as a magnitude, so an estimate 10 percent low would pass.
     - hides a wrong estimate
     - f0_err_pct is 100 abs(f0_test - f0_ac) / f0_ac. The model's figure will be defined the same way against the extracted core.
     - Tests of galpilot.testmode with the estimate both above and below the AC figure. The model row is not built yet and is on the pending list.
   * - 13
     - A few millivolts of differential DC at the input must be absorbed by OTA2's loop copy, whose range falls with the code, so f0 and Q drop at low codes.
     - detunes codes 0 and 1
     - The pin table allows 2 mV of differential DC at the input.
     - Own row input_offset: f0 at codes 0 and 1 moves by at most 1.95, 2.77 and 1.37 percent at tt, slow and fast with 2 mV of either sign, against 3 percent.
   * - 14
     - Dynamic range at the slow corner was 40.04 dB against 40, a margin that extraction or a solver tolerance could take away. More IB13 lowers only the OTA1 pair's share of the noise and the supply current had 2.4 uA left.
     - degrades dr at slow
     - The noise was split per source at slow and each lever tried (design failure notes, dynamic range). The OTA1 loads and copies run at half width, and the damping copy is 0.53, which centres Q on 1.
     - Row dr: 40.69 dB at slow with the core extracted (dr bench), with 20.67 mV at -40 dB THD and 190.9 uV of noise. Row idd: 148.4 uA at tt (idd bench).
   * - 15
     - The operating point at the slow corner failed in some decks, the review deck among them, so a mismatch sample or a crossing could void a row.
     - blocks rows at slow
     - The cause was the lossless integrator node z2, which the solver let fall towards ground. A clamp from VDD with its gate on vcn holds it, off in operation. No bench uses a .nodeset.
     - Review bench at slow, tt and fast (finding 1). Each of the 30 mismatch samples of the ac bench gave its figures in the signoff run (rows q_mismatch, f0_code0_mismatch and f0_code15_mismatch). In the crossings record every bench finds its operating point at every crossing. Two 1 ms power-up ramps at code 15, at two hot crossings, stop in the transient instead, and are open in the pending list.
   * - 16
     - The vbp line (follower, Qb and Mc, with Cx as its dominant pole) is a feedback loop with no stability figure.
     - hides an oscillation
     - The stab bench breaks this loop too, at the follower's gate, and prints its phase margin.
     - Own row vbp_pm: 89.4, 89.4 and 89.5 deg at tt, slow and fast in the signoff run.
   * - 17
     - The test-mode row ran at code 4 only, and the testmode deck's nominal period was written for code 4.
     - hides a test-mode error at the code edges
     - The deck takes the nominal period and the record length from the code.
     - Own row test_f0_edges at codes 0 and 15: at most 0.93 percent at tt, 1.94 percent at slow (code 15) and 0.43 percent at fast in the signoff run.
   * - 18
     - Mismatch was run on Q only, while the first cut's f0 at code 0 spread from 0.13 to 0.38 MHz.
     - hides a yield loss at codes 0 and 15
     - Own rows on f0 at codes 0 and 15 over the 30 samples that q_mismatch runs.
     - Own rows f0_code0_mismatch and f0_code15_mismatch in the signoff run: f0 at code 0 from 0.258 to 0.374 MHz and at code 15 from 2.287 to 3.052 MHz over the 30 samples.
   * - 19
     - More IB13 was assumed to buy dynamic range in proportion, while the OTA1 pair holds only part of the noise at slow.
     - blocks the planned margin
     - The split showed that 80 percent of the input-referred noise lies above 5 MHz, where the OTA1 pair and its output path dominate, so the levers were budgeted from it (finding 14).
     - The split and each attempt in the design failure notes.
   * - 20
     - Under a layout fault only nets labelled in the top cell can be probed, and the benches probe z2 and the inner collectors, so a layout fault aimed at a row would void the run.
     - hides the layout fault
     - z2 and the port and pair collectors carry text labels in the top cell, not pins. The planted layout fault wires one C2 unit's top plate to z1, which LVS sees.
     - The fault core_c2_unit in the signoff run of signoff/core.toml fails LVS (33 and 15 units against 32 and 16).
   * - 21
     - Removing every estimated wire load from the core would leave the nets between blocks (isp, isn, iout, z1 to the test block, inp, inn), whose wiring is not drawn, with none.
     - breaks the rule on estimated wire loads
     - Only nets inside the core lose their estimates. The loads between blocks are in cells/galpilot.sp (20 fF on z1, isp, isn, inp and inn, 30 fF on iout).
     - Read in cells/galpilot.sp. The rows of the signoff run simulate the extracted core with these loads around it.
   * - 22
     - A model fitted from block runs follows a circuit fault. A fault that halves the feed copies moves the model and the core together (0.965 to 0.68 MHz), so model_f0 still passes, and a fault in a drawn cell's schematic only fails LVS.
     - hides a fault that moves the model
     - The model bench biases the extracted core from the real bias and dac, and prints the model's own f0 beside the error. An own row holds that f0 at code 4 to 0.75 to 1.25 MHz. The planted fault gives the dac's OTA1 tail sink 30 fingers where 60 are meant.
     - Own row f0_model: 0.954 MHz at tt (model bench). With the fault applied to a copy, IB13 halves and the model gives 0.679 MHz at tt against 0.679 MHz for the core (model bench on the patched copy), so model_f0 passes and f0_model fails. The fault dac_tail_half of the signoff run plants it.
   * - 23
     - The planned model gave each port a resistance with a capacitance across it, but the input port of cccdta1 is a common-base emitter whose admittance is inductive at f0 (0.2965 mS minus 2.9 uS imaginary at tt), so the fit found a negative capacitance.
     - blocks the model fit
     - Each model port is a series resistance and inductance with a capacitance across it. The fit takes the inductance when the admittance is inductive and the capacitance when it is capacitive.
     - Model bench at tt, slow and fast: model_f0 0.061, 0.047 and 0.089 percent. A pytest case simulates the block runs on the compiled model and gets its parameters back.
   * - 24
     - The ports of each CCCDTA share their base line, so 1 V on one port draws 4.5 percent of its own current from the other (cccdta1, tt). Ports fitted from one port at a time would be 4.5 percent off in the differential drive that the filter applies.
     - degrades model_f0 and the model's gain
     - Each port is fitted to its differential admittance, and the two differencer gains are solved from both single-port runs together, so that the model gives the circuit's currents for a differential drive exactly at f0.
     - Pytest case with coupled ports. Model bench: gain at f0 463.9 uS for the model against 460.0 uS for the core at tt.
   * - 25
     - The test rows were met on noiseless transients only. TOUT carries 212, 344 and 611 uV rms at codes 0, 4 and 15 at tt (186 to 708 uV over the corners) against a first ringing peak of about 11, 25 and 58 mV. On records with that noise the second-order predictor refused every single record at codes 0 and 4 at every corner ("the fitted poles are real"), refused 149 of 200 averages of 16 records at code 0 at fast, and at code 0 reached 5.76 percent at tt and 6.87 percent at fast at the 95th percentile with 64 averaged records (testmode bench at each corner, the new post script run on the first estimator).
     - blocks the test mode in production
     - The tester averages eight records aligned on the rising edge of TEST. The estimator fits a damped sinusoid with an offset to every sample of its window, started from a scan of f0 at Q = 1, and refits with the residual's noise colour whitened. The skip is five load time constants at every code, since at code 0 a tenth of the period cut the largest part of the ringing (40 ns since finding 27). The testmode bench runs .noise at TOUT with TEST high and adds noise drawn from it to its transient record before it estimates.
     - Rows test_f0 and test_f0_edges on eight averaged noisy records: worst 1.09 percent at code 4 (slow) and 1.47 percent at codes 0 and 15 (tt), against 3.25 to 3.29 percent for a single record at code 0 (record of the test-mode f0 and Q errors, ``make testnoise`` on c9dcae3). Estimator tests on damped sinusoids with seeded band-limited noise at one, four and 16 records, at codes 0, 4 and 15 and Q of 0.8, 1 and 1.25, and with noise coloured like the filter's.
   * - 26
     - One seeded noise draw lets a row pass or fail by chance. With eight averaged records, single draws at one point read anywhere from 0.005 to 2.40 percent (slow, code 4), and a single record reached 5.35 percent (fast, code 15), over the 3 percent limit, while its 95th percentile is 3.25 percent. Dividing the whole density by the square root of N would also average away the flicker that neighbouring records share.
     - hides a test-mode error
     - The post script draws 200 seeded bursts, each one continuous noise sequence over 64 TEST cycles cut at the rising edges of TEST, and the rows judge the 95th percentile. Every burst holds the same noise for any record count, so the bench and the record of counts agree.
     - The 95th percentile with eight records moves by at most 0.23 points between three seeds at any corner and code (1.08 to 1.58 percent, private runs of the post script on the runs of ``make testnoise`` on a914961). Post-script tests pin the nearest-rank percentile in both orders, a percentile that falls on a refusal, and an error that grows with the noise.
   * - 27
     - The fit assumed the testbenches' TOUT load of 20 kOhm and 1 pF, while a probe card, socket and trace add several picofarads. A clean ringing of Q = 1 through 20 kOhm and C, sampled at 1 ns, read f0 off by -0.03, -2.26, -10.63 and -23.60 percent at code 4 with 1, 2.5, 5 and 10 pF and by -5.88 percent at code 15 with 2.5 pF, and was refused at code 15 with 10 pF (the estimator of cfe84b1 on records of galpilot.synthetic, a script outside the project). The skip of 100 ns leaves the load's own exponential in the window, where it pulls the damped sinusoid.
     - misreads good parts on a tester's load
     - The tester states its load's time constant, ``estimate(time, voltage, period, load_tau)``, 20 ns by default, and the load's exponential at load_tau is one more linear column of the fit. Since the load's settling is fitted, the skip is 40 ns, past the switching glitch and the step's first upset of OTA2. A free column with the old skip read noisy records worse (design failure notes). A load_tau that is not a positive finite time, or is over the nominal period, is refused.
     - Estimator tests on records through 1, 2.5, 5 and 10 pF sampled at 1, 5 and 10 ns at codes 0, 4 and 15: clean within 0.5 percent and eight averaged noisy records within 3 percent at the 95th percentile, a load stated 10 percent low or high moving f0 or Q its way, and a bad load_tau refused. ``make testnoise`` on c9dcae3, testmode bench at tt with 10 pF on TOUT and load_tau = 200 ns: eight averaged records read f0 within 1.53, 1.31 and 1.09 percent at codes 0, 4 and 15 at the 95th percentile, against 1.47, 1.00 and 0.87 percent with 1 pF.
   * - 28
     - The estimator refused a record sampled more coarsely than a two-hundredth of the nominal period (5 ns at code 4, 1.77 ns at code 15). A 100 MS/s digitizer was refused at codes 4 and 15, and 200 MS/s at code 15 (the estimator of cfe84b1 on the same records), although the fit needs far fewer samples.
     - refuses good parts on a tester's digitizer
     - The estimator asks for 16 samples a nominal period in its window, and the bins of its noise whitening are never narrower than the widest sample step. The datasheet asks for 100 MS/s or more behind an anti-alias filter whose band edge lies at 20 MHz or above.
     - Estimator tests at 5 and 10 ns (finding 27), a record of 15 samples a period refused and one of 16 read within 0.1 percent, and a single anti-alias pole at 20 or 40 MHz ahead of 100 MS/s moving f0 by under 0.3 or 0.05 percent at code 15. ``make testnoise`` on c9dcae3: eight averaged records read f0 within 1.51 percent at 5 ns and 1.49 percent at 10 ns at the 95th percentile at every corner, code and load, with the noise band-limited at the step's Nyquist frequency.
   * - 29
     - The sequencer set the sign bit first on a two's-complement trim, so its first trial was the most negative code, which a typical part keeps. Every result then lay below t = 0. In the review's plan, with a 7-bit trim, a typical part stopped 5.6 percent low and a slow one 21 percent low.
     - blocks the calibration rows
     - The successive approximation works on the offset-binary code u = t + 128 from its top bit down, so its first trial is t = 0, and trim shows t = u - 128 throughout.
     - Logic bench: a balance half a step above each of the 256 codes from -128 to +127 ends on that code, and balances beyond both ends end on -128 and +127 (failures = 0 of 293 checks). The planted fault galcal_keep_bit, which keeps bit 4 of u when CALCMP is high, fails 139 checks (the same testbench on a patched copy).
   * - 30
     - LOAD and START together left the loaded code's lower bits in every trial, since the trial set one bit at a time onto whatever TRIM held.
     - blocks the calibration rows
     - A rising START clears TRIM to t = 0 before the first trial, and LOAD is ignored while a calibration runs.
     - Logic bench: LOAD and START raised together for one clock and held together for eight clocks both give a trim of 0 when CALEN rises and end on the balance's code, and START and LOAD during a calibration change nothing.
   * - 31
     - The replica's tail is one more sink of the dac, so it follows the code. A calibration at the chip's own code would balance the gm of another tail current. At code 15 the replica's gm is 17/6 of its value at code 4, so the trim would run to its lowest code.
     - blocks the calibration at codes other than 4
     - galcal drives CODE to 4 while CALEN is high and passes CODE_IN through otherwise.
     - Logic bench: with CODE_IN at 9 and then 13 during a calibration, CODE reads 4 on every clock with CALEN high and the result is the balance's code, in a model whose replica gm scales with (2 + code)/6. CODE follows CODE_IN at once after DONE.
   * - 32
     - A window chopped in two halves, + then -, leaves a residue of (V_os/V_in)(2 skew/T) for a fixed skew between CALINT and CALCHP, 0.7 percent for 3 ns with the replica's offset at 3 sigma.
     - degrades the calibration at 3 sigma
     - The window is chopped + - - + over 8, 16 and 8 clocks, so that both edges of CALCHP move by the same skew and the residue cancels.
     - Logic bench: the control lines of one calibration match the planned 128 clocks of settling and 4, 32 and 4 clocks a bit with CALCHP high for the middle 16, clock by clock. A replica offset of plus and minus 40 percent of V_in with CALCHP 3 ns late, with the balance a tenth of a step above the code, ends on that code at six codes. A copy of galcal chopped 16 and 16 failed 7 checks (the same testbench on a copy edited outside the project).
   * - 33
     - A PMOS copy of the dac's reference as the replica's tail would not see the sinks of the dac: over 30 mismatch samples at tt the dac from Iu to the tails spreads with a sigma of 2.0 percent (a review deck of the extracted core).
     - degrades the calibration over mismatch
     - The replica's tail is one more NMOS sink on the dac's gate line vgd (cells/dac.sp, XMotr), sized with the sinks of IB13 and IB23 and to be drawn in common centroid with them, and off while CALEN is low.
     - The trim search over the 30 mismatch samples at tt, outside CI (``make calmismatch`` on a33178a, doc/records/cal_mismatch.md, extracted core): the sigma of f0 at code 4 falls from 9.94 to 1.94 percent, 29 of 30 samples end within 5 percent and sample 23 at 5.20 percent (signoff/pending, cal-mismatch). Row cal_search_f0 at the three corners (finding 36). Supply current with CALEN high, row idd_cal: 12.84 uA more at tt, 9.87 at slow and 16.95 at fast (CI run of 621976b, extracted core).
   * - 34
     - A quad of single npn13G2 devices as the replica's pair leaves 2.2 percent of chopping residue at 3 sigma, since the kit draws a 10 percent area mismatch per instance.
     - degrades the calibration at 3 sigma
     - 16 Nx=1 instances a side in a 4 by 8 common-centroid order (cells/calrep.sp), 0.28 percent of residue at 3 sigma by the same hand calculation, and the integration chopped + - - + (finding 32).
     - The trim search over the 30 mismatch samples at tt, outside CI (``make calmismatch`` on a33178a, extracted core): 29 of 30 samples within 5 percent, the worst 5.20 percent, and a sigma of 1.94 percent after the search, against the core's own 1.17 percent. It has no row of the sign-off (signoff/pending, cal-mismatch).
   * - 35
     - The trim must reach a part 25 percent low by mismatch at the slow corner, which needs M = 1.71, and a part that high, with steps fine enough for the 3 percent aim.
     - blocks the calibration at the corners
     - The trim sizes the diode that every sink copies, M = 15/D with D from 7.06 to 23.0 fingers in sixteenths of a finger, so M runs from 0.652 to 2.124 in steps of at most 0.86 percent. Each segment's drain, not its gate, is switched (design failure notes).
     - Rows trim_m0, trim_low, trim_high, trim_step and trim_monotonic, met at every corner: 0.144, 0.166 and 0.122 percent; 0.6529, 0.6530 and 0.6528; 2.1244 at each; 0.830, 0.861 and 0.802 percent; no reversal, at tt, slow and fast (``signoff sim signoff/galpilot.toml trim --corner C``, schematic).
   * - 36
     - The kit draws each device's mismatch in the order in which the netlist expands, so a deck of the replica, bias and dac alone draws other values than the whole circuit for the same seed, and a trim found there belongs to another part.
     - invalidates a mismatch figure of the calibration
     - The search runs on the whole circuit (benches/cal_mismatch.sp), with the trim and CALEN set by alterparam and reset, across which a run keeps its mismatch draw.
     - Row cal_search_f0 at the three corners: f0 at code 4 0.05, 1.38 and 0.42 percent off 1.000 MHz after the search at tt, slow and fast (trims 11, 47 and -39; ``signoff sim signoff/galpilot.toml cal_mismatch --corner tt,slow,fast`` on a33178a, and the CI run of 621976b, extracted core). The 30 mismatch samples run outside CI (``make calmismatch``).
   * - 37
     - The replica's balance was set on a bench whose trials each start from the operating point, with C_R a few mV low. galcal's back-to-back search ends several steps higher.
     - degrades the calibration
     - Open.
     - No bench runs galcal with the circuit.

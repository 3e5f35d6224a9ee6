# galpilot

galpilot is a hard IP block for optical transceiver chips on IHP SG13G2. It is a continuous-time bandpass filter with a Q of 1 whose centre frequency is set by a 4-bit code, f0 = (2 + code)/6 MHz, and it extracts the pilot tone of the monitor-photodiode path. Two current-controlled current-differencing transconductance amplifiers (CCCDTAs) and two grounded cap_cmim capacitors form a transadmittance biquad. A PTAT bias generator sets every transconductance, so f0 depends on an rppd resistor and the MIM capacitors only. A test mode lets a production tester ring the filter and estimate f0 and Q from the ringing.

The [galpilot datasheet](doc/datasheet.md) is the user guide. It gives the pins, the operating conditions, how to drive the filter, every row with its source and run, the test mode, the Verilog-A model and the known limits.

## Set-up

Set up and run the sign-off of the filter on a fresh machine:

    python3 -m pip install -r requirements.txt && make signoff

Set up and run the tests of the Python code:

    python3 -m pip install -r requirements.txt && make test

ngspice 45, KLayout, OpenVAF, Icarus Verilog, OpenROAD and Yosys with the kit's stock OpenROAD flow under $FLOW_HOME, the machine's `signoff` command and the IHP SG13G2 kit under $PDK_ROOT must be installed, as they are on the project's machines. `.ci/run` installs Icarus from the distribution when it is missing. `bash .ci/run` runs both commands and prints signoff/pending.

```
  CLK RST_N START LOAD TRIM_IN CODE_IN
   |    |     |    |      |       |
 +-v----v-----v----v------v-------v--------+
 | galcal (rtl/galcal.sv, chip's VDDD logic)|<------------------------- CALCMP
 +---+---------+---------------------------+                              ^
     | CODE    | TRIM[7:0], CALEN, CALRST, CALINT, CALCHP                  |
     |   TEST  |                                       (VDDD levels)      |
 +---v----v----v-------------------------------------+                    |
 |                    lshift x17                      |                    |
 +---+----+----+--------------------+----------------+                    |
     |    |    | trim               | CALEN, CALRST, CALINT, CALCHP        |
     |    |    |                    v                                      |
     |    |    |       +-------------------------------------------+       |
     |    |    |       | calrep: replica pair on the dac's sink,   |-------+
     |    |    |       | C_R, rppd string, comparator, level shift |
     |    |    |       +------^-----------------^------------------+
     |    |    |              | itr             | ir (untrimmed Iu)
     |    |    v              |                 |
 +------+  Iu +v----+         |                 |
 | bias +---->| dac +---------+                 |
 +--+-+-+     +--+--+                           |
    | +-----------------------------------------+
    |            +---------+ IB13, IB23, port sinks
    | port bias, cascode   |
    | lines, VCMI          |
    |              +-------v-------------------------------+
INP-+--- 1k ext -->| p1,n1 cccdta1 --feed pair--> p2,n2     |
INN-+--- 1k ext -->| z1 (C1) <-- damping, loop  cccdta2 z2 (C2)| core
                   | output copy ---------------------+      |
                   +------------^---------------------|------+
                         step into z1                 | iout
                   +------------+---------------------v------+
                   | testblk: switched step, TG OUT / TOUT    |---> OUT, TOUT
                   +------------------------------------------+
```

## Results

Every figure below is from the whole circuit with the core drawn and extracted (capacitance only) and the other blocks as schematics, from the CI run of `signoff run signoff/galpilot.toml` on a clean clone of 8d92285. The CI run of 621976b, whose circuits add the calibration's blocks (all off while CALEN is low) and whose extracted core has selft=0 on its npn13G2, holds every row as well; its figures, and those of the calibration's rows, are in the datasheet's table of rows. The circuits and the layout are those of 6d02da1, and the CI runs of 6d02da1 and ba09618 gave the same figures for every row that the runs share except the two test rows, which read the test-mode estimator. The CI run of e126242, which adds the calibration sequencer, gave the same figures for every row of the circuit. The corners are those of the specification: tt (3.3 V, 27 C), slow (ss, wcs, 3.0 V, -20 C) and fast (ff, bcs, 3.6 V, 85 C). The figures are copied from the table that signoff writes to build/signoff/galpilot/spec/table.md. Note that signoff words every row as met "on the schematic" and writes "schematic" in its values.csv even though the core is extracted. The last line of the run names the blocks that it simulated as schematics, and the core is not among them.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| f0 at code 0 | at most 0.5 MHz | 0.319 MHz | 0.266 MHz | 0.391 MHz | extracted core |
| f0 at code 4 | 0.75 to 1.25 MHz | 0.953 MHz | 0.794 MHz | 1.163 MHz | extracted core |
| f0 at code 15 | at least 2.0 MHz | 2.648 MHz | 2.203 MHz | 3.225 MHz | extracted core |
| Q at code 4 | 0.8 to 1.25 | 0.995 | 0.987 | 1.008 | extracted core |
| Q at code 4, 30 mismatch samples at tt | 0.8 to 1.25 | 0.951 to 1.049 | | | extracted core |
| f0 at code 0, 30 mismatch samples at tt (own row) | at most 0.5 MHz | 0.258 to 0.374 MHz | | | extracted core |
| f0 at code 15, 30 mismatch samples at tt (own row) | at least 2.0 MHz | 2.287 to 3.052 MHz | | | extracted core |
| Q at code 15 | at most 2.0 | 1.166 | 1.134 | 1.221 | extracted core |
| THD, 10 mV peak at f0, code 4 | at most -40 dB | -52.8 dB | -51.4 dB | -54.0 dB | extracted core |
| Dynamic range, code 4 | at least 40 dB | 42.9 dB | 40.69 dB | 45.0 dB | extracted core |
| Input amplitude at -40 dB THD (peak) | | 24.0 mV | 20.7 mV | 27.8 mV | extracted core |
| Input-referred noise, 0.1 to 10 MHz (RMS) | | 171 uV | 191 uV | 157 uV | extracted core |
| Supply current, code 4, test mode off | at most 150 uA | 148.4 uA | | | extracted core |
| Test-mode f0 error, code 4, 8 noisy records averaged (2) | at most 3 % | 1.00 % | 1.09 % | 0.88 % | extracted core |
| Test-mode f0 error, codes 0 and 15, 8 noisy records averaged (own row) (2) | at most 3 % | 1.47 % | 1.44 % | 1.36 % | extracted core |
| Pilot rejection from power-up | at least 12 dB | 18.2 dB | 14.8 dB | 18.9 dB | extracted core |
| Bias start-up after the supply ramp (10 us and 1 ms) | at most 50 us | 0 us | 0 us | 0 us | extracted core |
| Bias loop phase margin | at least 45 deg | 83.0 deg | 84.1 deg | 81.9 deg | extracted core |
| vbp line loop phase margin (own row) | at least 45 deg | 89.4 deg | 89.4 deg | 89.5 deg | extracted core |
| Model against extracted core, f0, code 4 (1) | at most 3 % | 0.061 % | 0.047 % | 0.089 % | model against extracted core |
| Model's own f0, code 4 (own row) (1) | 0.75 to 1.25 MHz | 0.954 MHz | 0.795 MHz | 1.164 MHz | model |
| Sequencer testbench failures (293 checks) (3) | 0 | 0 | | | RTL in Icarus |
| Sequencer output bits unknown after reset (3) | 0 | 0 | | | RTL in Icarus |
| Sequencer route violations (3) | 0 | 0 | | | routed sequencer |
| Sequencer worst setup slack, 5 % derate (3) | at least 0 ns | | 15.41 ns | 15.64 ns | routed sequencer |
| Sequencer worst hold slack, 5 % derate (3) | at least 0 ns | | 0.481 ns | 0.086 ns | routed sequencer |
| Stretch: dynamic range | at least 50 dB | 42.9 dB (missed) | 40.69 dB (missed) | 45.0 dB (missed) | extracted core |

(1) From the model bench, which the 8d92285 run holds as well.

(2) The 95th percentile over 200 seeded bursts of noise drawn from the testmode bench's own .noise density at TOUT and added to its transient record, from the testmode bench of the 8d92285 run. `make testnoise` on c9dcae3 gave the same figures. The row at codes 0 and 15 gives the worse of the two codes.

(3) From `make logic` and `make flow` on a5e82b2, the same benches that the sign-off runs as commands with no corner, and the CI run of e126242 gave the same figures. signoff still runs each of these commands at all three corners, so the flow runs three times in a sign-off. The slow and fast columns of the slack rows are the standard cells' slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners.

The dynamic range is the peak amplitude of the input tone at -40 dB THD over the RMS input-referred noise, as the specification defines it. Taken RMS over RMS it is 3 dB lower. Most of the noise lies above 5 MHz (the per-source noise split at slow in the design failure notes, schematic and extracted runs), where the filter's gain has fallen and the first OTA and its output path reach the output directly. A bias start-up time of 0 us means that the unit current was already within 5 percent of its conducting value when the supply ramp ended.

The project adds rows of its own. With 2 mV of differential DC at the input, f0 at codes 0 and 1 moves by at most 2.8 percent (slow). Through a power-up at codes 4 and 15, no npn13G2 sees more than 1.52 V of VCE (fast, code 15), and no port emitter is reverse-biased by more than 0.75 V (slow, code 15). A 1 ms ramp to 3.6 V at -20 C, a crossing where a slow ramp once stalled, starts the bias with 0 us to spare.

The drawn core has its own configuration, signoff/core.toml, which runs the kit's DRC, LVS and extraction and holds the core alone, fed by ideal bias lines at code 4, and the project's layout measurements.

| Row of the core | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| f0 of the core alone, code 4 | 0.75 to 1.25 MHz | 0.955 MHz | 0.877 MHz | 1.048 MHz | extracted core |
| Q of the core alone, code 4 | 0.8 to 1.25 | 0.996 | 0.991 | 1.003 | extracted core |
| Largest distance from an N+ point outside a well to a substrate tie (LU.b) | at most 20 um | 14.7 um | | | drawn layout |
| Least space beside wide Metal1, Metal2 to Metal5, over 10 um, TopMetal2 | 0.22, 0.24, 0.6, 5 um | 0.44, 0.375, 1.2, 10 um | | | drawn layout |

## Pins

| Pin | Level | Function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | analog supply |
| VDDD | 1.08 to 1.32 V | supply of the control inputs, the chip's core supply |
| INP, INN | DC equal to VCMI, at most 2 mV of differential DC | differential input, about 3.2 kOhm each to VCMI at tt, driven through 1 kOhm each |
| VCMI | about 0.5 V | input common-mode reference, a replica port. Sense only, at most 0.1 uA and 10 pF |
| OUT | mid-supply | bandpass output current into an external load at mid-supply, with TEST low |
| TOUT | mid-supply | the same current, with TEST high |
| CODE0 to CODE3, TEST | VDDD CMOS | tuning code and test mode |
| TRIM0 to TRIM7, CALEN, CALRST, CALINT, CALCHP | VDDD CMOS | trim code and the calibration's control lines, from galcal; all low in normal operation |
| CALCMP | VDDD CMOS out | the calibration replica's decision, to galcal |

Your driving stage must take its common mode from VCMI, since the ports sit at a level that moves with VBE. The transfer at f0 is about 457 uS (output current over differential input voltage, 1 kOhm source resistors, ac bench at tt, extracted core). At code 15 the supply current rises to 313.6 uA (idd bench at code 15, tt, extracted core), which no row limits. Drawing 0.1 uA from VCMI raises the gain at f0 by 0.36 to 0.60 dB (review bench, extracted core).

## Sign-off

The project needs the `signoff` command of this machine. It runs every bench of signoff/galpilot.toml at each corner, holds each figure to the locked limits in signoff/galpilot.limits.toml, and plants the faults listed there. It also runs the DRC, LVS, extraction, rows and layout fault of signoff/core.toml. `make signoff` first builds the GDS of the core and its extracted netlist, since every row simulates that extraction (with selft=0 put back on its npn13G2, as the schematic has it), and compiles the Verilog-A model with OpenVAF (`make osdi`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which also lists the parts not built yet. The CI run of e126242 took 1804 s on 8 cores, of which the galpilot configuration took 1699 s (954 s of rows and 744 s of planted faults) and the core's 12 s. Its three runs of the flow took 115 to 119 s each, side by side with the rows. With the calibration's blocks in the circuit, CI is over its budget of 30 minutes: the CI run of 621976b on a clean clone took 3243 s on 8 cores and ended SIGNOFF PASS for both configurations, with the galpilot configuration taking 3125 s (2620 s of rows and 504 s of planted faults) and the core's 23 s. Its ngspice runs add up to about 325 CPU minutes, from the times of their run folders: the four 1 ms ramps of the startup bench took 23 minutes each, its nine 10 us ramps about 5 each, the trim search 8 a corner, and dr 9 a corner (signoff/pending, ci-budget). The sparse solver's pivot threshold, lowered to 1e-20 in the sign-off's options, had cut the slow corner's runs by a factor of about four (design failure notes). The CI run of 2964d74 on a clean clone took 4871 s on 8 cores and ended SIGNOFF PASS for both configurations, with the galpilot configuration taking 4734 s (4032 s of rows and 701 s of planted faults). Its four 1 ms ramps took 37 to 40 minutes each, past the sign-off's default time-out of 30 minutes, so the startup bench sets a time-out of 60 minutes a run.

## Calibration sequencer

galcal (rtl/galcal.sv) is the sequencer of the f0 calibration against the chip's reference clock, a successive approximation on an 8-bit trim that takes 451 clocks, 18.04 us at 25 MHz. The calibration's transistors are in galpilot: an 8-bit trim of the dac's reference (cells/dac.sp), an untrimmed copy of Iu from the bias, and the gm-C replica cells/calrep.sp, a chopped pair of 16 npn13G2 a side on one more sink of the dac, integrating onto C_R, with its rppd string, comparator and level shift of CALCMP, all off while CALEN is low. The trim bench holds M(t) to its rows at every corner, and the idd bench gives the supply current with CALEN high (row idd_cal). The cal_mismatch bench searches the trim on the whole circuit decision by decision, each trial from the operating point with CALEN high, in eight short transients that each follow alterparam of the trim and reset. Its row cal_search_f0 holds f0 at code 4 within 3 percent of 1.000 MHz after the search at every corner. The first reset from the operating point leaves C_R a few mV below the start level of galcal's later trials, which follow back to back, so galcal driving the whole circuit ends several trim steps above this bench's trim, and above the aim of half a step, at every corner (see the datasheet's Known limits). `make calmismatch` runs the same search over the 30 mismatch samples at tt outside CI, since they take about 250 CPU minutes, and writes doc/records/cal_mismatch.md. The datasheet gives galcal's ports, reset state, cycle counts, LOAD and START, and its area and slack.

`make logic` runs the logic bench, which compiles the self-checking testbench and the reset test with Icarus (`iverilog -g2012`) and prints failures and unknowns. `make flow` runs the flow bench, which runs the kit's stock OpenROAD flow on galcal in build/flow (`make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk` on two threads, 96.9 s of wall time and 110.5 s of CPU time in `make flow` on a5e82b2), times the routed design at the slow and fast Liberty corners one at a time with a 5 percent derate, and prints route_violations and the worst setup and hold slack at each corner. Both are command benches of signoff/galpilot.toml, so `make signoff` runs them too, and the planted fault tests/faults/galcal_keep_bit.patch must fail the logic bench there.

## Layout

The core (cccdta1, cccdta2, C1 and C2) is drawn by layout/core.py, a klayout.db script that places the kit's PCells and npn13G2 cells and draws every wire. `make gds` writes build/gds/core.gds, and `make doc/core_layout.png` draws the picture below from it. Its own configuration, signoff/core.toml, runs the kit's DRC, LVS against cells/core.sp and capacitance extraction, and holds f0 and Q of the core alone (benches/core.sp) at the three corners. Every row of signoff/galpilot.toml simulates the extracted core. While you draw, `signoff extract signoff/core.toml core` gives the LVS match in seconds.

The two CCCDTAs share one channel of horizontal Metal3 buses, with their NMOS and npn13G2 devices below it and their PMOS devices above. Every terminal reaches its bus on its own vertical stub (Metal2 from below, Metal4 from above). The 48 capacitor units form one array in which C2 is placed symmetrically about the centre. Each unit reaches a TopMetal2 strap in the gap beside it, so that no strap runs over a unit of the other node.

| Net | Where it is labelled |
|---|---|
| every port of core | on its Metal3 bus, at the left end of the channel |
| z2, x1/cp, x1/cn, x1/ca, x1/cb, x2/cp, x2/cn, x2/ca, x2/cb | on its Metal3 bus, as text only |

In the extracted netlist an inner net x1/cp is named x1_cp, so a bench probes it as v(xdut.xcore.x1_cp). Because these labels are text and not pins, the benches still reach the nets when a layout fault breaks the LVS match. The planted layout fault, tests/faults/core_c2_unit.patch, wires one C2 unit's top plate to z1 and must fail LVS.

layout/rules.py measures two rules of the kit that its own deck checks only in part. It prints the largest distance from any point of an N+ area outside a well to a substrate tie (LU.b, at most 20 um) and the least space beside each class of wide metal line, and runs as the rules bench of signoff/core.toml.

![Drawn core](doc/core_layout.png)

The crossings that the specification's ranges allow beyond the three corners are run outside CI, each block with its shortest bench, by `make crossings`. It takes about half an hour on three cores and rewrites doc/crossings.md with every figure and break.

## Records

The records that are too long for CI run on the Verilog-A CCCDTA model, fitted by the model bench to block runs of the extracted core at code 4. `make sweep` runs the model bench at each corner and then, on the model, f0 and Q at all 16 codes, THD over input amplitude and over frequency, and a long output spectrum with the pilot and two out-of-band tones. It also runs the ac, dr, thd and pilot benches of the extracted core at the check points that the records compare with. It takes a few minutes on three cores, writes its runs to build/sweep, and rewrites the records in doc/records, failed points too. It is kept out of CI and `make signoff`. The record of the test-mode errors runs on the extracted core instead, by `make testnoise` (see Test mode). `make calmismatch` runs the trim search of the cal_mismatch bench on the whole circuit over the 30 mismatch samples at tt (the configuration mismatch/cal_mismatch.toml adds that row to the sign-off's rows) and writes the spread of f0 at code 4 before and after the search, sample by sample, to doc/records/cal_mismatch.md. It took 31 minutes on 8 cores on a33178a and is kept out of CI and `make signoff`; it fails when a sample gives no figure or misses its row, and writes the record all the same.

## Contents

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a file: galpilot (top), bias, dac, core, cccdta1, cccdta2, testblk, lshift, calrep |
| benches/ | ngspice decks of the rows, the shared bench fixture and the design review deck |
| galpilot/ | the logic and flow benches of galcal, the test-mode estimator, its noise draws, its synthetic records and its time benchmark, the measurements that the benches run after ngspice, the model bench, the record of the trim search over mismatch and the datasheet's table and plot scripts |
| layout/ | the script that draws the core, its picture script and the layout rule measurement |
| tests/ | pytest cases, and tests/faults/ with the planted faults |
| rtl/ | the calibration sequencer galcal in synthesisable SystemVerilog |
| tb/ | its self-checking Icarus testbench, the model of the replica and trim that it runs against, and its reset test |
| flow/ | the configuration, constraints and Tcl of the kit's stock OpenROAD flow for galcal |
| signoff/ | the configurations of the filter and of the drawn core, the locked limits copy and the pending list |
| crossings/ | the configuration of the crossings, which adds corners to the sign-off configuration |
| mismatch/ | the configuration of the trim search over mismatch, which adds its row to the sign-off configuration |
| doc/ | the datasheet and its plots, the design review, the design failures, the crossings record, and the model records, the test-mode record and the record of the trim search over mismatch (doc/records) |

## Test mode

With TEST high, a current of IB13/24 is switched into the first integrator and the output current is steered to TOUT, where the filter rings at f0. A tester toggles TEST eight times, averages the eight TOUT records aligned on the rising edge of TEST, and estimates f0 and Q from the average with `galpilot.estimate.estimate(time, voltage, period, load_tau)`, where load_tau is the time constant of its TOUT load (20 ns for the testbenches' 20 kOhm and 1 pF, the default). The estimator skips the first 40 ns, past the switching glitch, fits a damped sinusoid, the load's exponential at load_tau and an offset to every sample of two nominal periods by least squares, and refits with the residual's noise colour whitened. The record must hold at least 16 samples a nominal period. The datasheet gives the procedure, the load and sample rate that the tester must state, the noise at TOUT and the f0 and Q errors.

The testmode bench runs .noise at TOUT with TEST high. Its post script (`python3 -m galpilot.testmode --dir RUNDIR`) draws 200 seeded bursts of noise from that density, each one continuous sequence over the TEST cycles, averages eight records of each burst onto the transient record, and prints the 95th percentile of the f0 error against the AC f0, which the test rows judge, and of the Q error against the AC Q (q_err_pct, no row). The bench states its load as load_tau_s, and its parameter ctout sets the TOUT capacitance in pF. `make testnoise` runs the bench at every corner, and at tt with 10 pF on TOUT, and rewrites the record of the f0 error against 1 to 64 averaged records and of the f0 and Q errors at sample steps of 1, 5 and 10 ns under doc/records. It takes about six minutes on three cores and is kept out of CI and `make signoff`. `make benchmark` times one estimate on seeded synthetic records at codes 0, 4 and 15 and prints the minimum, median and maximum. In the sign-off the .noise runs and the draws add about 1.5 CPU minutes, since the nine post scripts took 4 to 18 s each in the CI run of 99e69f6, which took 25.8 minutes in all on 8 cores.

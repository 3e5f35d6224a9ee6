# galpilot datasheet

galpilot is a continuous-time bandpass filter for IHP SG13G2 that picks the pilot tone out of the monitor-photodiode path of an optical transceiver. Its Q is 1 and its centre frequency is set by a 4-bit code:

    f0 = (2 + code) / 6 MHz

so the code steps f0 from 0.33 MHz (code 0) to 2.83 MHz (code 15) in steps of 1/6 MHz. The filter takes a differential input voltage and delivers a bandpass output current. It runs from one analog supply of 3.0 to 3.6 V, and its code and test inputs come from the chip's core logic at 1.2 V. A test mode lets a production tester ring the filter and estimate f0 and Q from the ringing.

## How it works

Two current-controlled current-differencing transconductance amplifiers (CCCDTAs) and two grounded cap_cmim capacitors form a transadmittance biquad. Each CCCDTA has two common-base npn13G2 input ports, a current differencer that delivers the difference of the port currents to its z node, and a multiple-output OTA driven by the z node.

You drive the input ports of cccdta1 (p1 and n1) through 1 kOhm on each side, and these ports carry the input alone. The differencer of cccdta1 integrates the input current on C1 at z1. The OTA of cccdta1 has three outputs: a push-pull damping copy back into z1, a feed pair into the ports of cccdta2, and a push-pull output copy that becomes the output current. cccdta2 integrates the feed current on C2 at z2, and its OTA returns a loop copy to z1. No fed-back current lands on a node that your source drives, so f0 and Q do not depend on the impedance of the driving stage.

Each port presents VT/I_S and each OTA has gm = IB/2VT. A PTAT bias generator sets the unit current Iu = VT ln 8 / R with an rppd resistor R, and the current DAC makes the OTA tails IB13 = 4 Iu (2 + code) and IB23 = Iu (2 + code). Every transconductance is therefore (2 + code) ln 8 / R times a fixed ratio, so f0 tracks only the rppd resistor and the cap_cmim capacitors and not temperature. Across the corners f0 at code 4 moves from 0.794 MHz (slow) to 1.163 MHz (fast), about -17 and +22 percent from its typical 0.953 MHz (sign-off run, extracted core). The typical f0 is therefore centred a few percent below the nominal 1 MHz, to keep both ends inside 0.75 to 1.25 MHz. Every figure of the rows is untrimmed, with TRIM0 to TRIM7 and CALEN low. An 8-bit trim of the dac's reference and a gm-C replica on the chip's reference clock are in the circuit for an on-chip calibration (see Calibration blocks).

```
     CODE[3:0] TEST TRIM[7:0] CALEN CALRST CALINT CALCHP       (VDDD logic levels)
         |      |      |        |     |      |      |
     +---v------v------v--------v-----v------v------v---+
     |                 lshift x17                        |
     +---+------+------+--------+-----------------------+
         |      |      | trim   | CALEN, CALRST, CALINT, CALCHP
 +------+ Iu +--v--+   |        |            +-------------------------+
 | bias +--->| dac |<--+        +----------->| calrep: replica pair on |
 +--+---+    +--+--+-- replica tail itr ---->| the dac's sink, C_R,    |---> CALCMP
    |  ir, untrimmed copy of Iu ------------>| rppd string, comparator |     (VDDD)
    |           | IB13, IB23, port sinks     +-------------------------+
    | port bias, cascode lines, VCMI            |
    |              +----------------------------v----------+
INP-+--- 1k ext -->| p1,n1 cccdta1 --feed pair--> p2,n2     |
INN-+--- 1k ext -->| z1 (C1) <-- damping, loop  cccdta2 z2 (C2)| core
                   | output copy ---------------------+      |
                   +------------^---------------------|------+
                         step into z1                 | iout
                   +------------+---------------------v------+
                   | testblk: switched step, TG OUT / TOUT    |---> OUT, TOUT
                   +------------------------------------------+
```

The core (cccdta1, cccdta2, C1 and C2) is drawn. The bias, the DAC, the test block, the calibration replica and the seventeen level shifters are not drawn yet, and every figure simulates them as schematics.

![Drawn core](core_layout.png)

*Drawn core, from build/gds/core.gds (`make doc/core_layout.png`). C1 and C2 are 32 and 16 cap_cmim units in one common-centroid array.*

## Pins

| Pin | Level | Function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | analog supply |
| VDDD | 1.08 to 1.32 V | supply of the control inputs, the chip's core supply |
| INP, INN | DC equal to VCMI, at most 2 mV of differential DC | differential input, about 3.2 kOhm each to VCMI at tt |
| VCMI | about 0.5 V | input common-mode reference, a replica port, sense only |
| OUT | mid-supply | bandpass output current, with TEST low |
| TOUT | mid-supply | the same current, with TEST high |
| CODE0 to CODE3 | VDDD CMOS | tuning code, CODE0 is the least significant bit |
| TEST | VDDD CMOS | test mode, asserted high |
| TRIM0 to TRIM7 | VDDD CMOS | trim code t, two's complement, TRIM0 the least significant bit; all low is the untrimmed filter |
| CALEN | VDDD CMOS | enables the replica, its tail and the bias copy; low in normal operation |
| CALRST, CALINT, CALCHP | VDDD CMOS | reset, integration and chopper phase of the replica, from galcal |
| CALCMP | VDDD CMOS out | the replica's decision, high once C_R has passed V_ref; low while CALEN is low |

## Operating conditions

| Quantity | Range |
|---|---|
| VDD | 3.0 to 3.6 V |
| VDDD | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |

Every figure in this datasheet is given at three corners, which span these ranges:

| Corner | Devices | Resistors, capacitors, HBT | VDD | VDDD | Temperature |
|---|---|---|---|---|---|
| tt | typical | typical | 3.3 V | 1.2 V | 27 C |
| slow | ss | wcs | 3.0 V | 1.08 V | -20 C |
| fast | ff | bcs | 3.6 V | 1.32 V | 85 C |

Unless another run is named, a figure comes from the sign-off run, the CI run of `signoff run` on a clean clone of 621976b, with the core extracted. The layout of this datasheet's commit is that of 6d02da1. Since e126242 the circuits add the trim, the calibration replica, the bias copy and twelve level shifters, all off while CALEN is low, and the rows simulate the extracted core with selft=0 on its npn13G2, as its schematic has it. The CI run of 8d92285, which the README's table gives, and those of 6d02da1 and ba09618 held the same rows before these changes.

The crossings between these corners (slow and cold, fast and hot at 3.0 V, and resistors and capacitors against transistors) were run once outside the sign-off. The crossings record lists every figure and the two cases that did not finish (see Known limits).

## Driving the filter

Drive INP and INN differentially, each through a 1 kOhm resistor. The ports sit at a DC level that moves with VBE, so your driving stage must take its common mode from VCMI. Keep the differential DC at the input within 2 mV, because OTA2's loop copy absorbs the resulting current at z1 and its range falls with the code (row `input_offset`).

VCMI is a replica port with an output resistance of about 26 kOhm. Use it only as a sense input, loaded by at most 0.1 uA and 10 pF. Drawing 0.1 uA from VCMI raises the gain at f0 by 0.47 dB at tt, 0.36 dB at fast and 0.60 dB at slow, and moves f0 by under 0.01 percent (review bench, extracted core, as recorded in the design review, finding 6).

OUT delivers a current. Load it at mid-supply, as the testbenches do with a 20 kOhm rppd resistor to VDD/2 and 1 pF. The transfer from the differential input voltage to the output current at f0 is:

| Code | f0 | Q | Iout/Vd at f0 |
|---|---|---|---|
| 0 | 0.319 MHz | 0.950 | 441 uS |
| 4 | 0.953 MHz | 0.995 | 457 uS |
| 15 | 2.648 MHz | 1.166 | 517 uS |

*ac bench at tt, extracted core, 1 kOhm source resistors, `signoff sim signoff/galpilot.toml ac --corner tt --samples 0` on a7b66be.*

Into the 20 kOhm load this is a voltage gain of about 9 at code 4. The supply current at code 4 with TEST low is 148.5 uA at tt (row `idd`). It grows with the code, to 313.6 uA at code 15 (idd bench at code 15, tt, extracted core, `signoff sim signoff/galpilot.toml idd --corner tt --at code=15` on a7b66be), which no row limits.

Hold TEST low in normal operation. CODE and TEST pass through level shifters whose outputs come up low while VDDD is still absent, so the test mode stays off through power-up.

## Results

The table below holds every row of the sign-off. The rows of the whole circuit simulate the drawn core from its extracted layout (capacitance only) with the bias, the DAC, the test block and the level shifters as schematics, and are labelled "extracted core". Note that the sign-off tool writes "schematic" for these rows in its own tables, and that the last line of its run names only the other blocks as schematics. The rows of the core alone use ideal bias lines at code 4, and the layout rows measure the drawn GDS. The rows of the calibration sequencer simulate its RTL in Icarus or time its routed netlist at the standard cells' own slow and fast corners, which the row names give, so no corner of the filter bears on them. The sign-off tool runs their benches at every corner all the same, and the table gives their one value as "(no corner)". Limits are the specification's, and the rows named in backticks are those of the sign-off configurations. A range over samples is a fixed-seed mismatch run of 30 samples at tt.

<!-- generated rows begin -->
This table is generated by `make datasheet` from the runs named in its Run column. Edit the generator or rerun it, never the table.

| Row | Limit | tt | slow | fast | Unit | Source | Run | Status |
|---|---|---|---|---|---|---|---|---|
| Centre frequency at code 4 (`f0_code4`) | at least 0.75, at most 1.25 | 0.9559 | 0.7968 | 1.166 | MHz | extracted core | CI signoff run, 621976b | met |
| Centre frequency at code 0 (`f0_code0`) | at most 0.5 | 0.32 | 0.2671 | 0.392 | MHz | extracted core | CI signoff run, 621976b | met |
| Centre frequency at code 15 (`f0_code15`) | at least 2 | 2.657 | 2.211 | 3.235 | MHz | extracted core | CI signoff run, 621976b | met |
| Q at code 4 (`q_code4`) | at least 0.8, at most 1.25 | 0.9945 | 0.986 | 1.007 |  | extracted core | CI signoff run, 621976b | met |
| Q at code 4 over the mismatch run (`q_mismatch`) | at least 0.8, at most 1.25 | 0.9556 to 1.035 (30 samples) |  |  |  | extracted core | CI signoff run, 621976b | met |
| THD of a 10 mV peak differential tone at f0, code 4 (`thd`) | at most -40 | -52.63 | -51.27 | -53.82 | dB | extracted core | CI signoff run, 621976b | met |
| Dynamic range at code 4 (`dr`) | at least 40 | 42.94 | 40.71 | 44.97 | dB | extracted core | CI signoff run, 621976b | met |
| Dynamic range at code 4, stretch goal (`dr_stretch`) | at least 50 (stretch) | 42.94 | 40.71 | 44.97 | dB | extracted core | CI signoff run, 621976b | missed (stretch) |
| Supply current at code 4, test mode off (`idd`) | at most 150 | 148.5 |  |  | uA | extracted core | CI signoff run, 621976b | met |
| Test-mode f0 estimate against the AC-measured f0, code 4 (`test_f0`) | at most 3 | 1.245 | 1.341 | 1.109 | % | extracted core | CI signoff run, 621976b | met |
| Pilot tone over out-of-band tones, whole circuit from power-up (`pilot_tt`) | at least 12 | 18.25 |  |  | dB | extracted core | CI signoff run, 621976b | met |
| Pilot tone over out-of-band tones, whole circuit from power-up (`pilot`) | at least 12 | 18.25 | 14.76 | 18.92 | dB | extracted core | CI signoff run, 621976b | met |
| Q at code 15, the biquad's damping at its fastest setting (`q_code15`) | at most 2 | 1.166 | 1.134 | 1.222 |  | extracted core | CI signoff run, 621976b | met |
| Phase margin of the bias generator's loop (`bias_pm`) | at least 45 | 82.06 | 83.24 | 80.81 | deg | extracted core | CI signoff run, 621976b | met |
| Bias start-up, timed from the end of a supply ramp of 10 us or 1 ms (`startup`) | at most 50 | 0 (ramp_us=10), 0 (ramp_us=1000) | 0 (ramp_us=10), 0 (ramp_us=1000) | 0 (ramp_us=10), 0 (ramp_us=1000) | us | extracted core | CI signoff run, 621976b | met |
| Verilog-A model against the extracted core on centre frequency, code 4 (`model_f0`) | at most 3 | 0.06328 | 0.0456 | 0.08951 | % | model against extracted core | CI signoff run, 621976b | met |
| Checks of the calibration sequencer's self-checking testbench, around a behavioural model of the replica and trim, that failed (`logic_failures`) | at most 0 | 0 (no corner) |  |  |  | RTL in Icarus | CI signoff run, 621976b | met |
| Output bits of the calibration sequencer that are not 0 or 1 after reset from an unknown state, in Icarus (`logic_unknowns`) | at most 0 | 0 (no corner) |  |  |  | RTL in Icarus | CI signoff run, 621976b | met |
| Violations left by the stock OpenROAD flow's detailed route of the calibration sequencer (`flow_violations`) | at most 0 | 0 (no corner) |  |  |  | routed sequencer | CI signoff run, 621976b | met |
| Worst setup slack of the routed sequencer at the slow corner, with a 5 percent derate (`setup_slack_slow`) | at least 0 | 15.41 (no corner) |  |  | ns | routed sequencer | CI signoff run, 621976b | met |
| Worst setup slack of the routed sequencer at the fast corner, with a 5 percent derate (`setup_slack_fast`) | at least 0 | 15.64 (no corner) |  |  | ns | routed sequencer | CI signoff run, 621976b | met |
| Worst hold slack of the routed sequencer at the slow corner, with a 5 percent derate (`hold_slack_slow`) | at least 0 | 0.4806 (no corner) |  |  | ns | routed sequencer | CI signoff run, 621976b | met |
| Worst hold slack of the routed sequencer at the fast corner, with a 5 percent derate (`hold_slack_fast`) | at least 0 | 0.0855 (no corner) |  |  | ns | routed sequencer | CI signoff run, 621976b | met |
| Bias start-up after a 1 ms ramp to 3.6 V at -20 C (`startup_cold_3v6`) | at most 50 |  | 0 |  | us | extracted core | CI signoff run, 621976b | met |
| Bias start-up after a 10 us supply ramp, the short run of the start-up row that its planted fault reruns (`startup_short`) | at most 50 | 0 | 0 | 0 | us | extracted core | CI signoff run, 621976b | met |
| f0 move at codes 0 and 1 under 2 mV of differential DC at the input, either sign (`input_offset`) | at most 3 | 1.946 | 2.765 | 1.365 | % | extracted core | CI signoff run, 621976b | met |
| Largest npn13G2 collector-emitter voltage through power-up (the model's vce_max) (`npn_vce`) | at most 1.6 | 1.439 (code=4), 1.448 (code=15) | 1.389 (code=4), 1.406 (code=15) | 1.507 (code=4), 1.517 (code=15) | V | extracted core | CI signoff run, 621976b | met |
| Largest reverse emitter-base voltage of the port npn13G2 through power-up (the model's vbe_max) (`port_veb`) | at most 1.6 | 0.1294 (code=4), 0.1293 (code=15) | 0.1145 (code=4), 0.7467 (code=15) | 0.134 (code=4), 0.134 (code=15) | V | extracted core | CI signoff run, 621976b | met |
| Phase margin of the vbp line loop (follower, Qb and Mc, with Cx as its dominant pole) (`vbp_pm`) | at least 45 | 89.42 | 89.36 | 89.51 | deg | extracted core | CI signoff run, 621976b | met |
| Test-mode f0 estimate against the AC-measured f0 at the lowest and highest codes (`test_f0_edges`) | at most 3 | 1.55 (code=0), 1.378 (code=15) | 1.528 (code=0), 1.748 (code=15) | 1.449 (code=0), 1.284 (code=15) | % | extracted core | CI signoff run, 621976b | met |
| Centre frequency at code 0 over the mismatch run (`f0_code0_mismatch`) | at most 0.5 | 0.2166 to 0.4005 (30 samples) |  |  | MHz | extracted core | CI signoff run, 621976b | met |
| Centre frequency at code 15 over the mismatch run (`f0_code15_mismatch`) | at least 2 | 2.102 to 3.457 (30 samples) |  |  | MHz | extracted core | CI signoff run, 621976b | met |
| Centre frequency of the Verilog-A model biquad at code 4, fitted to block runs of the extracted core (`f0_model`) | at least 0.75, at most 1.25 | 0.957 | 0.7977 | 1.167 | MHz | model | CI signoff run, 621976b | met |
| Supply current added by the calibration with CALEN high, at code 4 and trim 0 (`idd_cal`) | at most 25 | 12.84 | 9.867 | 16.95 | uA | extracted core | CI signoff run, 621976b | met |
| Trim factor M at t = 0 against the dac's untrimmed ratio (`trim_m0`) | at most 0.3 | 0.1438 | 0.1661 | 0.122 | % | extracted core | CI signoff run, 621976b | met |
| Trim factor M at t = -128 (`trim_low`) | at most 0.66 | 0.6529 | 0.653 | 0.6528 |  | extracted core | CI signoff run, 621976b | met |
| Trim factor M at t = 127 (`trim_high`) | at least 1.72 | 2.124 | 2.124 | 2.124 |  | extracted core | CI signoff run, 621976b | met |
| Largest trim step as a share of M, where M lies between 0.66 and 1.72 (`trim_step`) | at most 1 | 0.8299 | 0.8614 | 0.8022 | % | extracted core | CI signoff run, 621976b | met |
| Trim steps over the whole range that do not raise M (`trim_monotonic`) | at most 0 | 0 | 0 | 0 |  | extracted core | CI signoff run, 621976b | met |
| f0 at code 4 against 1.000 MHz after the trim search of the whole circuit (`cal_search_f0`) | at most 3 | 0.05361 | 1.377 | 0.4175 | % | extracted core | CI signoff run, 621976b | met |
| Centre frequency of the core alone at code 4, fed by ideal bias lines and currents (`core_f0`) | at least 0.75, at most 1.25 | 0.9548 | 0.8773 | 1.048 | MHz | extracted core alone | CI signoff run of core, 621976b | met |
| Q of the core alone at code 4 (`core_q`) | at least 0.8, at most 1.25 | 0.9956 | 0.991 | 1.003 |  | extracted core alone | CI signoff run of core, 621976b | met |
| Largest distance from any point of an N+ area outside a well to a substrate tie (LU.b, every point) (`latchup_tie`) | at most 20 | 14.7 | 14.7 | 14.7 | um | drawn layout | CI signoff run of core, 621976b | met |
| N+ areas outside a well that the latch-up measurement found, so that a layer slip can't pass it empty (`latchup_areas`) | at least 1 | 77 | 77 | 77 |  | drawn layout | CI signoff run of core, 621976b | met |
| Least space beside Metal1 wider than 0.3 um over a run above 1 um (M1.e) (`m1_wide_space`) | at least 0.22 | 0.44 | 0.44 | 0.44 | um | drawn layout | CI signoff run of core, 621976b | met |
| Least space beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um (Mn.e) (`mx_wide_space`) | at least 0.24 | 0.375 | 0.375 | 0.375 | um | drawn layout | CI signoff run of core, 621976b | met |
| Least space beside Metal1 to Metal5 wider than 10 um over a run above 10 um (M1.f, Mn.f) (`mx_huge_space`) | at least 0.6 | 1.2 | 1.2 | 1.2 | um | drawn layout | CI signoff run of core, 621976b | met |
| Least space beside TopMetal2 wider than 5 um over a run above 50 um (TM2.bR) (`tm2_wide_space`) | at least 5 | 10 | 10 | 10 | um | drawn layout | CI signoff run of core, 621976b | met |
<!-- generated rows end -->

The dynamic range is the peak amplitude of the input tone at -40 dB THD over the RMS input-referred noise from 0.1 to 10 MHz, as the specification defines it. Taken RMS over RMS it is 3 dB lower. The dr bench prints both parts beside the row: 24.0, 20.7 and 27.8 mV peak at -40 dB THD, and 171, 191 and 157 uV of noise, at tt, slow and fast (sign-off run, extracted core). Most of the noise lies above 5 MHz, where the filter's gain has fallen and the first OTA and its output path reach the output directly. The stretch goal of 50 dB is missed at every corner.

A bias start-up time of 0 us means that the unit current was already within 5 percent of its final value when the supply ramp ended.

## Plots

The plots are generated by `make plots`, which reruns the ac and testmode benches at tt and reads the model's THD record and its check points. Each names its source and run in its title.

![Response at codes 0, 4 and 15](response.png)

*|Iout/Vd| at codes 0, 4 and 15 at tt, extracted core (ac bench, `signoff sim` in `make plots` on 377f6b8).*

![THD against amplitude](thd_amplitude.png)

*THD against the peak input amplitude at code 4 at the three corners, from the Verilog-A model (record doc/records/thd_amplitude.csv, `make sweep` on fffe389). The crosses are the extracted core: the amplitude at -40 dB THD from the dr bench at each corner, and the THD at 10 mV from the thd bench at tt.*

The model and the extracted core reach -40 dB THD at the same amplitude within 0.1 mV at every corner (24.0, 20.6 and 27.8 mV on the model against 24.0, 20.7 and 27.8 mV on the extracted core at tt, slow and fast, `make sweep` on fffe389). At 10 mV the model reads -58.7 dB where the extracted core gives -52.8 dB (the same run, thd bench at tt). The model is symmetric, and the tanh of its OTAs is its only nonlinearity, so read its small-amplitude figures as a bound.

## Test mode

With TEST high, the test block steers the output current from OUT to TOUT and switches a current step of IB13/24 into z1. The filter rings at f0 with its own Q, and TOUT carries the ringing current into its load. At code 4 and tt the ringing at TOUT is about 25 mV peak into the 20 kOhm and 1 pF load (testmode bench, extracted core, `signoff sim` in `make plots` on e43a74e). The step is kept this small because a larger one pulls OTA2 off its rest point and lowers the ringing frequency.

A single record is noisy. TOUT carries the filter's own output noise, which is largest near f0, where it is the input noise passed by the bandpass, and is band-limited by the pole of the TOUT load. With TEST high the noise from 1 kHz to 500 MHz is:

| Code | tt, 1 pF | slow, 1 pF | fast, 1 pF | tt, 10 pF |
|---|---|---|---|---|
| 0 | 212 uV rms | 186 uV rms | 243 uV rms | 142 uV rms |
| 4 | 344 uV rms | 301 uV rms | 396 uV rms | 191 uV rms |
| 15 | 611 uV rms | 531 uV rms | 708 uV rms | 251 uV rms |

*.noise at TOUT with TEST high, testmode bench, extracted core, with 20 kOhm and 1 or 10 pF on TOUT (record of the test-mode f0 and Q errors, `make testnoise` on c9dcae3). The band ends at the Nyquist frequency of the 1 ns record.*

The 20 kOhm rppd load makes its own thermal noise in these runs. With TEST held low, so that TOUT sees its load alone, the review bench gives 63.7, 55.8 and 73.2 uV rms from 1 kHz to 500 MHz at tt, slow and fast (`signoff sim` of the review bench at each corner on 8d92285, extracted core). kT/C of a nominal 1 pF gives 64.4, 59.1 and 70.3 uV at 27, -20 and 85 C, and the slow and fast corners also move the MIM capacitance.

### Procedure

Average several records before you estimate, and tell the estimator which load your tester puts on TOUT. The tester:

1. loads TOUT with 20 kOhm to mid-supply, as the testbenches do, with whatever capacitance its pad, socket, probe card and trace give, up to 10 pF, and states the load's time constant R C (20 ns for 1 pF, 200 ns for 10 pF) within 10 percent,
2. digitizes TOUT at 100 MS/s or faster behind an anti-alias filter whose band edge lies at 20 MHz or above, so that the record holds at least 16 samples a nominal period, where the nominal period is 6 us / (2 + code),
3. toggles TEST eight times, each time high for three nominal periods and low for three, so that the ringing of the falling edge has died away before the next rising edge,
4. records TOUT from each rising edge of TEST for three nominal periods and averages the eight records sample by sample, aligned on the edge,
5. calls `galpilot.estimate.estimate(time, voltage, period, load_tau)` on the average, with the time in seconds from the edge and load_tau the time constant of step 1 in seconds.

| Code | Nominal period | TEST cycle | Test time for 8 records |
|---|---|---|---|
| 0 | 3.000 us | 18.0 us | 144 us |
| 4 | 1.000 us | 6.0 us | 48 us |
| 15 | 0.353 us | 2.12 us | 17 us |

With eight records the 95th percentile of the f0 error is at most 1.47 percent at every corner and at codes 0, 4 and 15. Four records hold 2 percent everywhere except at code 0 and slow (2.01 percent). A single record gives 2.1 to 3.3 percent, and 64 records give 0.3 to 0.8 percent:

| Corner | Code | 1 record | 4 records | 8 records | 16 records | 64 records |
|---|---|---|---|---|---|---|
| tt | 0 | 3.25 % | 1.83 % | 1.47 % | 1.20 % | 0.79 % |
| tt | 4 | 2.84 % | 1.37 % | 1.00 % | 0.82 % | 0.52 % |
| tt | 15 | 2.08 % | 1.05 % | 0.87 % | 0.65 % | 0.32 % |
| slow | 0 | 3.25 % | 2.01 % | 1.44 % | 1.17 % | 0.74 % |
| slow | 4 | 2.71 % | 1.40 % | 1.09 % | 0.97 % | 0.70 % |
| slow | 15 | 2.52 % | 1.48 % | 1.18 % | 0.96 % | 0.74 % |
| fast | 0 | 3.29 % | 1.77 % | 1.36 % | 1.03 % | 0.74 % |
| fast | 4 | 2.52 % | 1.30 % | 0.88 % | 0.65 % | 0.44 % |
| fast | 15 | 2.52 % | 1.35 % | 0.96 % | 0.71 % | 0.41 % |

*95th percentile of the f0 error against the AC-measured f0 over 200 seeded bursts, 20 kOhm and 1 pF sampled at 1 ns, extracted core (record of the test-mode f0 and Q errors, `make testnoise` on c9dcae3). Each burst is one continuous noise sequence drawn from the .noise density above, so that the flicker which neighbouring records share stays in, and it is added to the noiseless ringing that the transient gives. No record was refused.*

The noiseless ringing alone reads f0 0.03 to 0.49 percent off the AC figure at every corner and code (the same record, extracted core), because the step holds OTA2 slightly off its rest point while the filter rings. That part does not average away.

![Test-mode ringing](testmode_ringing.png)

*TOUT after the TEST edge at code 4, tt, extracted core, with noise drawn from the bench's density (testmode bench and its first burst, `signoff sim` in `make plots` on 377f6b8). The plot shows one record, the mean of eight and the noiseless ringing, with the part that the estimator skips and its fit window.*

### Load and sample rate

A heavier load and a coarser digitizer leave the f0 error of eight records near its figure at the testbenches' load. The 95th percentiles in percent are:

| Corner | Load | Code | f0 at 1 ns | f0 at 5 ns | f0 at 10 ns | Q at 1 ns | Q at 5 ns | Q at 10 ns |
|---|---|---|---|---|---|---|---|---|
| tt | 1 pF | 0 | 1.47 | 1.47 | 1.35 | 3.57 | 3.94 | 3.44 |
| tt | 1 pF | 4 | 1.00 | 0.94 | 0.98 | 2.72 | 3.05 | 2.78 |
| tt | 1 pF | 15 | 0.87 | 0.76 | 0.83 | 2.97 | 2.89 | 2.68 |
| slow | 1 pF | 0 | 1.44 | 1.50 | 1.41 | 3.82 | 3.66 | 3.64 |
| slow | 1 pF | 4 | 1.09 | 1.18 | 1.10 | 2.76 | 3.03 | 2.83 |
| slow | 1 pF | 15 | 1.18 | 1.13 | 1.08 | 2.94 | 3.19 | 3.04 |
| fast | 1 pF | 0 | 1.36 | 1.36 | 1.26 | 3.53 | 3.69 | 3.36 |
| fast | 1 pF | 4 | 0.88 | 0.99 | 0.88 | 2.39 | 2.95 | 2.61 |
| fast | 1 pF | 15 | 0.96 | 0.80 | 0.84 | 2.43 | 2.31 | 2.49 |
| tt | 10 pF | 0 | 1.53 | 1.51 | 1.49 | 3.79 | 3.69 | 3.46 |
| tt | 10 pF | 4 | 1.31 | 1.50 | 1.33 | 2.83 | 3.27 | 2.96 |
| tt | 10 pF | 15 | 1.09 | 0.99 | 0.99 | 2.48 | 2.55 | 2.47 |

*95th percentile over 200 seeded bursts of the mean of eight records against the f0 and Q of the AC run, 20 kOhm and the load on TOUT, extracted core (record of the test-mode f0 and Q errors, `make testnoise` on c9dcae3). The 10 pF runs give the estimator load_tau = 200 ns. A coarser step takes every fifth or tenth sample of the 1 ns record, and its noise is drawn at that step, so that it is band-limited at the step's Nyquist frequency as an anti-alias filter would leave it.*

The estimator fits the load's settling at the time constant that you state, so state it with care. A load_tau 10 percent off moves f0 by at most 0.03 percent at 1 pF at codes 0 and 4 and 0.19 percent at code 15, and by up to 1.3 percent at 10 pF at codes 0 and 4 and 2.1 percent at code 15, where it also moves Q by up to 5.6 percent (clean synthetic records, the same record). A single anti-alias pole at 20 MHz ahead of 100 MS/s moves f0 by under 0.3 percent at code 15, and one at 40 MHz by under 0.05 percent (estimator tests). Without load_tau the estimator takes the testbenches' 1 pF, and a heavier load then reads f0 low, by more than 5 percent at code 4 with 5 pF and at code 15 with 2.5 pF (estimator tests).

Q is read less closely than f0. With eight records its 95th-percentile error is 2.3 to 3.9 percent over the corners, codes, loads and steps above, and the noiseless ringing reads Q 1.0 to 1.8 percent off the AC figure at every corner and code, with the median of the eight-record estimates below the AC figure in every case (q_clean_err_pct and q_test of the testmode bench in the sign-off run). No row holds Q, and a screen of Q should allow at least 5 percent.

### Estimator

You can run the estimator on a folder that the testmode bench wrote with `python3 -m galpilot.testmode --dir RUNDIR`, or call `galpilot.estimate.estimate` on your own record. It:

1. skips 40 ns after the edge, past the switching glitch and the step's first upset of OTA2,
2. takes every sample of the next two nominal periods, and needs at least 1.5 nominal periods and 16 samples a nominal period there,
3. scans f0 from 0.5 to 2 times nominal with Q = 1 and keeps the best least-squares fit of a damped sinusoid, the load's exponential at load_tau and an offset,
4. refines the decay and frequency by least squares over every sample, with the sinusoid's amplitudes, the exponential's amplitude and the offset solved at each step,
5. fits a low-order autoregressive model to the residual, whitens the record and the model by it, and refits, so that noise near f0 weighs no more than its share,
6. returns f0 and Q of the fitted pole.

It refuses a record that is garbled, flat, too short, too coarse or does not ring, and a load_tau that is not a positive number of seconds or exceeds the nominal period, with a ValueError that says why. A record does not ring when the fit grows, lands outside the scan, has Q at or under 0.6, or leaves a residual larger than a quarter of the fitted ringing in RMS. One estimate of the mean of eight records takes 1.3 to 5.1 ms on the project's machine, with medians of 4.1, 2.8 and 2.6 ms at codes 0, 4 and 15 for a 1 ns step and 2.4, 1.7 and 1.4 ms for a 10 ns step (`make benchmark` on c9dcae3, 50 seeded synthetic records at each code and step).

The rows `test_f0` (code 4) and `test_f0_edges` (codes 0 and 15) judge the 95th percentile of eight averaged records against the specification's 3 percent at every corner. The testmode bench prints it as f0_err_pct, beside the single-record percentile (f0_err_single_pct), the Q error's percentile (q_err_pct), the count of refused records and the noiseless figures.

## Verilog-A model

The Verilog-A model is one CCCDTA, compiled by OpenVAF, for records too long to run on transistors. It contains:

- two ports, each a series branch of resistance and inductance with a capacitance across,
- a differencer with its own current ratio and one pole on each side,
- the z node's capacitance and conductance,
- an OTA with four outputs, each beta_k IB tanh(vzd / 2VT) through one pole.

Two models and the two capacitor arrays form the model biquad, connected as the transistor circuit is.

The model bench fits the parameters at each corner from runs of the extracted core, biased by the real bias and DAC at code 4. It finds f0 and the tail currents in a closed-loop AC run, then holds each node of interest with an AC source at f0 in turn and reads the currents into every node. The port elements and the differencer ratios come from the port runs, the transconductance and pole of each OTA output from the z-node runs, and the z-node admittances from the remaining currents less C1 and C2. The bench also records the tail currents at every code, so that records at other codes scale the model's IB. It then simulates the model biquad and compares its f0 with that of the extracted core (row `model_f0`), and holds the model's own f0 at code 4 to 0.75 to 1.25 MHz (row `f0_model`).

The model biquad and the extracted core agree as follows at code 4, where the model is fitted (model bench, `signoff sim signoff/galpilot.toml model --corner C` on 926c2d9):

| Corner | f0, model | f0, extracted core | f0 error | Q, model | Q, extracted core | Iout/Vd at f0, model | Iout/Vd at f0, extracted core |
|---|---|---|---|---|---|---|---|
| tt | 0.9545 MHz | 0.9551 MHz | 0.061 % | 1.003 | 0.992 | 463.9 uS | 460.0 uS |
| slow | 0.7954 MHz | 0.7957 MHz | 0.047 % | 0.994 | 0.984 | 418.6 uS | 415.1 uS |
| fast | 1.1642 MHz | 1.1652 MHz | 0.089 % | 1.017 | 1.005 | 519.4 uS | 515.1 uS |

The extracted core in this bench has no test block or level shifters around it, so its f0 differs slightly from the ac bench's. The fitted parameters are written to model.lib and model.json in the bench's run folder. You can include model.lib in your own decks with the kit's models and the compiled model (`make osdi`, build/osdi/cccdta.osdi) loaded. The model keeps only the OTAs' tanh as its nonlinearity, because its ports and differencer are linear, so its THD is an estimate of the OTAs' share alone.

The records under doc/records run on the model (`make sweep`): f0 and Q at all 16 codes at the three corners, THD over amplitude and over frequency at code 4, and a 200 us output spectrum with the pilot and two out-of-band tones. At codes other than 4 the records move only the tail currents of the two models, to those that the extracted core draws at that code, and keep every other parameter as fitted at code 4. Against the ac bench on the extracted core, the model's f0 is 0.5 to 0.7 percent low at code 0 and 0.9 to 1.7 percent high at code 15, and its Q at code 15 is 0.04 high at every corner (record of f0 and Q over the code), probably because the poles of the mirrors move with the current while the model's stay where they were fitted.

## Calibration blocks

Untrimmed, f0 at code 4 lies from 0.794 to 1.163 MHz over the corners (sign-off run of e126242, extracted core). The calibration trims it against the chip's reference clock: galcal (next section) searches an 8-bit trim code for the balance of a gm-C replica whose transconductor and capacitor are built like the core's. These blocks are in the circuit and are off, drawing leakage only, while CALEN is low, so every row above holds with the trim at 0 and CALEN low.

The trim (cells/dac.sp) scales the reference of every leg of the dac, and so every tail and port sink, by M(t) = 15/D, where D is the width of the diode that every sink copies, 7.06 to 23.0 fingers in sixteenths of a finger. Each trim segment's gate stays on the diode's gate line and a switch in its drain turns it on, so a change of the trim does not disturb the sinks.

| Corner | M(0) off 1 | M(-128) | M(127) | Largest step | Steps that do not raise M |
|---|---|---|---|---|---|
| tt | 0.144 % | 0.6529 | 2.1244 | 0.830 % | 0 |
| slow | 0.166 % | 0.6530 | 2.1244 | 0.861 % | 0 |
| fast | 0.122 % | 0.6528 | 2.1244 | 0.802 % | 0 |

*trim bench, schematic of the bias and dac, `signoff sim signoff/galpilot.toml trim --corner C --samples 0` on the circuit of 377f6b8; rows trim_m0, trim_low, trim_high, trim_step and trim_monotonic. The largest step is taken where M lies between 0.66 and 1.72.*

![Trim factor](trim.png)

*M(t) at the three corners, from the same runs (`make plots`).*

The replica's tail is one more sink of the dac, beside those of IB13 and IB23, so the calibration also trims out the spread of the dac's sinks. The bias gives the replica an untrimmed copy of Iu for its rppd string. The replica (cells/calrep.sp) is a pair of 16 npn13G2 a side in common centroid, chopped at its bases and collectors, whose output mirror integrates V_in, a tap of the string, onto C_R, two units of the core's capacitor, for 32 clock periods. A comparator, auto-zeroed during the reset and the integration, then compares C_R with V_ref, a second tap of the same string, and its decision comes out at CALCMP on VDDD. C_R integrates about 350 mV in a window near the balance (private whole-circuit transients of the trim search at tt, extracted core, with the integrator of 377f6b8). The balance sits at V_ref/V_in = 85.5, a ratio of string units. At 84.75 the search at tt ended on trim 9, with f0 at code 4 0.78 percent under 1.000 MHz (cal_mismatch bench through `signoff sim` at tt, on the circuit of 1be74ef with the bench's reset before each trial, extracted core), so the balance lay between the f0 of trims 9 and 10 (0.992 and 1.001 MHz); three eighths of a unit more, 0.89 percent, put it between 1.001 and 1.010 MHz, which held the aim of half a trim step (0.43 percent) above 1.000 MHz on that bench. With galcal the search ends above the aim at every corner.

With CALEN high the supply current at code 4 rises by 12.84 uA at tt, 9.87 uA at slow and 16.95 uA at fast (row idd_cal, at most 25 uA more; idd bench of the sign-off run, extracted core).

A bench (benches/cal_mismatch.sp) searches the trim on the whole circuit decision by decision, each trial from the operating point with CALEN high. Each of its eight short transients follows alterparam of the trim and reset, and the AC at the trim found gives f0 at code 4 (row cal_search_f0, at most 3 percent). The first reset from the operating point leaves C_R a few mV below the start level of galcal's later trials, which follow back to back, so galcal driving the circuit ends several trim steps above this bench's trim at every corner.

| Corner | Trim found | f0 at code 4 untrimmed | f0 at code 4 at the trim found | Off 1.000 MHz |
|---|---|---|---|---|
| tt | 11 | 0.956 MHz | 1.0005 MHz | 0.05 % |
| slow | 47 | 0.797 MHz | 0.9862 MHz | 1.38 % |
| fast | -39 | 1.166 MHz | 1.0042 MHz | 0.42 % |

*cal_mismatch bench, whose search starts each trial from the operating point and ends below galcal's, `signoff sim signoff/galpilot.toml cal_mismatch --corner tt,slow,fast` on the circuit of a33178a, extracted core.*

The bench's search over the 30 mismatch samples at tt, each trial from the operating point, runs outside CI (`make calmismatch` on a33178a, doc/records/cal_mismatch.md, extracted core). It narrows f0 at code 4 from a mean of 0.931 MHz with a sigma of 9.94 percent (0.759 to 1.246 MHz) to a mean of 0.995 MHz with a sigma of 1.94 percent (0.948 to 1.029 MHz). 26 samples end within the aim of 3 percent and 29 within the 5 percent of its row; sample 23 ends 5.20 percent low (signoff/pending). The core's own ratio of f0 to its tail currents spreads with a sigma of 1.17 percent over these samples, which no replica sees; the rest is the replica's, most likely the mismatch between its tail sink and the two tail sinks of the core.

## Calibration sequencer

galcal (rtl/galcal.sv) is the logic of the f0 calibration against the chip's reference clock. It runs a successive approximation on an 8-bit trim of the dac's reference and reads a comparator that tells it whether a replica transconductor, integrating onto a replica capacitor for 32 clock periods, has passed its balance. The trim, the replica and the level shifters of their lines are in galpilot (see Calibration blocks). You place galcal beside galpilot, or synthesise it with your own logic, and connect its trim, calen, calrst, calint, calchp and code outputs to TRIM0 to TRIM7, CALEN, CALRST, CALINT, CALCHP and CODE0 to CODE3, and CALCMP to its cmp input. galcal driving the whole circuit ends the search several trim steps above the aim of half a step at every corner (see Known limits).

| Port | Direction | Function |
|---|---|---|
| clk | in | reference clock, 25 MHz |
| rst_n | in | reset, active low, asserted at any time and released in step with clk |
| start | in | a rising edge starts a calibration (asynchronous, two flip-flops) |
| load | in | copies trim_in into trim while no calibration runs (synchronous to clk) |
| trim_in[7:0] | in | a stored or tester's trim code, two's complement (synchronous to clk) |
| code_in[3:0] | in | the chip's tuning code |
| cmp | in | CALCMP, high when the replica has passed V_ref (asynchronous, two flip-flops) |
| trim[7:0] | out | trim code t from -128 to +127, two's complement, where t = 0 is the untrimmed filter |
| code[3:0] | out | to CODE0 to CODE3, code_in, or 4 while calen is high |
| calen | out | enables the replica, its bias copy and the comparator |
| calrst | out | empties the replica capacitor |
| calint | out | integrates V_in onto the replica capacitor |
| calchp | out | chopper phase of the replica |
| done | out | high once a calibration has ended |

While rst_n is low, trim is 0, calen, calrst, calint, calchp and done are low, and code follows code_in. The level shifters of galpilot come up low as well, so a part that is never calibrated is the untrimmed filter of the rows above.

### Calibration

A rising edge on start clears trim to 0, raises calen on the third rising edge of clk, and holds code at 4, because the replica's tail follows the code. The successive approximation works on the offset-binary code u = t + 128 from its top bit down, so its first trial is t = 0, and trim shows t throughout. Every step is a whole number of clock periods:

| Step | Clocks | Lines high |
|---|---|---|
| start synchronised and its edge found | 3 | none |
| settling at the first trial | 128 | calen |
| each of 8 bits: reset | 4 | calen, calrst |
| each of 8 bits: integration | 32 | calen, calint, and calchp for the middle 16 |
| each of 8 bits: wait | 4 | calen |
| from the edge of start to done | 451 | 18.04 us at 25 MHz |

The integration is chopped + - - + (calchp low for 8 clocks, high for 16 and low for 8), so that the replica's offset and a fixed skew between calint and calchp cancel. cmp is sampled on the second rising edge of clk after calint falls, so the comparator must settle within two clock periods (80 ns at 25 MHz). A high cmp says that gm, and so f0, is too high, and the bit under trial is cleared. Each new trial bit is set on the edge that raises calrst. After the last bit, calen falls, done rises, and code returns to code_in on the same edge. The result is the largest code at which the replica stays below its balance. When every code stays below it, the result is +127, and when every code passes it, -128.

### LOAD and START

load is a level. On every rising edge of clk while load is high and no calibration runs, trim takes trim_in and done falls. A load still high when a calibration ends overwrites its result on the next edge, so lower load before done rises. start is an edge. A rising edge during a calibration, or a start held high past its end, starts nothing, so a calibration always ends with done. Because the synchroniser of start resets low, a start held high through reset starts a calibration once rst_n is released. When load and start rise together, load acts at once and the calibration, three clocks later, clears trim before its first trial.

### Verification and implementation

The logic bench (`python3 -m galpilot.logic`, or `make logic`) runs two Icarus simulations. The self-checking testbench (tb/galcal_tb.sv) drives galcal against a model of the replica and the trim (tb/calrep_model.sv), in which M(t) = 1 + 0.0058 t, the replica integrates gm over C between events in continuous time, and cmp rises 20 ns after the integrated voltage passes the balance. It checks:

- a balance half a step above every code from -128 to +127, and balances beyond both ends,
- the control lines clock by clock through one calibration against the table above,
- a replica offset of plus and minus 40 percent of V_in with calchp 3 ns late at six codes, with the balance a tenth of a step above the code,
- load alone, load and start together for one clock and held for eight, start and load during a calibration, and start held past its end,
- rst_n during a calibration, and code during and after a calibration,
- cmp rising and falling 0.2 ns either side of its sampling edge.

The reset test (tb/galcal_reset_tb.sv) lets every register start unknown with clk running and the inputs held, applies rst_n and counts the output bits that are not 0 or 1 during and after reset. On a5e82b2 the bench gave failures = 0 of 293 checks and unknowns = 0 of 17 output bits (`make logic`). The planted fault galcal_keep_bit keeps bit 4 of u when cmp is high and gave 139 failures (the testbench on a copy of a5e82b2 with the patch applied, and the fault galcal_keep_bit of the sign-off run). The sign-off run gave the same figures as `make logic`.

The flow bench (`python3 -m galpilot.flow`, or `make flow`) runs the kit's stock OpenROAD flow on galcal with flow/config.mk and flow/constraint.sdc, and then times the routed design at each corner in its own OpenROAD run with that corner's Liberty, the flow's extracted parasitics, a 5 percent derate and the recovery and removal checks of rst_n. The constraints give the block 16 ns of the 40 ns period, since the logic around it takes 30 percent at the inputs and 30 percent at the outputs. The flow runs on two threads. `make flow` on a5e82b2 took 96.9 s of wall time and 110.5 s of CPU time, and gave:

| Quantity | Value |
|---|---|
| die | 88 um by 88 um |
| standard cells | 255 (3796 um2), of which 31 flip-flops and 79 buffers of timing repair |
| route violations | 0 |
| setup slack, slow (1.08 V, 125 C) | 15.41 ns |
| setup slack, fast (1.32 V, -40 C) | 15.64 ns |
| hold slack, slow | 0.481 ns |
| hold slack, fast | 0.086 ns |

The sign-off run gave the same figures. The worst setup path is the combinational path from code_in to code, and the worst hold path is the bit counter at the fast corner. The GDS and LEF stay in the flow's work folder under build/ and are not delivered.

## Known limits

- The dynamic range misses the stretch goal of 50 dB at every corner, with 42.9 dB at tt, 40.69 dB at slow and 45.0 dB at fast (row `dr_stretch`, sign-off run, extracted core). The row of 40 dB is met.
- Drawing the full 0.1 uA from VCMI raises the gain at f0 by 0.60 dB at slow, above the 0.5 dB allowed for the pin limit in the design review (review bench, extracted core).
- A 1 ms supply ramp at code 15 gives no figure at two hot crossings (fast devices at 85 C with VDD 3.6 V, and ss transistors with bcs passives at 85 C and 3.0 V). Both runs stop with "timestep too small" on an npn13G2 of the vbp line as the code level shifters flip. The same ramps pass at tt, slow and fast and at the other eight crossings.
- The sign-off tool writes every row of the whole circuit as met "on the schematic", although the core is simulated from its extracted layout. The sources in this datasheet are set per row instead.
- The calibration's trim search over the 30 mismatch samples at tt runs outside CI, by `make calmismatch`, and has no row of the sign-off (see Calibration blocks).
- galcal driving the whole circuit ends the trim search several steps above the aim of half a step at every corner, because the replica's balance was set on a bench whose trials each start from the operating point.
- The trim's largest step reached 2 percent and the trim reversed in 3 of 6 mismatch seeds of the trim bench (a private mismatch run of the bias and dac schematics while the trim was designed), where the segments' mismatch outweighs a sixteenth of a finger.
- CI took 81 minutes on 8 cores in the CI run of 2964d74 and 54 in that of 621976b, over its budget of 30. The four 1 ms supply ramps of the start-up row took 37 to 40 minutes each in the first and 23 in the second, so the start-up bench's runs may take 60 minutes, past the sign-off's default time-out of 30. With the trim and the replica in, the slow corner's runs had slowed several times, until the sparse solver's pivot threshold was lowered (design failure notes).

# Crossings

The three locked corners of galpilot pair slow transistors with slow passives, low supply and cold, and fast ones with fast passives, high supply and hot. The specification's ranges also allow the crossings below, and each block is run at them once with its shortest bench, outside the sign-off and CI. The rows are exactly those of the sign-off configuration, because the crossings configuration (crossings/crossings.toml) includes it and adds corners only.

| Crossing | Models and conditions |
|---|---|
| slow | ss, wcs res, wcs cap, wcs hbt, 3 V, -20 C, vddd 1.08 V |
| fast_3v0 | ff, bcs res, bcs cap, bcs hbt, 3 V, 85 C, vddd 1.08 V |
| ss_bcs_cold_3v0 | ss, bcs res, bcs cap, wcs hbt, 3 V, -20 C, vddd 1.08 V |
| ss_bcs_cold_3v6 | ss, bcs res, bcs cap, wcs hbt, 3.6 V, -20 C, vddd 1.08 V |
| ss_bcs_hot_3v0 | ss, bcs res, bcs cap, wcs hbt, 3 V, 85 C, vddd 1.08 V |
| ss_bcs_hot_3v6 | ss, bcs res, bcs cap, wcs hbt, 3.6 V, 85 C, vddd 1.08 V |
| ff_wcs_cold_3v0 | ff, wcs res, wcs cap, bcs hbt, 3 V, -20 C, vddd 1.08 V |
| ff_wcs_cold_3v6 | ff, wcs res, wcs cap, bcs hbt, 3.6 V, -20 C, vddd 1.08 V |
| ff_wcs_hot_3v0 | ff, wcs res, wcs cap, bcs hbt, 3 V, 85 C, vddd 1.08 V |
| ff_wcs_hot_3v6 | ff, wcs res, wcs cap, bcs hbt, 3.6 V, 85 C, vddd 1.08 V |

The passives crossings are run at 3.0 V and at 3.6 V, because low supply takes headroom from the slow transistors and high supply raises the voltage across the fast ones. VDDD is held at 1.08 V in every crossing, where the level shifters have the least drive.

| Bench | Blocks that it exercises |
|---|---|
| startup | bias, lshift (power-up over 10 us and 1 ms at codes 4 and 15) |
| testmode | testblk, lshift (TEST edge) |
| ac | dac, core, lshift (codes 0, 4 and 15) |
| stab | bias (PTAT loop) |

## Results

The figures are from the whole circuit with the core extracted from its layout and the other blocks as schematics. They were made on 2026-12-25 by `python3 -m galpilot.crossings --jobs 6` on commit 08726b3, and each line gives the signoff command of its own run. A row's figure is its worst value over the conditions listed, as signoff judges it. This document is generated, so you should rerun the target rather than edit it.

| Crossing | Row | Figure | Conditions | Limit | Result | Command |
|---|---|---|---|---|---|---|
| slow | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner slow --samples 0 -j 1 --at code=4,15 --out build/crossings/slow/startup` |
| slow | npn_vce | 1.406 V (2 values from 1.3889 to 1.4062) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner slow --samples 0 -j 1 --at code=4,15 --out build/crossings/slow/startup` |
| slow | port_veb | 0.7473 V (2 values from 0.11362 to 0.74727) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner slow --samples 0 -j 1 --at code=4,15 --out build/crossings/slow/startup` |
| slow | startup_cold_3v6 | 0 us (2 values from 0 to 0) | code=4 ramp_us=1000 vdd=3.6 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner slow --samples 0 -j 1 --at code=4,15 --out build/crossings/slow/startup` |
| slow | test_f0 | 1.096 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner slow --samples 0 -j 1 --out build/crossings/slow/testmode` |
| slow | test_f0_edges | 1.94 % (2 values from 0.38731 to 1.9395) | code=15 | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner slow --samples 0 -j 1 --out build/crossings/slow/testmode` |
| slow | f0_code4 | 0.7945 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner slow --samples 0 -j 1 --out build/crossings/slow/ac` |
| slow | f0_code0 | 0.2665 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner slow --samples 0 -j 1 --out build/crossings/slow/ac` |
| slow | f0_code15 | 2.203 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner slow --samples 0 -j 1 --out build/crossings/slow/ac` |
| slow | q_code4 | 0.9866 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner slow --samples 0 -j 1 --out build/crossings/slow/ac` |
| slow | q_code15 | 1.134 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner slow --samples 0 -j 1 --out build/crossings/slow/ac` |
| slow | bias_pm | 84.07 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner slow --samples 0 -j 1 --out build/crossings/slow/stab` |
| slow | vbp_pm | 89.36 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner slow --samples 0 -j 1 --out build/crossings/slow/stab` |
| fast_3v0 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner fast_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/fast_3v0/startup` |
| fast_3v0 | npn_vce | 1.502 V (2 values from 1.4874 to 1.5019) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner fast_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/fast_3v0/startup` |
| fast_3v0 | port_veb | 0.1308 V (2 values from 0.13076 to 0.13076) | code=4 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner fast_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/fast_3v0/startup` |
| fast_3v0 | startup_cold_3v6 | none |  | at most 50 | **no figure** | `signoff sim crossings/crossings.toml startup --corner fast_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/fast_3v0/startup` |
| fast_3v0 | test_f0 | 0.4576 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/testmode` |
| fast_3v0 | test_f0_edges | 1.338 % (2 values from 0.36604 to 1.3381) | code=15 | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/testmode` |
| fast_3v0 | f0_code4 | 1.161 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/ac` |
| fast_3v0 | f0_code0 | 0.3907 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/ac` |
| fast_3v0 | f0_code15 | 3.271 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/ac` |
| fast_3v0 | q_code4 | 1.009 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/ac` |
| fast_3v0 | q_code15 | 1.286 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/ac` |
| fast_3v0 | bias_pm | 81.94 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/stab` |
| fast_3v0 | vbp_pm | 89.59 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/stab` |
| ss_bcs_cold_3v0 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v0/startup` |
| ss_bcs_cold_3v0 | npn_vce | 1.445 V (2 values from 1.3926 to 1.4453) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v0/startup` |
| ss_bcs_cold_3v0 | port_veb | 0.4273 V (2 values from 0.11694 to 0.42734) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v0/startup` |
| ss_bcs_cold_3v0 | startup_cold_3v6 | 0 us (2 values from 0 to 0) | code=4 ramp_us=1000 vdd=3.6 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v0/startup` |
| ss_bcs_cold_3v0 | test_f0 | 0.3954 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/testmode` |
| ss_bcs_cold_3v0 | test_f0_edges | 0.4834 % (2 values from 0.34976 to 0.48344) | code=15 | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/testmode` |
| ss_bcs_cold_3v0 | f0_code4 | 1.176 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/ac` |
| ss_bcs_cold_3v0 | f0_code0 | 0.3945 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/ac` |
| ss_bcs_cold_3v0 | f0_code15 | 3.252 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/ac` |
| ss_bcs_cold_3v0 | q_code4 | 1.01 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/ac` |
| ss_bcs_cold_3v0 | q_code15 | 1.269 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/ac` |
| ss_bcs_cold_3v0 | bias_pm | 82.95 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/stab` |
| ss_bcs_cold_3v0 | vbp_pm | 89.4 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/stab` |
| ss_bcs_cold_3v6 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v6/startup` |
| ss_bcs_cold_3v6 | npn_vce | 1.445 V (2 values from 1.3967 to 1.445) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v6/startup` |
| ss_bcs_cold_3v6 | port_veb | 0.3714 V (2 values from 0.12324 to 0.37135) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v6/startup` |
| ss_bcs_cold_3v6 | startup_cold_3v6 | 0 us (2 values from 0 to 0) | code=4 ramp_us=1000 vdd=3.6 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v6/startup` |
| ss_bcs_cold_3v6 | test_f0 | 0.3734 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/testmode` |
| ss_bcs_cold_3v6 | test_f0_edges | 0.3483 % (2 values from 0.27606 to 0.34833) | code=0 | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/testmode` |
| ss_bcs_cold_3v6 | f0_code4 | 1.178 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/ac` |
| ss_bcs_cold_3v6 | f0_code0 | 0.3952 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/ac` |
| ss_bcs_cold_3v6 | f0_code15 | 3.237 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/ac` |
| ss_bcs_cold_3v6 | q_code4 | 1.009 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/ac` |
| ss_bcs_cold_3v6 | q_code15 | 1.243 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/ac` |
| ss_bcs_cold_3v6 | bias_pm | 82.94 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/stab` |
| ss_bcs_cold_3v6 | vbp_pm | 89.33 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/stab` |
| ss_bcs_hot_3v0 | startup | none |  | at most 50 | **no figure** | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v0/startup` |
| ss_bcs_hot_3v0 | npn_vce | 1.53 V (2 values from 1.5094 to 1.5303) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v0/startup` |
| ss_bcs_hot_3v0 | port_veb | 0.1349 V (2 values from 0.13482 to 0.13486) | code=4 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v0/startup` |
| ss_bcs_hot_3v0 | startup_cold_3v6 | 0 us (2 values from 0 to 0) | code=4 ramp_us=1000 vdd=3.6 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v0/startup` |
| ss_bcs_hot_3v0 | test_f0 | 0.5172 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/testmode` |
| ss_bcs_hot_3v0 | test_f0_edges | 2.112 % (2 values from 0.40034 to 2.1115) | code=15 | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/testmode` |
| ss_bcs_hot_3v0 | f0_code4 | 1.149 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/ac` |
| ss_bcs_hot_3v0 | f0_code0 | 0.3862 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/ac` |
| ss_bcs_hot_3v0 | f0_code15 | 3.074 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/ac` |
| ss_bcs_hot_3v0 | q_code4 | 1.004 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/ac` |
| ss_bcs_hot_3v0 | q_code15 | 1.335 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/ac` |
| ss_bcs_hot_3v0 | bias_pm | 82.63 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/stab` |
| ss_bcs_hot_3v0 | vbp_pm | 89.31 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/stab` |
| ss_bcs_hot_3v6 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v6/startup` |
| ss_bcs_hot_3v6 | npn_vce | 1.534 V (2 values from 1.5192 to 1.5339) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v6/startup` |
| ss_bcs_hot_3v6 | port_veb | 0.141 V (2 values from 0.14101 to 0.14101) | code=4 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v6/startup` |
| ss_bcs_hot_3v6 | startup_cold_3v6 | 0 us (2 values from 0 to 0) | code=4 ramp_us=1000 vdd=3.6 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v6/startup` |
| ss_bcs_hot_3v6 | test_f0 | 0.4892 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/testmode` |
| ss_bcs_hot_3v6 | test_f0_edges | 0.4819 % (2 values from 0.39805 to 0.48189) | code=15 | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/testmode` |
| ss_bcs_hot_3v6 | f0_code4 | 1.151 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/ac` |
| ss_bcs_hot_3v6 | f0_code0 | 0.3868 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/ac` |
| ss_bcs_hot_3v6 | f0_code15 | 3.17 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/ac` |
| ss_bcs_hot_3v6 | q_code4 | 1.002 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/ac` |
| ss_bcs_hot_3v6 | q_code15 | 1.226 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/ac` |
| ss_bcs_hot_3v6 | bias_pm | 82.63 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/stab` |
| ss_bcs_hot_3v6 | vbp_pm | 89.2 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/stab` |
| ff_wcs_cold_3v0 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v0/startup` |
| ff_wcs_cold_3v0 | npn_vce | 1.389 V (2 values from 1.3748 to 1.3894) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v0/startup` |
| ff_wcs_cold_3v0 | port_veb | 0.6546 V (2 values from 0.11604 to 0.65459) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v0/startup` |
| ff_wcs_cold_3v0 | startup_cold_3v6 | 0 us (2 values from 0 to 0) | code=4 ramp_us=1000 vdd=3.6 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v0/startup` |
| ff_wcs_cold_3v0 | test_f0 | 1.034 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/testmode` |
| ff_wcs_cold_3v0 | test_f0_edges | 1.859 % (2 values from 0.36545 to 1.8588) | code=15 | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/testmode` |
| ff_wcs_cold_3v0 | f0_code4 | 0.8004 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/ac` |
| ff_wcs_cold_3v0 | f0_code0 | 0.268 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/ac` |
| ff_wcs_cold_3v0 | f0_code15 | 2.232 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/ac` |
| ff_wcs_cold_3v0 | q_code4 | 0.987 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/ac` |
| ff_wcs_cold_3v0 | q_code15 | 1.13 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/ac` |
| ff_wcs_cold_3v0 | bias_pm | 83.51 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/stab` |
| ff_wcs_cold_3v0 | vbp_pm | 89.54 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/stab` |
| ff_wcs_cold_3v6 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v6/startup` |
| ff_wcs_cold_3v6 | npn_vce | 1.391 V (2 values from 1.376 to 1.3905) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v6/startup` |
| ff_wcs_cold_3v6 | port_veb | 0.6615 V (2 values from 0.12137 to 0.6615) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v6/startup` |
| ff_wcs_cold_3v6 | startup_cold_3v6 | 0 us (2 values from 0 to 0) | code=4 ramp_us=1000 vdd=3.6 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v6/startup` |
| ff_wcs_cold_3v6 | test_f0 | 0.9649 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/testmode` |
| ff_wcs_cold_3v6 | test_f0_edges | 1.797 % (2 values from 0.36211 to 1.7966) | code=15 | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/testmode` |
| ff_wcs_cold_3v6 | f0_code4 | 0.8021 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/ac` |
| ff_wcs_cold_3v6 | f0_code0 | 0.2686 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/ac` |
| ff_wcs_cold_3v6 | f0_code15 | 2.24 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/ac` |
| ff_wcs_cold_3v6 | q_code4 | 0.9859 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/ac` |
| ff_wcs_cold_3v6 | q_code15 | 1.131 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/ac` |
| ff_wcs_cold_3v6 | bias_pm | 83.5 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/stab` |
| ff_wcs_cold_3v6 | vbp_pm | 89.5 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/stab` |
| ff_wcs_hot_3v0 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v0/startup` |
| ff_wcs_hot_3v0 | npn_vce | 1.499 V (2 values from 1.4855 to 1.4986) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v0/startup` |
| ff_wcs_hot_3v0 | port_veb | 0.1271 V (2 values from 0.12708 to 0.12709) | code=4 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v0/startup` |
| ff_wcs_hot_3v0 | startup_cold_3v6 | 0 us (2 values from 0 to 0) | code=4 ramp_us=1000 vdd=3.6 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v0/startup` |
| ff_wcs_hot_3v0 | test_f0 | 1.183 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/testmode` |
| ff_wcs_hot_3v0 | test_f0_edges | 2.823 % (2 values from 0.39841 to 2.8226) | code=15 | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/testmode` |
| ff_wcs_hot_3v0 | f0_code4 | 0.7829 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/ac` |
| ff_wcs_hot_3v0 | f0_code0 | 0.2628 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/ac` |
| ff_wcs_hot_3v0 | f0_code15 | 2.213 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/ac` |
| ff_wcs_hot_3v0 | q_code4 | 0.9865 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/ac` |
| ff_wcs_hot_3v0 | q_code15 | 1.149 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/ac` |
| ff_wcs_hot_3v0 | bias_pm | 83.24 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/stab` |
| ff_wcs_hot_3v0 | vbp_pm | 89.53 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/stab` |
| ff_wcs_hot_3v6 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v6/startup` |
| ff_wcs_hot_3v6 | npn_vce | 1.502 V (2 values from 1.4894 to 1.5023) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v6/startup` |
| ff_wcs_hot_3v6 | port_veb | 0.1295 V (2 values from 0.12948 to 0.1295) | code=4 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v6/startup` |
| ff_wcs_hot_3v6 | startup_cold_3v6 | 0 us (2 values from 0 to 0) | code=4 ramp_us=1000 vdd=3.6 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v6/startup` |
| ff_wcs_hot_3v6 | test_f0 | 1.116 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/testmode` |
| ff_wcs_hot_3v6 | test_f0_edges | 2.099 % (2 values from 0.39517 to 2.0991) | code=15 | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/testmode` |
| ff_wcs_hot_3v6 | f0_code4 | 0.7841 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/ac` |
| ff_wcs_hot_3v6 | f0_code0 | 0.2633 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/ac` |
| ff_wcs_hot_3v6 | f0_code15 | 2.193 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/ac` |
| ff_wcs_hot_3v6 | q_code4 | 0.9853 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/ac` |
| ff_wcs_hot_3v6 | q_code15 | 1.123 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/ac` |
| ff_wcs_hot_3v6 | bias_pm | 83.24 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/stab` |
| ff_wcs_hot_3v6 | vbp_pm | 89.46 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/stab` |

## Breaks

Each of these crossings stops a block or misses a row:

- fast_3v0, startup bench at code=15 ramp_us=1000 vdd=3.6: the run failed (ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000443146, timestep = 1.25e-20: trouble with xdut.xbias.xqb:npn13g2_nx_vbic-instance q.xdut.xbias.xqb.qnpn13g2, tran simulation(s) aborted and 1 more; see build/crossings/fast_3v0/startup/spec/startup/fast_3v0_code_15.0_ramp_us_1000_vdd_3.6/run.log).
- ss_bcs_hot_3v0, startup bench at code=15 ramp_us=1000: the run failed (ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000569725, timestep = 1.25e-20: trouble with xdut.xbias.xqb:npn13g2_nx_vbic-instance q.xdut.xbias.xqb.qnpn13g2, tran simulation(s) aborted and 1 more; see build/crossings/ss_bcs_hot_3v0/startup/spec/startup/ss_bcs_hot_3v0_code_15.0_ramp_us_1000/run.log).

Each break stands in signoff/pending with its likely cause until it is mended.

You can rerun every crossing with `make crossings`, which rewrites this document. Each run's output is kept in build/crossings/logs/, and its decks and ngspice logs in build/crossings/CROSSING/BENCH/.

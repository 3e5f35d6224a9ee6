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

The figures are from the schematic, since no block is simulated from its extracted layout yet. They were made on 2026-12-25 by `make crossings` on commit f4a4195, and each line gives the signoff command of its own run. A row's figure is its worst value over the conditions listed, as signoff judges it. This document is generated, so you should rerun the target rather than edit it.

| Crossing | Row | Figure | Conditions | Limit | Result | Command |
|---|---|---|---|---|---|---|
| slow | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner slow --samples 0 -j 1 --at code=4,15 --out build/crossings/slow/startup` |
| slow | npn_vce | 1.437 V (2 values from 1.4152 to 1.4371) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner slow --samples 0 -j 1 --at code=4,15 --out build/crossings/slow/startup` |
| slow | port_veb | 0.8282 V (2 values from 0.075547 to 0.82815) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner slow --samples 0 -j 1 --at code=4,15 --out build/crossings/slow/startup` |
| slow | test_f0 | 1.206 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner slow --samples 0 -j 1 --out build/crossings/slow/testmode` |
| slow | f0_code4 | 0.8022 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner slow --samples 0 -j 1 --out build/crossings/slow/ac` |
| slow | f0_code0 | 0.2683 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner slow --samples 0 -j 1 --out build/crossings/slow/ac` |
| slow | f0_code15 | 2.242 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner slow --samples 0 -j 1 --out build/crossings/slow/ac` |
| slow | q_code4 | 1.042 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner slow --samples 0 -j 1 --out build/crossings/slow/ac` |
| slow | q_code15 | 1.162 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner slow --samples 0 -j 1 --out build/crossings/slow/ac` |
| slow | bias_pm | 83.42 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner slow --samples 0 -j 1 --out build/crossings/slow/stab` |
| fast_3v0 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner fast_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/fast_3v0/startup` |
| fast_3v0 | npn_vce | 1.465 V (2 values from 1.4282 to 1.4652) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner fast_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/fast_3v0/startup` |
| fast_3v0 | port_veb | 0.168 V (2 values from 0.16798 to 0.168) | code=4 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner fast_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/fast_3v0/startup` |
| fast_3v0 | test_f0 | 0.6848 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/testmode` |
| fast_3v0 | f0_code4 | 1.182 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/ac` |
| fast_3v0 | f0_code0 | 0.3966 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/ac` |
| fast_3v0 | f0_code15 | 3.305 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/ac` |
| fast_3v0 | q_code4 | 1.066 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/ac` |
| fast_3v0 | q_code15 | 1.249 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/ac` |
| fast_3v0 | bias_pm | 81.09 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner fast_3v0 --samples 0 -j 1 --out build/crossings/fast_3v0/stab` |
| ss_bcs_cold_3v0 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v0/startup` |
| ss_bcs_cold_3v0 | npn_vce | 1.479 V (2 values from 1.4184 to 1.479) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v0/startup` |
| ss_bcs_cold_3v0 | port_veb | 0.4584 V (2 values from 0.082314 to 0.45842) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v0/startup` |
| ss_bcs_cold_3v0 | test_f0 | 0.7074 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/testmode` |
| ss_bcs_cold_3v0 | f0_code4 | 1.192 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/ac` |
| ss_bcs_cold_3v0 | f0_code0 | 0.3987 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/ac` |
| ss_bcs_cold_3v0 | f0_code15 | 3.313 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/ac` |
| ss_bcs_cold_3v0 | q_code4 | 1.063 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/ac` |
| ss_bcs_cold_3v0 | q_code15 | 1.255 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/ac` |
| ss_bcs_cold_3v0 | bias_pm | none |  | at least 45 | **no figure** | `signoff sim crossings/crossings.toml stab --corner ss_bcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v0/stab` |
| ss_bcs_cold_3v6 | startup | none |  | at most 50 | **no figure** | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v6/startup` |
| ss_bcs_cold_3v6 | npn_vce | 1.486 V (2 values from 1.4203 to 1.4861) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v6/startup` |
| ss_bcs_cold_3v6 | port_veb | 0.8146 V (2 values from 0.085803 to 0.81465) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_cold_3v6/startup` |
| ss_bcs_cold_3v6 | test_f0 | 0.6856 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/testmode` |
| ss_bcs_cold_3v6 | f0_code4 | 1.195 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/ac` |
| ss_bcs_cold_3v6 | f0_code0 | 0.3995 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/ac` |
| ss_bcs_cold_3v6 | f0_code15 | 3.325 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/ac` |
| ss_bcs_cold_3v6 | q_code4 | 1.062 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/ac` |
| ss_bcs_cold_3v6 | q_code15 | 1.257 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/ac` |
| ss_bcs_cold_3v6 | bias_pm | 82.13 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ss_bcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_cold_3v6/stab` |
| ss_bcs_hot_3v0 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v0/startup` |
| ss_bcs_hot_3v0 | npn_vce | 1.509 V (2 values from 1.4928 to 1.5093) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v0/startup` |
| ss_bcs_hot_3v0 | port_veb | 0.1312 V (2 values from 0.1312 to 0.13124) | code=4 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v0/startup` |
| ss_bcs_hot_3v0 | test_f0 | 0.7406 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/testmode` |
| ss_bcs_hot_3v0 | f0_code4 | 1.169 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/ac` |
| ss_bcs_hot_3v0 | f0_code0 | 0.392 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/ac` |
| ss_bcs_hot_3v0 | f0_code15 | 3.251 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/ac` |
| ss_bcs_hot_3v0 | q_code4 | 1.058 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/ac` |
| ss_bcs_hot_3v0 | q_code15 | 1.253 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/ac` |
| ss_bcs_hot_3v0 | bias_pm | 81.83 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ss_bcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v0/stab` |
| ss_bcs_hot_3v6 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v6/startup` |
| ss_bcs_hot_3v6 | npn_vce | 1.529 V (2 values from 1.5161 to 1.5294) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v6/startup` |
| ss_bcs_hot_3v6 | port_veb | 0.1377 V (2 values from 0.13768 to 0.13773) | code=4 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ss_bcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ss_bcs_hot_3v6/startup` |
| ss_bcs_hot_3v6 | test_f0 | 0.72 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/testmode` |
| ss_bcs_hot_3v6 | f0_code4 | 1.171 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/ac` |
| ss_bcs_hot_3v6 | f0_code0 | 0.3926 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/ac` |
| ss_bcs_hot_3v6 | f0_code15 | 3.253 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/ac` |
| ss_bcs_hot_3v6 | q_code4 | 1.057 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/ac` |
| ss_bcs_hot_3v6 | q_code15 | 1.242 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/ac` |
| ss_bcs_hot_3v6 | bias_pm | 81.83 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ss_bcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ss_bcs_hot_3v6/stab` |
| ff_wcs_cold_3v0 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v0/startup` |
| ff_wcs_cold_3v0 | npn_vce | 1.42 V (2 values from 1.3974 to 1.4198) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v0/startup` |
| ff_wcs_cold_3v0 | port_veb | 0.7112 V (2 values from 0.090838 to 0.71123) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v0/startup` |
| ff_wcs_cold_3v0 | test_f0 | 1.156 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/testmode` |
| ff_wcs_cold_3v0 | f0_code4 | 0.8081 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/ac` |
| ff_wcs_cold_3v0 | f0_code0 | 0.2697 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/ac` |
| ff_wcs_cold_3v0 | f0_code15 | 2.274 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/ac` |
| ff_wcs_cold_3v0 | q_code4 | 1.044 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/ac` |
| ff_wcs_cold_3v0 | q_code15 | 1.162 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/ac` |
| ff_wcs_cold_3v0 | bias_pm | 82.82 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ff_wcs_cold_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v0/stab` |
| ff_wcs_cold_3v6 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v6/startup` |
| ff_wcs_cold_3v6 | npn_vce | 1.421 V (2 values from 1.3983 to 1.4209) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v6/startup` |
| ff_wcs_cold_3v6 | port_veb | 0.716 V (2 values from 0.095889 to 0.71601) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_cold_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_cold_3v6/startup` |
| ff_wcs_cold_3v6 | test_f0 | 1.067 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/testmode` |
| ff_wcs_cold_3v6 | f0_code4 | 0.8099 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/ac` |
| ff_wcs_cold_3v6 | f0_code0 | 0.2703 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/ac` |
| ff_wcs_cold_3v6 | f0_code15 | 2.282 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/ac` |
| ff_wcs_cold_3v6 | q_code4 | 1.043 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/ac` |
| ff_wcs_cold_3v6 | q_code15 | 1.164 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/ac` |
| ff_wcs_cold_3v6 | bias_pm | 82.82 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ff_wcs_cold_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_cold_3v6/stab` |
| ff_wcs_hot_3v0 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v0/startup` |
| ff_wcs_hot_3v0 | npn_vce | 1.495 V (2 values from 1.4824 to 1.4952) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v0/startup` |
| ff_wcs_hot_3v0 | port_veb | 0.1545 V (2 values from 0.15453 to 0.15454) | code=4 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v0 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v0/startup` |
| ff_wcs_hot_3v0 | test_f0 | 1.221 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/testmode` |
| ff_wcs_hot_3v0 | f0_code4 | 0.7933 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/ac` |
| ff_wcs_hot_3v0 | f0_code0 | 0.2658 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/ac` |
| ff_wcs_hot_3v0 | f0_code15 | 2.231 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/ac` |
| ff_wcs_hot_3v0 | q_code4 | 1.044 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/ac` |
| ff_wcs_hot_3v0 | q_code15 | 1.161 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/ac` |
| ff_wcs_hot_3v0 | bias_pm | 82.56 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ff_wcs_hot_3v0 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v0/stab` |
| ff_wcs_hot_3v6 | startup | 0 us (4 values from 0 to 0) | code=4 ramp_us=10 | at most 50 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v6/startup` |
| ff_wcs_hot_3v6 | npn_vce | 1.498 V (2 values from 1.4852 to 1.4983) | code=15 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v6/startup` |
| ff_wcs_hot_3v6 | port_veb | 0.1552 V (2 values from 0.15514 to 0.15515) | code=4 ramp_us=10 | at most 1.6 | pass | `signoff sim crossings/crossings.toml startup --corner ff_wcs_hot_3v6 --samples 0 -j 1 --at code=4,15 --out build/crossings/ff_wcs_hot_3v6/startup` |
| ff_wcs_hot_3v6 | test_f0 | 1.151 % |  | at most 3 | pass | `signoff sim crossings/crossings.toml testmode --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/testmode` |
| ff_wcs_hot_3v6 | f0_code4 | 0.7946 MHz |  | at least 0.75, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/ac` |
| ff_wcs_hot_3v6 | f0_code0 | 0.2662 MHz |  | at most 0.5 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/ac` |
| ff_wcs_hot_3v6 | f0_code15 | 2.238 MHz |  | at least 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/ac` |
| ff_wcs_hot_3v6 | q_code4 | 1.043 |  | at least 0.8, at most 1.25 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/ac` |
| ff_wcs_hot_3v6 | q_code15 | 1.161 |  | at most 2 | pass | `signoff sim crossings/crossings.toml ac --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/ac` |
| ff_wcs_hot_3v6 | bias_pm | 82.57 deg |  | at least 45 | pass | `signoff sim crossings/crossings.toml stab --corner ff_wcs_hot_3v6 --samples 0 -j 1 --out build/crossings/ff_wcs_hot_3v6/stab` |

## Breaks

Each of these crossings stops a block or misses a row:

- ss_bcs_cold_3v0, stab bench: the run failed (ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 7 more; see build/crossings/ss_bcs_cold_3v0/stab/spec/stab/ss_bcs_cold_3v0/run.log).
- ss_bcs_cold_3v6, startup bench at code=4 ramp_us=1000: the run failed (ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000599504, timestep = 6.25e-20: trouble with xdut.xcore.x2.xqaa:npn13g2_nx_vbic-instance q.xdut.xcore.x2.xqaa.qnpn13g2, tran simulation(s) aborted and 1 more; see build/crossings/ss_bcs_cold_3v6/startup/spec/startup/ss_bcs_cold_3v6_code_4.0_ramp_us_1000/run.log).
- ss_bcs_cold_3v6, startup bench at code=15 ramp_us=1000: the run failed (ngspice: doAnalyses: TRAN:  Timestep too small; time = 0.000599493, timestep = 6.25e-20: trouble with xdut.xbias.xq1a:npn13g2_nx_vbic-instance q.xdut.xbias.xq1a.qnpn13g2, tran simulation(s) aborted and 1 more; see build/crossings/ss_bcs_cold_3v6/startup/spec/startup/ss_bcs_cold_3v6_code_15.0_ramp_us_1000/run.log).

Each break stands in signoff/pending with its likely cause until it is mended.

You can rerun every crossing with `make crossings`, which rewrites this document. Each run's output is kept in build/crossings/logs/, and its decks and ngspice logs in build/crossings/CROSSING/BENCH/.

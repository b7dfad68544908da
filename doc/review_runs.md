# Design-review runs

Runs made by `make review`, through `signoff sim` and the block-bench runner, on commit 9fa5608, 2026-12-25. Channel benches run through `signoff sim` with ota, cmfb and trim_dac extracted from their layouts and the other blocks as schematics; block benches run on the schematics.

| finding | bench | corner | setting | figures |
|---|---|---|---|---|
| R4 | calibration | ss_cold | default | code 15, offset_mv 0.17148, offset_signed_mv -0.17148, offset_final_dc_mv 0.17147, offset_final_dc_signed_mv -0.17147, offset_before_mv 0.39198, offset_before_signed_mv 0.39198, ideal_code 15, code_error 0, lsb_mv 0.56345, residual_lsb -0.30431, decisions 5, decisions_against_sign 0 |
| R4 | calibration | ss_cold | vinput=0.05 | code 15, offset_mv 39.204, offset_signed_mv -39.204, offset_final_dc_mv 0.17147, offset_final_dc_signed_mv -0.17147, offset_before_mv 0.39198, offset_before_signed_mv 0.39198, ideal_code 15, code_error 0, lsb_mv 0.56345, residual_lsb -0.30431, decisions 5, decisions_against_sign 0 |
| R4 | calibration | ss_cold | vinput=-0.05 | code 15, offset_mv 39.017, offset_signed_mv 39.017, offset_final_dc_mv 0.17147, offset_final_dc_signed_mv -0.17147, offset_before_mv 0.39198, offset_before_signed_mv 0.39198, ideal_code 15, code_error 0, lsb_mv 0.56345, residual_lsb -0.30431, decisions 5, decisions_against_sign 0 |
| R4 | calibration | ff_hot | default | code 15, offset_mv 0.11272, offset_signed_mv -0.11272, offset_final_dc_mv 0.11272, offset_final_dc_signed_mv -0.11272, offset_before_mv 0.53421, offset_before_signed_mv 0.53421, ideal_code 15, code_error 0, lsb_mv 0.64694, residual_lsb -0.17424, decisions 5, decisions_against_sign 0 |
| R4 | calibration | ff_hot | vinput=0.05 | code 15, offset_mv 39.083, offset_signed_mv -39.083, offset_final_dc_mv 0.11272, offset_final_dc_signed_mv -0.11272, offset_before_mv 0.53421, offset_before_signed_mv 0.53421, ideal_code 15, code_error 0, lsb_mv 0.64694, residual_lsb -0.17424, decisions 5, decisions_against_sign 0 |
| R4 | calibration | ff_hot | vinput=-0.05 | code 15, offset_mv 38.822, offset_signed_mv 38.822, offset_final_dc_mv 0.11272, offset_final_dc_signed_mv -0.11272, offset_before_mv 0.53421, offset_before_signed_mv 0.53421, ideal_code 15, code_error 0, lsb_mv 0.64694, residual_lsb -0.17424, decisions 5, decisions_against_sign 0 |
| R9 | sweep | tt | default | slope_mv_per_c 2.8774, nonlinearity_c 0.008348, nonlinearity_0_70_c 0.20642, vsense_mv 187.48, vsense_slope_mv_per_c -0.7213, vsense_minus_vref_mv -0.023469, rail_margin_mv 132.56 |
| R9 | sweep | tt | vref_shift=0.04 | slope_mv_per_c 2.8798, nonlinearity_c 0.0071538, nonlinearity_0_70_c 0.19364, vsense_mv 188.01, vsense_slope_mv_per_c -0.72242, vsense_minus_vref_mv -39.476, rail_margin_mv 94.074 |
| R9 | sweep | tt | vref_shift=-0.04 | slope_mv_per_c 2.8574, nonlinearity_c 0.015813, nonlinearity_0_70_c 0.72869, vsense_mv 186.94, vsense_slope_mv_per_c -0.72034, vsense_minus_vref_mv 39.425, rail_margin_mv 22.746 |
| R11 | powerup | tt | default | code 15, reference_vod_mv -0.64008, final_vod_mv -0.63766, settle_ms 0.73088, done_ms 0.98387, done_error_c 0.0031173, power_transistors_uw 0.74934, power_uw 0.77334 |
| R11 | powerup | tt | tran_reltol=1e-5 | code 15, reference_vod_mv -0.64008, final_vod_mv -0.63771, settle_ms 0.73088, done_ms 0.98387, done_error_c 0.0031512, power_transistors_uw 0.74934, power_uw 0.77334 |
| R3 | calibration | ss_cold single-ended | 10000 +0.1 mV, ioffset=1.798e-11 | code 15, ideal_code 15, offset_final_dc_signed_mv -0.18171, lsb_mv 0.56344 |
| R3 | calibration | ss_cold single-ended | 10000 -0.1 mV, ioffset=3.686e-10 | code 16, ideal_code 16, offset_final_dc_signed_mv 0.18173, lsb_mv 0.56344 |
| R3 | calibration | ss_cold single-ended | 01000 +0.1 mV, ioffset=-7.74e-09 | code 7, ideal_code 7, offset_final_dc_signed_mv -0.18155, lsb_mv 0.56329 |
| R3 | calibration | ss_cold single-ended | 01000 -0.1 mV, ioffset=-7.395e-09 | code 8, ideal_code 8, offset_final_dc_signed_mv 0.18165, lsb_mv 0.56329 |
| R3 | calibration | ff_hot single-ended | 10000 +0.1 mV, ioffset=3.849e-10 | code 15, ideal_code 15, offset_final_dc_signed_mv -0.22345, lsb_mv 0.64695 |
| R3 | calibration | ff_hot single-ended | 10000 -0.1 mV, ioffset=1.08e-09 | code 16, ideal_code 16, offset_final_dc_signed_mv 0.22345, lsb_mv 0.64693 |
| R3 | calibration | ff_hot single-ended | 01000 +0.1 mV, ioffset=-1.727e-08 | code 8, ideal_code 7, offset_final_dc_signed_mv 0.42336, lsb_mv 0.6466 |
| R3 | calibration | ff_hot single-ended | 01000 -0.1 mV, ioffset=-1.658e-08 | code 8, ideal_code 8, offset_final_dc_signed_mv 0.22333, lsb_mv 0.64662 |
| R3 | calibration | ss_cold differential | 10000 +0.1 mV, idiff=1.781e-11 | code 15, ideal_code 15, offset_final_dc_signed_mv -0.18171, lsb_mv 0.56344 |
| R3 | calibration | ss_cold differential | 10000 -0.1 mV, idiff=3.652e-10 | code 16, ideal_code 16, offset_final_dc_signed_mv 0.18175, lsb_mv 0.56346 |
| R3 | calibration | ss_cold differential | 01000 +0.1 mV, idiff=-7.811e-09 | code 7, ideal_code 7, offset_final_dc_signed_mv -0.18177, lsb_mv 0.56344 |
| R3 | calibration | ss_cold differential | 01000 -0.1 mV, idiff=-7.464e-09 | code 8, ideal_code 8, offset_final_dc_signed_mv 0.18171, lsb_mv 0.56346 |
| R3 | calibration | ff_hot differential | 10000 +0.1 mV, idiff=3.812e-10 | code 15, ideal_code 15, offset_final_dc_signed_mv -0.22347, lsb_mv 0.64693 |
| R3 | calibration | ff_hot differential | 10000 -0.1 mV, idiff=1.07e-09 | code 16, ideal_code 16, offset_final_dc_signed_mv 0.22344, lsb_mv 0.64694 |
| R3 | calibration | ff_hot differential | 01000 +0.1 mV, idiff=-1.744e-08 | code 7, ideal_code 7, offset_final_dc_signed_mv -0.22362, lsb_mv 0.64694 |
| R3 | calibration | ff_hot differential | 01000 -0.1 mV, idiff=-1.675e-08 | code 8, ideal_code 8, offset_final_dc_signed_mv 0.22358, lsb_mv 0.64692 |
| R8 | ota_loop block bench, single=1 | tt | one segment | pm_dm_deg 66.679, pm_cm_deg 71.92, ugf_dm_khz 80.801 |
| R8 | ota_loop block bench, single=1 | ss_cold | one segment | pm_dm_deg 67.448, pm_cm_deg 72.743, ugf_dm_khz 58.803 |
| R8 | ota_loop block bench, single=1 | ff_hot | one segment | pm_dm_deg 65.779, pm_cm_deg 70.851, ugf_dm_khz 117.29 |

## Verdicts

- R4 ss_cold vinput=0.05: offset moves 0.0000 mV (at most 0.02 mV), holds
- R4 ss_cold vinput=-0.05: offset moves 0.0000 mV (at most 0.02 mV), holds
- R4 ff_hot vinput=0.05: offset moves 0.0000 mV (at most 0.02 mV), holds
- R4 ff_hot vinput=-0.05: offset moves 0.0000 mV (at most 0.02 mV), holds
- R9 vref_shift=0.04: slope changes 0.08 % (less than 2 %), holds
- R9 vref_shift=-0.04: slope changes 0.70 % (less than 2 %), holds
- R11: output at 3 ms differs by 0.0000 C between reltol 1e-4 and 1e-5 (at most 0.02 C), holds
- R3 ss_cold single-ended 10000 +0.1 mV: found code 15, ideal code 15, holds
- R3 ss_cold single-ended 10000 -0.1 mV: found code 16, ideal code 16, holds
- R3 ss_cold single-ended 01000 +0.1 mV: found code 7, ideal code 7, holds
- R3 ss_cold single-ended 01000 -0.1 mV: found code 8, ideal code 8, holds
- R3 ff_hot single-ended 10000 +0.1 mV: found code 15, ideal code 15, holds
- R3 ff_hot single-ended 10000 -0.1 mV: found code 16, ideal code 16, holds
- R3 ff_hot single-ended 01000 +0.1 mV: found code 8, ideal code 7, misses
- R3 ff_hot single-ended 01000 -0.1 mV: found code 8, ideal code 8, holds
- R3 ss_cold differential 10000 +0.1 mV: found code 15, ideal code 15, holds
- R3 ss_cold differential 10000 -0.1 mV: found code 16, ideal code 16, holds
- R3 ss_cold differential 01000 +0.1 mV: found code 7, ideal code 7, holds
- R3 ss_cold differential 01000 -0.1 mV: found code 8, ideal code 8, holds
- R3 ff_hot differential 10000 +0.1 mV: found code 15, ideal code 15, holds
- R3 ff_hot differential 10000 -0.1 mV: found code 16, ideal code 16, holds
- R3 ff_hot differential 01000 +0.1 mV: found code 7, ideal code 7, holds
- R3 ff_hot differential 01000 -0.1 mV: found code 8, ideal code 8, holds
- R8 tt one segment: pm_dm_deg 66.7 (at least 55), holds
- R8 tt one segment: pm_cm_deg 71.9 (at least 45), holds
- R8 ss_cold one segment: pm_dm_deg 67.4 (at least 55), holds
- R8 ss_cold one segment: pm_cm_deg 72.7 (at least 45), holds
- R8 ff_hot one segment: pm_dm_deg 65.8 (at least 55), holds
- R8 ff_hot one segment: pm_cm_deg 70.9 (at least 45), holds

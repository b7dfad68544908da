# Benches at the supply and temperature ends

Made by `make ends` on commit 4410486, 2026-12-25: each channel bench through `signoff sim` with ota, cmfb and trim_dac extracted from their layouts and the other blocks as schematics, no mismatch. A run solves when it prints its figures and no operating point fell back to ngspice's transient one.

| bench | corner | vdd (V) | temp (C) | solved | fallbacks | first figures |
|---|---|---|---|---|---|---|
| sweep | tt | 0.75 | 0 | yes | 0 | slope_mv_per_c 2.8494, nonlinearity_c 0.010496, nonlinearity_0_70_c 0.27557 |
| sweep | tt | 0.75 | 70 | yes | 0 | slope_mv_per_c 2.8494, nonlinearity_c 0.010496, nonlinearity_0_70_c 0.27557 |
| sweep | tt | 0.85 | 0 | yes | 0 | slope_mv_per_c 2.8984, nonlinearity_c 0.0068027, nonlinearity_0_70_c 0.17055 |
| sweep | tt | 0.85 | 70 | yes | 0 | slope_mv_per_c 2.8984, nonlinearity_c 0.0068027, nonlinearity_0_70_c 0.17055 |
| sweep | ss_cold | 0.75 | 0 | yes | 0 | slope_mv_per_c 2.8489, nonlinearity_c 0.026299, nonlinearity_0_70_c 0.75818 |
| sweep | ss_cold | 0.75 | 70 | yes | 0 | slope_mv_per_c 2.8489, nonlinearity_c 0.026299, nonlinearity_0_70_c 0.75818 |
| sweep | ss_cold | 0.85 | 0 | yes | 0 | slope_mv_per_c 2.9428, nonlinearity_c 0.01158, nonlinearity_0_70_c 0.37659 |
| sweep | ss_cold | 0.85 | 70 | yes | 0 | slope_mv_per_c 2.9428, nonlinearity_c 0.01158, nonlinearity_0_70_c 0.37659 |
| sweep | ff_hot | 0.75 | 0 | yes | 0 | slope_mv_per_c 2.7511, nonlinearity_c 0.0093955, nonlinearity_0_70_c 0.57187 |
| sweep | ff_hot | 0.75 | 70 | yes | 0 | slope_mv_per_c 2.7511, nonlinearity_c 0.0093955, nonlinearity_0_70_c 0.57187 |
| sweep | ff_hot | 0.85 | 0 | yes | 0 | slope_mv_per_c 2.7804, nonlinearity_c 0.0065646, nonlinearity_0_70_c 0.41862 |
| sweep | ff_hot | 0.85 | 70 | yes | 0 | slope_mv_per_c 2.7804, nonlinearity_c 0.0065646, nonlinearity_0_70_c 0.41862 |
| stability | tt | 0.75 | 0 | yes | 0 | pm_dm_deg 77.956, ugf_dm_khz 114.99, pm_cm_deg 72.436 |
| stability | tt | 0.75 | 70 | yes | 0 | pm_dm_deg 79.332, ugf_dm_khz 123.88, pm_cm_deg 71.626 |
| stability | tt | 0.85 | 0 | yes | 0 | pm_dm_deg 77.401, ugf_dm_khz 117.68, pm_cm_deg 72.723 |
| stability | tt | 0.85 | 70 | yes | 0 | pm_dm_deg 78.303, ugf_dm_khz 127.62, pm_cm_deg 71.794 |
| stability | ss_cold | 0.75 | 0 | yes | 0 | pm_dm_deg 79.63, ugf_dm_khz 83.798, pm_cm_deg 73.166 |
| stability | ss_cold | 0.75 | 70 | yes | 0 | pm_dm_deg 78.333, ugf_dm_khz 96.069, pm_cm_deg 71.809 |
| stability | ss_cold | 0.85 | 0 | yes | 0 | pm_dm_deg 81.757, ugf_dm_khz 83.121, pm_cm_deg 74.084 |
| stability | ss_cold | 0.85 | 70 | yes | 0 | pm_dm_deg 77.751, ugf_dm_khz 98.359, pm_cm_deg 72.061 |
| stability | ff_hot | 0.75 | 0 | yes | 0 | pm_dm_deg 78.02, ugf_dm_khz 160.35, pm_cm_deg 72.079 |
| stability | ff_hot | 0.75 | 70 | yes | 0 | pm_dm_deg 91.073, ugf_dm_khz 142.39, pm_cm_deg 73.256 |
| stability | ff_hot | 0.85 | 0 | yes | 0 | pm_dm_deg 77.502, ugf_dm_khz 163.84, pm_cm_deg 72.387 |
| stability | ff_hot | 0.85 | 70 | yes | 0 | pm_dm_deg 87.281, ugf_dm_khz 153.32, pm_cm_deg 72.922 |
| noise | tt | 0.75 | 0 | yes | 0 | noise_uv_rms 109.72, noise_c_rms 0.038499 |
| noise | tt | 0.75 | 70 | yes | 0 | noise_uv_rms 125.95, noise_c_rms 0.044193 |
| noise | tt | 0.85 | 0 | yes | 0 | noise_uv_rms 109.86, noise_c_rms 0.037901 |
| noise | tt | 0.85 | 70 | yes | 0 | noise_uv_rms 126.13, noise_c_rms 0.043516 |
| noise | ss_cold | 0.75 | 0 | yes | 0 | noise_uv_rms 111.07, noise_c_rms 0.038999 |
| noise | ss_cold | 0.75 | 70 | yes | 0 | noise_uv_rms 128.9, noise_c_rms 0.045261 |
| noise | ss_cold | 0.85 | 0 | yes | 0 | noise_uv_rms 111.18, noise_c_rms 0.037781 |
| noise | ss_cold | 0.85 | 70 | yes | 0 | noise_uv_rms 129.02, noise_c_rms 0.043843 |
| noise | ff_hot | 0.75 | 0 | yes | 0 | noise_uv_rms 107.11, noise_c_rms 0.038935 |
| noise | ff_hot | 0.75 | 70 | yes | 0 | noise_uv_rms 118, noise_c_rms 0.042891 |
| noise | ff_hot | 0.85 | 0 | yes | 0 | noise_uv_rms 107.2, noise_c_rms 0.038556 |
| noise | ff_hot | 0.85 | 70 | yes | 0 | noise_uv_rms 119.51, noise_c_rms 0.042983 |
| supply | tt | 0.75 | 0 | yes | 0 | shift_c 2.1146, shift_signed_c -2.1146 |
| supply | tt | 0.75 | 70 | yes | 0 | shift_c 1.7947, shift_signed_c -1.7947 |
| supply | tt | 0.85 | 0 | yes | 0 | shift_c 1.7107, shift_signed_c -1.7107 |
| supply | tt | 0.85 | 70 | yes | 0 | shift_c 1.5463, shift_signed_c -1.5463 |
| supply | ss_cold | 0.75 | 0 | yes | 0 | shift_c 2.7735, shift_signed_c -2.7735 |
| supply | ss_cold | 0.75 | 70 | yes | 0 | shift_c 2.074, shift_signed_c -2.074 |
| supply | ss_cold | 0.85 | 0 | yes | 0 | shift_c 2.0107, shift_signed_c -2.0107 |
| supply | ss_cold | 0.85 | 70 | yes | 0 | shift_c 1.7167, shift_signed_c -1.7167 |
| supply | ff_hot | 0.75 | 0 | yes | 0 | shift_c 1.8298, shift_signed_c -1.8298 |
| supply | ff_hot | 0.75 | 70 | yes | 0 | shift_c 1.6023, shift_signed_c -1.6023 |
| supply | ff_hot | 0.85 | 0 | yes | 0 | shift_c 1.5412, shift_signed_c -1.5412 |
| supply | ff_hot | 0.85 | 70 | yes | 0 | shift_c 1.4281, shift_signed_c -1.4281 |
| startup | tt | 0.75 | 0 | yes | 0 | settle_vsense_ms 0.055812, settle_nbias_ms 0.056812, settle_pbias_ms 0.057312 |
| startup | tt | 0.75 | 70 | yes | 0 | settle_vsense_ms 0.060873, settle_nbias_ms 0.057374, settle_pbias_ms 0.058374 |
| startup | tt | 0.85 | 0 | yes | 0 | settle_vsense_ms 0.055537, settle_nbias_ms 0.056537, settle_pbias_ms 0.057537 |
| startup | tt | 0.85 | 70 | yes | 0 | settle_vsense_ms 0.059629, settle_nbias_ms 0.057629, settle_pbias_ms 0.058629 |
| startup | ss_cold | 0.75 | 0 | yes | 0 | settle_vsense_ms 0.061291, settle_nbias_ms 0.057291, settle_pbias_ms 0.057291 |
| startup | ss_cold | 0.75 | 70 | yes | 0 | settle_vsense_ms 0.063986, settle_nbias_ms 0.057986, settle_pbias_ms 0.058986 |
| startup | ss_cold | 0.85 | 0 | yes | 0 | settle_vsense_ms 0.05801, settle_nbias_ms 0.05751, settle_pbias_ms 0.05701 |
| startup | ss_cold | 0.85 | 70 | yes | 0 | settle_vsense_ms 0.062417, settle_nbias_ms 0.057917, settle_pbias_ms 0.058917 |
| startup | ff_hot | 0.75 | 0 | yes | 0 | settle_vsense_ms 0.053998, settle_nbias_ms 0.055998, settle_pbias_ms 0.056998 |
| startup | ff_hot | 0.75 | 70 | yes | 0 | settle_vsense_ms 0.059088, settle_nbias_ms 0.057088, settle_pbias_ms 0.057588 |
| startup | ff_hot | 0.85 | 0 | yes | 0 | settle_vsense_ms 0.053882, settle_nbias_ms 0.056382, settle_pbias_ms 0.056882 |
| startup | ff_hot | 0.85 | 70 | yes | 0 | settle_vsense_ms 0.058394, settle_nbias_ms 0.057394, settle_pbias_ms 0.057894 |
| transitions | tt | 0.75 | 0 | yes | 0 | residual_code7_mv -4.5884, residual_code8_mv -4.0322, residual_code15_mv -0.15301 |
| transitions | tt | 0.75 | 70 | yes | 0 | residual_code7_mv -5.321, residual_code8_mv -4.671, residual_code15_mv -0.13546 |
| transitions | tt | 0.85 | 0 | yes | 0 | residual_code7_mv -4.6116, residual_code8_mv -4.0522, residual_code15_mv -0.15082 |
| transitions | tt | 0.85 | 70 | yes | 0 | residual_code7_mv -5.3587, residual_code8_mv -4.7038, residual_code15_mv -0.13374 |
| transitions | ss_cold | 0.75 | 0 | yes | 0 | residual_code7_mv -4.6891, residual_code8_mv -4.1224, residual_code15_mv -0.17147 |
| transitions | ss_cold | 0.75 | 70 | yes | 0 | residual_code7_mv -5.4345, residual_code8_mv -4.7727, residual_code15_mv -0.1557 |
| transitions | ss_cold | 0.85 | 0 | yes | 0 | residual_code7_mv -4.7094, residual_code8_mv -4.1399, residual_code15_mv -0.16905 |
| transitions | ss_cold | 0.85 | 70 | yes | 0 | residual_code7_mv -5.4624, residual_code8_mv -4.7968, residual_code15_mv -0.15374 |
| transitions | ff_hot | 0.75 | 0 | yes | 0 | residual_code7_mv -4.4737, residual_code8_mv -3.9295, residual_code15_mv -0.13298 |
| transitions | ff_hot | 0.75 | 70 | yes | 0 | residual_code7_mv -5.2225, residual_code8_mv -4.5824, residual_code15_mv -0.11447 |
| transitions | ff_hot | 0.85 | 0 | yes | 0 | residual_code7_mv -4.5183, residual_code8_mv -3.9682, residual_code15_mv -0.13101 |
| transitions | ff_hot | 0.85 | 70 | yes | 0 | residual_code7_mv -5.2966, residual_code8_mv -4.6469, residual_code15_mv -0.11272 |
| calibration | tt | 0.75 | 0 | yes | 0 | code 15, offset_mv 0.15301, offset_signed_mv -0.15301 |
| calibration | tt | 0.75 | 70 | yes | 0 | code 15, offset_mv 0.13546, offset_signed_mv -0.13546 |
| calibration | tt | 0.85 | 0 | yes | 0 | code 15, offset_mv 0.15084, offset_signed_mv -0.15084 |
| calibration | tt | 0.85 | 70 | yes | 0 | code 15, offset_mv 0.13375, offset_signed_mv -0.13375 |
| calibration | ss_cold | 0.75 | 0 | yes | 0 | code 15, offset_mv 0.17148, offset_signed_mv -0.17148 |
| calibration | ss_cold | 0.75 | 70 | yes | 0 | code 15, offset_mv 0.15571, offset_signed_mv -0.15571 |
| calibration | ss_cold | 0.85 | 0 | yes | 0 | code 15, offset_mv 0.16906, offset_signed_mv -0.16906 |
| calibration | ss_cold | 0.85 | 70 | yes | 0 | code 15, offset_mv 0.15375, offset_signed_mv -0.15375 |
| calibration | ff_hot | 0.75 | 0 | yes | 0 | code 15, offset_mv 0.133, offset_signed_mv -0.133 |
| calibration | ff_hot | 0.75 | 70 | yes | 0 | code 15, offset_mv 0.11447, offset_signed_mv -0.11447 |
| calibration | ff_hot | 0.85 | 0 | yes | 0 | code 15, offset_mv 0.13102, offset_signed_mv -0.13102 |
| calibration | ff_hot | 0.85 | 70 | yes | 0 | code 15, offset_mv 0.11272, offset_signed_mv -0.11272 |
| powerup | tt | 0.75 | 0 | yes | 0 | code 15, reference_vod_mv -91.626, final_vod_mv -91.624 |
| powerup | tt | 0.75 | 70 | yes | 0 | code 15, reference_vod_mv 106.93, final_vod_mv 106.93 |
| powerup | tt | 0.85 | 0 | yes | 0 | code 15, reference_vod_mv -119.47, final_vod_mv -119.47 |
| powerup | tt | 0.85 | 70 | yes | 0 | code 15, reference_vod_mv 82.657, final_vod_mv 82.659 |
| powerup | ss_cold | 0.75 | 0 | yes | 0 | code 15, reference_vod_mv -231.34, final_vod_mv -231.36 |
| powerup | ss_cold | 0.75 | 70 | yes | 0 | code 15, reference_vod_mv -33.547, final_vod_mv -33.521 |
| powerup | ss_cold | 0.85 | 0 | yes | 0 | code 15, reference_vod_mv -266.28, final_vod_mv -266.28 |
| powerup | ss_cold | 0.85 | 70 | yes | 0 | code 15, reference_vod_mv -61.322, final_vod_mv -61.307 |
| powerup | ff_hot | 0.75 | 0 | yes | 0 | code 15, reference_vod_mv 33.388, final_vod_mv 33.389 |
| powerup | ff_hot | 0.75 | 70 | yes | 0 | code 15, reference_vod_mv 223.98, final_vod_mv 223.98 |
| powerup | ff_hot | 0.85 | 0 | yes | 0 | code 15, reference_vod_mv 9.7705, final_vod_mv 9.771 |
| powerup | ff_hot | 0.85 | 70 | yes | 0 | code 15, reference_vod_mv 202.76, final_vod_mv 202.76 |
| brownout | tt | 0.75 | 0 | yes | 0 | code 15, reference_vod_mv -91.626, final_vod_mv -91.627 |
| brownout | tt | 0.75 | 70 | yes | 0 | code 15, reference_vod_mv 106.93, final_vod_mv 106.94 |
| brownout | tt | 0.85 | 0 | yes | 0 | code 15, reference_vod_mv -119.47, final_vod_mv -119.47 |
| brownout | tt | 0.85 | 70 | yes | 0 | code 15, reference_vod_mv 82.657, final_vod_mv 82.663 |
| brownout | ss_cold | 0.75 | 0 | yes | 0 | code 15, reference_vod_mv -231.34, final_vod_mv -231.37 |
| brownout | ss_cold | 0.75 | 70 | yes | 0 | code 15, reference_vod_mv -33.547, final_vod_mv -33.504 |
| brownout | ss_cold | 0.85 | 0 | yes | 0 | code 15, reference_vod_mv -266.28, final_vod_mv -266.28 |
| brownout | ss_cold | 0.85 | 70 | yes | 0 | code 15, reference_vod_mv -61.322, final_vod_mv -61.294 |
| brownout | ff_hot | 0.75 | 0 | yes | 0 | code 15, reference_vod_mv 33.388, final_vod_mv 33.389 |
| brownout | ff_hot | 0.75 | 70 | yes | 0 | code 15, reference_vod_mv 223.98, final_vod_mv 223.98 |
| brownout | ff_hot | 0.85 | 0 | yes | 0 | code 15, reference_vod_mv 9.7705, final_vod_mv 9.7713 |
| brownout | ff_hot | 0.85 | 70 | yes | 0 | code 15, reference_vod_mv 202.76, final_vod_mv 202.76 |

108 of 108 runs solved.

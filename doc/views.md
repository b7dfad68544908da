# Schematic and extracted figures

Made by `make views` on commit 1d0abc8, 2026-12-25. Each cell gives a row's worst value at that corner over its samples and supply and temperature ends: first with every block simulated from its schematic (`signoff sim` on a copy of the configuration without the drawn blocks' layouts), then from the last `signoff run signoff/postherm.toml`, with ota, cmfb and trim_dac extracted from their layouts (capacitance only) and the other blocks as schematics. A cell with no run shows `-`.

| row | bound | tt schematic | tt extracted | ss_cold schematic | ss_cold extracted | ff_hot schematic | ff_hot extracted |
|---|---|---|---|---|---|---|---|
| function_tt | min | 2.878 | 2.877 | - | - | - | - |
| slope | min | 2.878 | 2.877 | 2.848 | 2.849 | 2.78 | 2.78 |
| slope_stretch | min | 2.878 | 2.877 | 2.848 | 2.849 | 2.78 | 2.78 |
| linearity | max | 0.007786 | 0.008348 | 0.02809 | 0.0263 | 0.006761 | 0.006565 |
| sense_spread | printed | 2.32 | 2.329 | 2.305 | 2.316 | 2.33 | 2.337 |
| offset | max | 0.2763 | 0.2747 | 0.2559 | 0.3022 | 0.396 | 0.3564 |
| offset_before | printed | 1.976 | 3.225 | 2.157 | 3.348 | 1.849 | 3.063 |
| pm_dm | min | 78.44 | 77.97 | 80.01 | 79.63 | 87.44 | 87.28 |
| pm_cm | min | 73.02 | 72.06 | 74.11 | 73.17 | 73.78 | 72.92 |
| powerup | max | 0.7309 | 0.7309 | 0.8052 | 0.8072 | 0.7556 | 0.7556 |
| startup | max | 0.1567 | 0.1572 | 0.1578 | 0.1578 | 0.157 | 0.1569 |
| power | max | 0.7732 | 0.7733 | - | - | - | - |
| noise | max | 0.04125 | 0.04125 | 0.03899 | 0.039 | 0.04298 | 0.04298 |
| supply_step | max | 1.755 | 1.757 | - | - | - | - |
| done_settled | max | 0.002972 | 0.003117 | 0.03132 | 0.01282 | 0.0007342 | 0.0008116 |
| powerup_samples | max | 0.7574 | 0.7564 | 0.8092 | 0.8092 | 0.7564 | 0.7564 |
| done_settled_samples | max | 0.01164 | 0.01107 | 0.02292 | 0.02281 | 0.001363 | 0.001499 |
| powerup_ends | max | 0.7708 | 0.7717 | 0.8082 | 0.8082 | 0.7564 | 0.7574 |
| done_settled_ends | max | 0.008637 | 0.008565 | 0.03132 | 0.01974 | 0.003102 | 0.002963 |
| brownout | max | 0.6232 | 0.6232 | 0.6975 | 0.6995 | 0.6479 | 0.6479 |
| brownout_done | max | 0.00297 | 0.003114 | 0.03135 | 0.01283 | 0.0007297 | 0.0008216 |
| diode_subthreshold | min | 82.65 | 82.65 | 93.76 | 93.76 | 68.25 | 68.25 |
| core_settling | printed | 7.23 | 7.23 | 23.68 | 23.68 | 0.9385 | 0.9385 |

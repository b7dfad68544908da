# Inner-device probes on an extracted block

On the extracted amplifier the OTA block bench stopped with `no such device or model name
n.xota.xm1p.nsg13_lv_pmos` and 27 more errors of that kind, so the gain row gave no value. Magic
numbers the drawn devices afresh (X0, X1 and so on), and the bench read `@n.xota.xm...` for its
`gm1_us`, `gm2_us` and `sat_*` figures. Nets keep their names, so `v(xota.tail)` still works.

Fix: the bench takes a parameter `probes` (default 1), which `.csparam` hands to its control
section. With `probes=0` the bench skips the transconductance and VDS - VDSsat probes of every
block and prints all other figures. The sign-off row of the drawn amplifier sets it with
`at = {probes = 0}`, and the block-bench runner keeps the default, so you still get the saturation
margins on the schematic (`python3 -m postherm.blocks ota_loop CORNER`).

With the probes skipped, the extracted amplifier gives an open-loop gain of 65.72, 66.98 and
62.74 dB at tt, ss_cold and ff_hot (`signoff run signoff/ota.toml -j 2`), against 65.71, 66.98
and 62.74 dB on the schematic (the same run with `signoff sim ... --schematic`).

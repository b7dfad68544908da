# Power-up reference on a second instance

The power-up bench judged its output against the operating point of a second channel instance,
solved in a second stage parsed without the logic. Mismatch draws follow the netlist's order, so
under a mismatch sample the second instance was another sample: settle_ms read 3 ms and the
output error when DONE rose up to 17 C.

Fix: the top level is split into the analog part (`postherm_analog`, the sensing core and the
channel) and the logic, and the bench writes the analog part once, ahead of the stages, as the
calibration bench does. The logic drives it in the first stage, and the line drivers fed from the
final code in the second, so the reference is the same sample at the final code. The brown-out
bench is built the same way.

With 10 mismatch samples at each corner (`signoff sim signoff/postherm.toml powerup --corner
tt,ss_cold,ff_hot --samples 10`), the reference and the output at 3 ms agree within 0.003 C in
every tt and ff_hot sample, and each of those samples settles within 0.76 ms with DONE at most
0.017 C off. At ss_cold the output still creeps towards its operating point after DONE (0.07 C
off at 3 ms in sample 7), so three samples settle late (worst 1.76 ms) and four raise DONE more
than 0.1 C off (worst 0.123 C). The slow tail matches the divider's settling at ss_cold (see the
divider-settling note) and stays open with the sensing core.

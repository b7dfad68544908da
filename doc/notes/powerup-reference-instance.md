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

With 10 mismatch samples at each corner on the first sensing core (`signoff sim
signoff/postherm.toml powerup --corner tt,ss_cold,ff_hot --samples 10`), every tt and ff_hot sample
settled within 0.76 ms with DONE at most 0.017 C off, while at ss_cold the output still crept
towards its operating point after DONE (three samples settled late, worst 1.76 ms, and four raised
DONE more than 0.1 C off, worst 0.123 C), from the divider's slow tail.

Status: with the symmetric divider (see Operating point of the symmetric divider and Divider
settling) the rows powerup_samples and done_settled_samples hold in all 30 samples, worst 0.809 ms
and 0.023 C at ss_cold, in the sign-off run of 2026-12-25 on commit dcafa1d with ota, cmfb and
trim_dac extracted.

# Calibration decision after a large residual at ff_hot

The design-review runs put the amplifier's offset 0.1 mV either side of the 10000 and 01000 code
transitions, by a test current into S1P or S1N of the channel. The transition currents come from
run-mode operating points at the two codes either side (the transitions bench), and each
calibration run compares its code with the code whose run-mode residual is smallest. Seven of
the eight runs found the ideal code. At ff_hot, 0.1 mV on the code-7 side of the 01000
transition, the search kept code 8 (run-mode residual 0.42 mV instead of 0.22 mV).

The 01000 trial follows the first bit, whose output stood at +300 mV before EQ. At the strobe of
the 01000 trial the output read -0.56 mV, and -38 mV with the offset 0.1 mV on the other side, so
at the transition itself it would read about -19 mV, which is about 0.1 mV input-referred. The first decision
(10000), which follows no swing, found the ideal code on both sides at both corners, and at
ss_cold the 01000 runs held too. Extra runs at ff_hot found code 7 with the offset 0.15 and
0.2 mV from the transition.

Status: open. The error stays below the offset limit (0.42 mV against 0.5 mV) in these runs, but
the decision is not within 0.1 mV of the transition at ff_hot. The shift is consistent with
charge that EQ leaves behind from the previous bit, so a longer EQ or an equaliser across the
Miller capacitors, in the logic and the calibration switches, is where to look.

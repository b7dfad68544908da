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

With ota, cmfb and trim_dac extracted the same run misses in the same way (`python3 -m
postherm.review OUTPUT R3`, 2026-12-25). Probing that run showed no step in the output when EQ
opens: the trial integrates from zero at a steady rate, so the error is in the rate, not in charge
left on the outputs. The single-ended test current reaches the 01000 transition only at about
17 nA into S1N, a 5 mV input-referred offset, and half of it is common-mode current into the
first stage, which moves the output common mode from 10 mV to 21 mV below VREF at that point. In
the open-loop calibration and in the closed-loop run mode that common-mode shift is converted to
a differential error differently. The runs were repeated with the test offset made by a
differential current, half into S1P and half out of S1N, which leaves the common mode where a
zero offset has it: all eight runs found the ideal code, at ss_cold and at ff_hot.

Status: open, listed with its figure. The single-ended miss stays in the review runs. The error
stays below the offset limit (0.42 mV against 0.5 mV); it needs a first-stage imbalance of about
17 nA at one node, well beyond the 3.35 mV worst offset before calibration of the 30 mismatch
samples. A common-mode loop with more range in the first stage is where a fix would start.

# Trim span short at 0 C

The DAC current was a fixed fraction of the PTAT bias, and the input pair's gm follows the same
bias, so the span referred to the amplifier input went as n UT. In run mode (codes 0 and 31,
|V(OUTP) - V(OUTN)| / 5) the span was 6.9 mV at ss_cold and 8.5 mV at tt, and the LSB grew 1.45
times between its smallest point (0.453 mV at ss, 0.85 V, 0 C) and its largest (0.657 mV at ff,
0.75 V, 70 C), with the bias boost leakage already removed. The specification's ±8 mV needs an
LSB of at least 0.525 mV, because the half cell leaves 15.25 LSB on the short side. The
architecture's offset budget (half an LSB plus 0.145 mV within 0.5 mV) allows at most 0.71 mV.
The LSB may therefore spread by no more than 1.35 times, and no scale of the DAC met both ends.
The foot trim of an eighth of a unit only moved the whole range.

Fix: the NBIAS diode now carries a VSG/R share beside the PTAT unit. A PMOS follower in its own
well holds a node one VSG above NBIAS, and 25 MOhm of rhigh from that node into NBIAS adds about
0.58 of the unit at tt, falling from 0.68 at 0 C to 0.50 at 70 C. The resistor's spread cancels,
because the PTAT unit is set by rhigh too. The DAC follows NBIAS while the pair's gm follows
PBIAS, so the step no longer scales with n UT alone. The DAC takes a quarter of the NBIAS unit
into its own PMOS diode and sources three times that current (Current sources below saturation
at ff_hot).

The share costs one more unit of supply in the bias, 58 nA at tt against 37 nA and against its
budget of 40 nA. The DAC draws 30 nA with its reference, within its 40 nA, so the two together
exceed their joint 80 nA by 8 nA. The channel draws 0.774 uW at tt in the power-up bench,
against 1.3 uW allowed.

## Result

The trim_dac block bench on the schematic, vref 0.1875 V unless stated.

| run | span (mV) | LSB (mV) | where |
|---|---|---|---|
| tt, ss_cold, ff_hot at 0.75 and 0.85 V, 0 and 70 C | 8.32 at least | 0.668 at most | ff, 0.75 V, 0 C and ss, 0.85 V, 70 C |
| tt, ss_cold, ff_hot, sf, fs and the crossings | 8.71 at least | 0.657 at most | ss_cold and ff_hot_slow_passives |
| same, vref 0.17 and 0.21 V | 8.70 at least | 0.658 at most | ss_cold and ff_hot_slow_passives |

The worst step error is 0.015 LSB and the half cell shifts the code by 0.503 to 0.525 LSB. Half
the largest LSB plus 0.145 mV gives 0.479 mV against 0.5 mV. The LSB now spreads by 1.22 times.

Status: met at every point above, on the schematic and without mismatch. With ten mismatch
samples at each of tt, ss_cold and ff_hot (29 of 30 solved; the sweep of one started on a false
state, see Operating points that break KCL) the LSB stayed between 0.509 and 0.687 mV and the
worst step between 0.06 and 0.12 LSB. The span on the short side fell to 5.5 mV in the worst
sample, because the sample's own amplifier offset is taken from that side, while the DAC's own
half range (codes 31 and 0 apart, halved) stayed above 7.9 mV.

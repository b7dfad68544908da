# Unequal wiring loads on S1P and S1N

The trim DAC's steering switches feed the amplifier's first-stage nodes S1P and S1N, so the rails
that collect them should load the two nodes equally. In the first extraction of the drawn DAC the
inverters' VSS rail ran on Metal2 beside the S1N rail along the whole switch row. Magic's
capacitance extraction (signoff run of signoff/trim_dac.toml) gave S1N 12.3 fF of wiring and S1P
8.7 fF.

Fix: the VSS rail moved to Metal3, which is free between the ends of the drain tracks and the
start of the code lines. S1N now carries 10.3 fF and S1P 8.7 fF.

Status: 1.6 fF apart. The rest comes from the inverter outputs and the code-line poly that cross
under S1N, which the order of devices in a switch slice cannot avoid. Its effect belongs to the
amplifier's loop and is judged once the amplifier's own layout is extracted.

# Sensing diode at its threshold

The sensing diode (W/L = 2/4 at 157 nA) ran with VGS = 206.4 mV against a model threshold of
205.4 mV at tt, in moderate inversion, where the specification asks for a sub-threshold diode.
At L = 4 um a wider device reaches weak inversion only with VSENSE near 90 mV at tt, which the
amplifier's outputs cannot follow.

Fix: W/L = 2.5/0.5. The halo raises the threshold of the short device to 277 mV at tt, so the
diode sits 68 mV or more below it at every corner and supply and temperature end. The sensing
bench prints the margin as `diode_below_threshold_mv`, and a row holds it to at least 50 mV.
At the same VSENSE at ss, 0 C, a 0.3 um device gives more margin but spreads VSENSE further over
the corners, which the output range cannot afford, and 0.6 to 0.8 um gives less margin for
little less spread.

| corner | 0.75 V, 0 C | 0.75 V, 70 C | 0.85 V, 0 C | 0.85 V, 70 C | own point | slope |
|---|---|---|---|---|---|---|
| tt | 210.7 mV | 160.1 mV | 217.7 mV | 166.3 mV | 187.5 mV | -0.731 mV/C |
| ss (slow passives) | 246.9 mV | 195.9 mV | 255.3 mV | 202.9 mV | 246.9 mV | -0.731 mV/C |
| ff (fast passives) | 178.8 mV | 129.9 mV | 184.9 mV | 135.5 mV | 135.5 mV | -0.706 mV/C |
| sf | 239.6 mV | 188.6 mV | 245.9 mV | 194.3 mV | 215.9 mV | -0.735 mV/C |
| fs | 183.1 mV | 133.3 mV | 191.0 mV | 140.0 mV | 160.7 mV | -0.723 mV/C |

The figures are VSENSE from the sensing-core bench on the schematic (`python3 -m postherm.blocks
sense_core CORNER vdd=V temp=T`), with the slope from 30 to 45 C at the corner's own supply.
VREF follows the typical VSENSE at 37 C, 187.5 mV.

Status: the input pair's headroom holds, because at ss, 0.75 V, 0 C the input common mode
(0.4 VSENSE + 0.6 VREF) is 211 mV. The output range does not. A diode in weak inversion follows
the NMOS threshold over the corners, so VSENSE spans 130 to 255 mV, against 185 to 236 mV at the
three named corners before. In the power-up bench's reference channel the differential output
is -266 mV at ss, 0.85 V, 0 C and +221 mV at ff, 0.75 V, 70 C. One output then sits 54 mV
and 77 mV above VSS, inside the 0.1 V margin that the range budget asks for. The sweep bench
shows the same shortfall in `rail_margin_mv`: 134 mV at tt, 73 mV at ss_cold and 73 mV at
ff_hot. The margin needs a change outside the core and stays open.

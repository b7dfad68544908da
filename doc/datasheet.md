# Postherm datasheet

Postherm converts tissue temperature into a differential voltage for a host ADC. Its sensing
voltage VSENSE is the gate voltage of a diode-connected NMOS in weak inversion carrying about
145 nA, and it falls by about 0.72 mV/C. The PMOS source that feeds the diode has its gate on a
leakage-balanced MOS-capacitor divider, so it draws no bias current of its own. A gain-of-four
fully differential amplifier turns VREF - VSENSE into V(OUTP) - V(OUTN), about 2.9 mV/C at
typical. At power-up the channel trims its amplifier offset with a 5-bit current DAC and a
comparator, and DONE tells the host when the output is valid.

Unless a row names another run, every figure below comes from the sign-off run
(`signoff run signoff/postherm.toml`) of 2026-12-25 on commit dcafa1d, in which ota, cmfb and
trim_dac are simulated from their extracted layouts (Magic, capacitance only) and the other blocks
from their schematic netlists with the kit's junction areas and estimated wire loads. The README's
results table gives every row with every block as a schematic beside the extracted figure, from
`make views` on commit d8054bb (`doc/views.md`). No figure comes from a model.

## Operation

While RST_N is low, PRESET and CAL are high. PRESET ties the divider node to VDD/2 from a
reference of two equal PMOS diodes and closes the bias boost; CAL opens the feedback, moves the
amplifier input from VSENSE to VREF and shorts the amplifier's inputs. After RST_N rises the logic
counts clock cycles of 30.5 us:

| phase | cycles | state |
|---|---|---|
| reset | while RST_N is low | PRESET and CAL high, code 10000, HALF low |
| settle | 2 | PRESET low, CAL high |
| calibration | 5 bits of 3 | per bit: trial bit and EQ on a rising edge, EQ off on the next falling edge, two cycles of integration, STROBE on the falling edge that ends them, CMP captured on the next rising edge |
| run | until reset | CAL low, feedback closed, code held, HALF high; DONE rises 10 cycles after CAL falls |

EQ shorts the outputs and the first-stage nodes before each bit, so each decision starts from
zero. The search keeps a trial bit while the integrated output stays below zero, so it ends on
the code below the zero crossing. HALF moves half a DAC unit from S1N to S1P when calibration
ends, which centres the residual on zero, within half an LSB. With the supply ramping in 100 us
and RST_N released 50 us after the ramp, DONE rises at 0.98 ms.

**Reset rule.** The host must hold RST_N low whenever VDD is below 0.75 V, during a brown-out as
at power-up, and release it only once VDD is back within 0.75 to 0.85 V. The channel has no supply
monitor of its own. With RST_N held high through a dip to 0.3 V, DONE rose again at half supply
with the output 2.6 C (tt) to 57 C (ss_cold) off its operating point (design note Brown-out with
RST_N held high). With RST_N low through the dip and for 50 us after, the brown-out bench settles
and raises DONE as at power-up (table below).

## Electrical characteristics

Limits are the specification's. tt is 0.80 V and 37 C, ss_cold 0.75 V and 0 C with slow
resistors and capacitors, ff_hot 0.85 V and 70 C with fast ones. "Ends" are 0.75 and 0.85 V at 0
and 70 C at each of the three corners. VREF is 0.1875 V from the host in every bench, the typical
VSENSE at 37 C, behind a 5 kOhm source. Where a row has samples, the figure is the worst of 10
mismatch samples.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| output slope, 30 to 45 C (mV/C) | at least 0.8 (stretch 1.2) | 2.877 | 2.849 | 2.780 | sweep |
| deviation from the two-point line, 30 to 45 C (C) | at most 0.25 | 0.008 | 0.026 | 0.007 | sweep |
| deviation from that line, 0 to 70 C (C) | printed | 0.21 | 0.76 | 0.42 | sweep |
| smallest output-to-rail margin, 0 to 70 C (mV) | printed, planned 100 | 133 | 80 | 74 | sweep |
| VSENSE at 37 C (mV) | printed | 187.5 | 219.6 | 159.1 | sweep |
| VSENSE spread at 37 C, sigma of 10 samples (mV) | printed | 2.33 | 2.32 | 2.34 | sweep |
| diode VTH - VGS, worst of the ends (mV) | at least 50 | 82.6 | 93.8 | 68.3 | sense_core |
| offset after calibration, 10 samples (mV) | at most 0.5 | 0.275 | 0.302 | 0.356 | calibration |
| offset before calibration, 10 samples (mV) | printed | 3.22 | 3.35 | 3.06 | calibration |
| differential phase margin (deg) | at least 55 | 78.0 | 79.6 | 87.3 | stability |
| common-mode phase margin (deg) | at least 45 | 72.1 | 73.2 | 72.9 | stability |
| supply ramp to output within 0.1 C (ms) | at most 1.0 | 0.731 | 0.807 | 0.756 | powerup |
| same, 10 samples (ms) | at most 1.0 | 0.756 | 0.809 | 0.756 | powerup |
| same, worst of the ends (ms) | at most 1.0 | 0.772 | 0.808 | 0.757 | powerup |
| output error when DONE rises (C) | at most 0.1 | 0.003 | 0.013 | 0.001 | powerup |
| same, 10 samples (C) | at most 0.1 | 0.011 | 0.023 | 0.002 | powerup |
| same, worst of the ends (C) | at most 0.1 | 0.009 | 0.020 | 0.003 | powerup |
| output settled after a 200 us dip to 0.3 V, from the supply's return (ms) | at most 1.0 | 0.623 | 0.700 | 0.648 | brownout |
| output error when DONE rises after the dip (C) | at most 0.1 | 0.003 | 0.013 | 0.001 | brownout |
| self-biased blocks settled, 1 us / 100 us ramp (ms) | at most 1.0 | 0.058 / 0.157 | 0.061 / 0.158 | 0.058 / 0.157 | startup |
| supply power after calibration (uW) | at most 1.3 at tt | 0.773 | 0.445 | 1.422 | powerup |
| output noise, 0.1 to 10 Hz (C rms) | at most 0.1 | 0.041 | 0.039 | 0.043 | noise |
| output shift for a 20 mV supply step (C) | stretch, at most 1 | 1.76 | not run | not run | supply |
| predicted VSENSE error 1 ms after the ramp starts, 10 samples (uV) | printed | 7.2 | 23.7 | 0.9 | sense_core |

The power figure is the transistors' supply current after calibration (0.749 uW at tt) plus an
estimate of 30 nA for the logic, because the co-simulated logic draws no supply current; the
logic's own current is measured with the flow's netlist in later work. The limit holds at tt, the
one corner at which the specification sets it; at ff_hot (0.85 V, 70 C) the channel takes
1.42 uW. Noise is a `.noise` estimate in the sensing configuration, referred to temperature by the
slope, because ngspice's devices are silent in a transient. The offset is |V(OUTP) - V(OUTN)| / 5,
referred to the amplifier input, with the channel input held at VREF through 0.25 MOhm in place of
the sensing core.

The supply-step row misses its stretch bound: the divider follows VDD, so a 20 mV step moves the
output by 1.76 C at tt, read 3.5 ms after the step. A supply-referenced divider is later work.

### Schematic against extracted

The main rows with every block as a schematic (sch.) and with ota, cmfb and trim_dac extracted
(extr.), worst of samples and ends where the row has them (`doc/views.md`, commit d8054bb, and
the sign-off run above):

| figure | tt sch. | tt extr. | ss_cold sch. | ss_cold extr. | ff_hot sch. | ff_hot extr. |
|---|---|---|---|---|---|---|
| output slope (mV/C) | 2.878 | 2.877 | 2.848 | 2.849 | 2.780 | 2.780 |
| offset after calibration (mV) | 0.276 | 0.275 | 0.256 | 0.302 | 0.396 | 0.356 |
| differential phase margin (deg) | 78.4 | 78.0 | 80.0 | 79.6 | 87.4 | 87.3 |
| power-up, 10 samples (ms) | 0.757 | 0.756 | 0.809 | 0.809 | 0.756 | 0.756 |
| output error when DONE rises, ends (C) | 0.009 | 0.009 | 0.031 | 0.020 | 0.003 | 0.003 |
| output noise (C rms) | 0.041 | 0.041 | 0.039 | 0.039 | 0.043 | 0.043 |

The drawn blocks add little: the slope moves by 0.001 mV/C and the phase margins by under 1
degree. The offset samples are other draws on the two netlists (README, Results).

### Sensing core tolerances

The kit's mismatch models vary threshold, mobility and size only. Two effects that they leave out
decide the divider's balance at the level the power-up needs, so the sensing-core bench takes
both as parameters and prints the balance error per unit: a junction leakage from the lower
units' well on VG to the substrate, 0.005 mV/pA (ff_hot, 70 C) to 0.16 mV/pA (ss_cold, 0.75 V,
0 C), and a gate-current mismatch between the upper and lower units, 0.20 to 0.51 mV per percent.
At ss_cold, 0.75 V and 0 C, where the divider settles slowest (3.75 ms), the bench's release error
of 0.16 mV leaves 23.9 uV at VSENSE at 1 ms against an allowance of about 40 uV (0.1 C of
output); from these sensitivities the remaining allowance is about 0.7 pA of well leakage or
0.5 % of gate-current mismatch. This budget is worked from the printed sensitivities and was not
run as such.

### Output range

The outputs carry VSENSE's spread across process corners, because VREF is a fixed host voltage:
over 0 to 70 C an output comes within 74 mV of a rail at ff_hot and 80 mV at ss_cold, and in the
supply ends within 62 mV (ss, 0.85 V) and 64 mV (ff, 0.75 V), from the sweep bench in `make ends`
(`doc/ends.md`). The plan budgeted 100 mV. The slope and linearity rows are met there; a host that trims VREF per part
(for example to VSENSE at 37 C) keeps the outputs centred.

## Curves

V(OUTP) - V(OUTN) against temperature, sweep bench, code 10000 in run mode; the band marks 30 to
45 C. The outputs carry VSENSE's corner spread, because VREF stays at its typical value.

![transfer](plots/transfer.png)

Power-up at each corner, powerup bench: the supply ramps in 100 us, calibration runs from 0.18
to 0.70 ms, and the output settles at the operating point of the same channel solved at the
final code.

![power-up](plots/powerup.png)

Loop gain at tt with 2 pF on each output, stability bench, both loops broken at the amplifier
outputs by combined voltage and current injection.

![loop gain](plots/loop_gain.png)

Offset after calibration, 10 mismatch samples at each corner, calibration bench; the red lines
are the limit.

![offsets](plots/offsets.png)

## Blocks

Currents come from the block benches on the schematics at tt (`python3 -m postherm.blocks BENCH
tt`, run on the tree of commit dcafa1d); the OTA and CMFB figure is the ota_loop bench's 791 nA
split by design.

| block | function | current at tt |
|---|---|---|
| sense_core | NMOS diode (2.5/0.5 um) in weak inversion, degenerated PMOS source (80/0.25 um over 1.4 MOhm), symmetric PMOS-capacitor divider (2400 um2 a side) preset to VDD/2 from two equal PMOS diodes, switch compensation, MOS supply filter | 145 nA |
| bias | PTAT loop in weak inversion, 8:1 NMOS units of 0.5/8 um and 3.5 MOhm of rhigh, a VSG/R share in the NBIAS diode, capacitor-kicked start-up, NBIAS boost switched at its sources during preset | 58 nA |
| ota | PMOS input pair (20/2 um) in its own well, fixed NMOS loads of 1.67 units and CMFB loads at S1P and S1N, NMOS second stage in weak inversion, 1 pF Miller capacitors | 160 + 2 x 240 nA |
| cmfb | 20 MOhm averaging arms bypassed by 0.5 pF, PMOS error pair, mirrored into the first-stage loads | 80 nA |
| trim_dac | 31 thermometer unit cells and a half cell sourced from VDD through a PMOS divider that mirrors NBIAS, 0.7 nA a unit | 30 nA |
| comparator | StrongARM latch with a NOR SR latch reset by EQ | dynamic |
| cal_switch | transmission gates SW_IN, SW_SHORT, SW_FB and EQ, with their drivers | leakage |
| feedback | R1 = 10 MOhm and R2 = 40 MOhm in rhigh, eight segments each, 0.3 pF across R2 | none |
| driver | two inverters on VDD between the logic and each control line | leakage |

The calibration logic (`rtl/postherm_cal.sv`) is co-simulated in Icarus through ngspice's
d_cosim in the powerup, calibration and brownout benches.

## Layout

ota, cmfb and trim_dac are drawn by `layout/draw.py` (KLayout's Python API with the kit's PCells,
`make layout`) and signed off each in a configuration of their own (`signoff run
signoff/ota.toml`, `cmfb.toml`, `trim_dac.toml`): zero DRC errors in the kit's KLayout deck, an
LVS match in Magic and netgen, and one row from its block bench with the block extracted.

| block | size (um) | row | tt | ss_cold | ff_hot | worst of the ends |
|---|---|---|---|---|---|---|
| ota | 80.3 x 62.7 | open-loop DC gain with its loads, at least 54 dB | 65.7 | 67.0 | 62.7 | 62.7 (ff, 0.85 V, 70 C) |
| cmfb | 98.9 x 126 | common-mode loop gain at DC, at least 40 dB | 53.2 | 54.2 | 51.5 | 51.5 (ff, 0.85 V, 70 C) |
| trim_dac | 63.9 x 27.4 | trim span, at least 8 mV | 9.29 | 8.71 | 9.89 | 8.33 (ff, 0.75 V, 0 C) |

These figures come from `signoff run` on each of the three configurations on commit 811a827,
with the block extracted; "ends" are 0.75 and 0.85 V at 0 and 70 C at each corner, a row of its
own in each configuration.

The input pair is a two-row common-centroid quad with dummies, the CMFB pair interleaved as B A A B with a dummy at each end, and
the DAC's 31 units, half cell and foot sit in a common-centroid array with a ring of dummies. The
rhigh averaging resistors of cmfb are folded into a compact block. `make rules` measures two of
the kit's rules on the three GDS files (`postherm/kit_rules.py`; figures from `.ci/run` on commit
4c51554): the largest distance from N+
outside a well to a substrate tie (LU.b, at most 20 um) is 1.9, 1.8 and 4.3 um in ota, cmfb and
trim_dac, and the smallest space beside a wide Metal1 line (M1.e, at least 0.22 um) is 0.32 um in
ota and 0.35 um in trim_dac.

![ota](plots/layout_ota.png)

![cmfb](plots/layout_cmfb.png)

![trim_dac](plots/layout_trim_dac.png)

## Limitations

- The sensing core, bias, feedback, calibration switches, comparator and drivers are not drawn;
  their figures are the schematic's.
- The Verilog-A model, the logic's bench around it and the OpenROAD flow are not built, and the
  logic's supply current is an estimate.
- At ff_hot, 0.1 mV from the 01000 transition on the code-7 side with a single-ended test
  current, calibration keeps code 8 (residual 0.42 mV, within the 0.5 mV limit); see the design
  review's R3.
- The output-to-rail margin falls below the planned 100 mV at ss_cold and ff_hot (Output range).
- `signoff/pending` lists each open item with its best figure.

# Postherm datasheet

Postherm converts tissue temperature into a differential voltage for a host ADC. Its sensing
voltage VSENSE is the gate voltage of a diode-connected NMOS in weak inversion carrying about
150 nA, and it falls by about 0.75 mV/C. The PMOS source that feeds the diode has its gate on a
leakage-balanced MOS-capacitor divider, which draws no current of its own. The divider sits
between VDD and VLO, two PMOS diode drops below VDD, so the source's gate-source voltage does
not follow the supply. A gain-of-four
fully differential amplifier turns VREF - VSENSE into V(OUTP) - V(OUTN), about 2.9 mV/C at
typical. At power-up the channel trims its amplifier offset with a 5-bit current DAC and a
comparator, and DONE tells the host when the output is valid.

Unless a row names another run, every figure below comes from the sign-off run
(`signoff run signoff/postherm.toml`) of 2026-12-26 on commit 7b5cec1, in which ota, cmfb and
trim_dac are simulated from their extracted layouts (Magic, capacitance only) and the other blocks
from their schematic netlists with the kit's junction areas and estimated wire loads. The sections
Model and Calibration logic name their own runs; figures there that come from the Verilog-A model
say so.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.75 to 0.85 V |
| VREF | input | host reference, 0.1875 V in every bench (the typical VSENSE at 37 C), behind the host's own source impedance; within 20 mV of its final value when RST_N rises (Host rules) |
| CLK | input | 32.768 kHz clock |
| RST_N | input | active low, held low by the host whenever VDD is below 0.75 V; a low level in any phase restarts calibration |
| OUTP, OUTN | output | differential output into the host ADC's 2 pF sampling capacitor on each pin, behind 1 kOhm; track for at least 200 us (Host rules) |
| DONE | output | high ten clock cycles after calibration ends, once the output has settled; drives the host's 3 pF |

## Operation

While RST_N is low, PRESET and CAL are high. PRESET ties the divider node to MID, the midpoint
of the two equal PMOS diodes that hold VLO below VDD, which is the divider's balance point by the
same symmetry, and closes the bias boost; CAL opens the feedback, moves the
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

## Host rules

The channel has no supply monitor, no reference monitor and no output buffer of its own, so the
host must keep four rules. Each is held by a bench whose row stands in the electrical table.

**Supply and reset.** The host must hold RST_N low whenever VDD is below 0.75 V, during a
brown-out as at power-up, and release it only once VDD is back within 0.75 to 0.85 V. With RST_N
held high through a dip to 0.3 V, DONE rose again at half supply with the output 2.6 C (tt) to
57 C (ss_cold) off its operating point (design note Brown-out with RST_N held high). With RST_N
low through the dip and for 50 us after, the brownout bench settles and raises DONE as at
power-up.

**Reference.** VREF must be within 20 mV of its final value when RST_N rises, and at its final
value when calibration ends, 17 clock cycles after RST_N rises and 10 cycles before DONE.
Calibration trims the amplifier about VREF, and the channel cannot tell a late reference from a
real one: with VREF arriving 0.5 ms after RST_N rises, calibration ended on a wrong code and DONE
rose on time with the output 14.9 C (tt) and 4.0 C (ss_cold) off (reference bench,
`--at vref_delay=500u`). The latest arrival that still gave the ideal code was 140 us after RST_N
rises at every corner, with a test offset that sets the top bit (the bit lost at 160 us), and a
VREF held 100 mV off through calibration and stepped back when it ends kept the ideal code at
every corner (design note Reference arriving after reset). The row vref_rule runs the rule's
worst case: VREF ramped in 10 us to 20 mV below its final value exactly as RST_N rises, and held
there until calibration ends.

**ADC tracking.** The ADC's sampling capacitor (2 pF behind 1 kOhm on each output) kicks the
output when it connects, and the output takes tens of microseconds to recover through the
amplifier's loop. You must give each sample a tracking window of at least 200 us. The tracking
bench closes an ideal switch onto an empty 2 pF capacitor, or onto two capacitors left at
opposite rails by another channel's sample, and reads the sampled differential output against
its settled value; the channel's own 2 pF load stays on each pin. At 30 and 45 C the sample
comes within 0.1 C in at most 59 us and within 0.01 C in at most 106 us at the three corners
(sign-off run); at the supply and temperature ends of the earlier core the worst was 147 us to
0.01 C, at ss, 0.75 V, 0 C with the capacitors at opposite rails (tracking bench, `--at
vdd=0.75 --at temp=0 --at start=1,-1`, design-review case R24). With a 200 us window the output
is back within 0.005 C of its value 1 ms after the switch opens, in time for the next sample
(row adc_recovery).

![ADC tracking](plots/tracking.png)

**Supply ripple.** The divider that holds the sensing source's gate sits between VDD and a node two
PMOS diode drops below it, so the source's gate-source voltage does not follow the supply. The
output's shift per mV of supply ripple is not flat: from its low-frequency value it rises to a peak
between 8 and 20 kHz, 7 % higher at ss_cold, 15 % at ff_hot, 26 % at tt and up to 42 % at the ends,
and falls above it (plot below). At ss, 0.75 V and 0 C the two diodes need more than the supply,
VLO rests on VSS and the divider follows half the supply as the earlier core's did.

| corner or end | at 0.1 Hz (C/mV) | peak (C/mV) | peak at (kHz) | ripple or step for 0.1 C (mV) |
|---|---|---|---|---|
| tt | 0.0060 | 0.0076 | 12.6 | 13 |
| ss_cold | 0.108 | 0.116 | 7.9 | 0.86 |
| ff_hot | 0.0053 | 0.0060 | 15.8 | 16 |
| worst end of tt (0.75 V, 0 C) | 0.026 | 0.029 | 10 | 3.4 |
| worst end of ss (0.75 V, 0 C, as ss_cold) | 0.108 | 0.116 | 7.9 | 0.86 |
| worst end of ff (0.75 V, 0 C) | 0.0059 | 0.0084 | 20 | 11.9 |

These come from the psrr bench (`.ac` from VDD to the differential output at code 16, ten points a
decade from 0.1 Hz to 100 kHz, schematic with ota, cmfb and trim_dac extracted) run on its own on
commit d4e41f4: `signoff sim signoff/postherm.toml psrr --corner tt,ss_cold,ff_hot`, and the same
with `--at vdd=0.75,0.85 --at temp=0,70` for the ends. Its 0.1 Hz and 1 kHz figures at the three
corners are the sign-off run's, and the psrr bench of the CI sign-off run on commit 78f2aee printed
the same peaks and frequencies at the three corners. The peak is the largest point of that grid;
the higher of the two points beside it lies within 4 % of it at every corner and end, so the curve
is broad there. The last column is 0.1 C over the peak, rounded down.

To keep the output within 0.1 C, hold supply ripple at any frequency, and supply steps, below
the last column's level for the parts and conditions you use: 13 mV at tt and 16 mV at ff_hot,
but 3.4 mV on typical parts at 0.75 V and 0 C and 0.86 mV on slow parts at 0.75 V and 0 C.

A 20 mV supply step moves the output 0.121 C at tt and 0.105 C at ff_hot (at most 0.40 C over the
supply and temperature ends of tt and 0.115 C over those of ff_hot) and 1.90 C at ss_cold. These
are settled shifts, read 3.5 ms after the step (supply bench). The output overshoots them before
the divider settles, about 20 to 50 us after the step: it reached 0.143 C at tt, 2.11 C at ss_cold
and 0.120 C at ff_hot, and at most 0.465 C, 2.11 C and 0.149 C over the ends of tt, ss and ff.
These largest shifts were read from the supply bench's waveforms (largest distance from the value
before the step), run on commit d4e41f4 with `signoff sim signoff/postherm.toml psrr supply
--corner tt,ss_cold,ff_hot`, which runs the supply bench at the corners and the ends; no row prints
them. Per mV of step they lie below the peak of the ripple curve at the same corner or end, but for
ff at 0.75 V and 70 C, 0.3 % above it (0.0066 C/mV); the table's levels, taken at each corner's
worst end, hold for steps at every end.

![supply rejection](plots/supply_rejection.png)

## Electrical characteristics

Limits are the specification's. tt is 0.80 V and 37 C, ss_cold 0.75 V and 0 C with slow
resistors and capacitors, ff_hot 0.85 V and 70 C with fast ones. "Ends" are 0.75 and 0.85 V at 0
and 70 C at each of the three corners. VREF is 0.1875 V from the host in every bench, the typical
VSENSE at 37 C, behind a 5 kOhm source. Where a row has samples, the figure is the worst of 10
mismatch samples.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| output slope, 30 to 45 C (mV/C) | at least 0.8 (stretch 1.2) | 3.007 | 2.943 | 2.847 | sweep |
| deviation from the two-point line, 30 to 45 C (C) | at most 0.25 | 0.01301 | 0.05537 | 0.005875 | sweep |
| deviation from that line, 0 to 70 C (C) | printed | 0.3094 | 1.272 | 0.6147 | sweep |
| smallest output-to-rail margin, 0 to 70 C (mV) | printed, planned 100 | 130.5 | 65.6 | 60.82 | sweep |
| VSENSE at 37 C (mV) | printed | 187.5 | 226.7 | 152.7 | sweep |
| VSENSE spread at 37 C, sigma of 10 samples (mV) | printed | 4.507 | 4.507 | 4.521 | sweep |
| diode VTH - VGS, worst of the ends (mV) | at least 50 | 84.57 | 91.04 | 74.19 | sense_core |
| offset after calibration, 10 samples (mV) | at most 0.5 | 0.2747 | 0.3022 | 0.3564 | calibration |
| offset before calibration, 10 samples (mV) | printed | 3.225 | 3.348 | 3.063 | calibration |
| differential phase margin (deg) | at least 55 | 77.97 | 81.49 | 92.07 | stability |
| common-mode phase margin (deg) | at least 45 | 72.18 | 73.76 | 73.99 | stability |
| supply ramp to output within 0.1 C (ms) | at most 1.0 | 0.7299 | 0.8072 | 0.7584 | powerup |
| same, 10 samples (ms) | at most 1.0 | 0.7531 | 0.849 | 0.7594 | powerup |
| same, worst of the ends (ms) | at most 1.0 | 0.7777 | 0.8102 | 0.7584 | powerup |
| output error when DONE rises (C) | at most 0.1 | 0.00688 | 0.02086 | 0.02559 | powerup |
| same, 10 samples (C) | at most 0.1 | 0.03369 | 0.06174 | 0.03691 | powerup |
| same, worst of the ends (C) | at most 0.1 | 0.02985 | 0.02657 | 0.02559 | powerup |
| output settled after a 200 us dip to 0.3 V, from the supply's return (ms) | at most 1.0 | 0.6222 | 0.6995 | 0.6508 | brownout |
| output error when DONE rises after the dip (C) | at most 0.1 | 0.00687 | 0.02086 | 0.02562 | brownout |
| self-biased blocks settled, 1 us / 100 us ramp (ms) | at most 1.0 | 0.06101 / 0.1605 | 0.06318 / 0.1587 | 0.468 / 0.5675 | startup |
| supply power after calibration, logic included (uW) | at most 1.3 at tt | 1.053 | 0.5471 | 2.374 | powerup |
| logic supply current in reset, in the power figure (nA) | printed | 35.71 | 11.44 | 673.7 | powerup |
| output noise, 0.1 to 10 Hz (C rms) | at most 0.1 | 0.04062 | 0.03796 | 0.04226 | noise |
| output shift for a 20 mV supply step, settled 3.5 ms after it (C) | stretch at tt, at most 1 | 0.1207 | 1.904 | 0.1047 | supply |
| same, worst of the ends (C) | printed | 0.4037 | 1.904 | 0.1149 | supply |
| output shift per mV of supply ripple at 0.1 Hz / 1 kHz (C/mV) | printed | 0.006006 / 0.006107 | 0.1077 / 0.1078 | 0.005254 / 0.005324 | psrr |
| ADC tracking to 0.1 C, worst of 30 and 45 C and three start charges (us) | printed | 44.64 | 59.35 | 51.53 | tracking |
| ADC tracking to 0.01 C, same (us) | printed | 104.6 | 106.1 | 80.53 | tracking |
| output 1 ms after the sampling switch opens (C) | at most 0.1 | 0.00398 | 0.003884 | 0.004355 | tracking |
| output error when DONE rises, VREF 20 mV low as RST_N rises (C) | at most 0.1 | 0.009147 | 0.0198 | 0.02701 | reference |
| predicted VSENSE error 1 ms after the ramp starts, 10 samples (uV) | printed | 23.33 | 60.2 | 25.41 | sense_core |

The power figure is the transistors' supply current after calibration plus the routed logic's
current in reset at 32.768 kHz, both from the same power-up run (section Calibration logic). The
limit holds at tt, the one corner at which the specification sets it; at ff_hot (0.85 V, 70 C)
the logic's leakage alone is about 0.57 uW. Noise is a `.noise` estimate in the sensing
configuration, referred to temperature by the slope, because ngspice's devices are silent in a
transient. The offset is |V(OUTP) - V(OUTN)| / 5, referred to the amplifier input, with the
channel input held at VREF through 0.25 MOhm in place of the sensing core.

The supply-step row meets its stretch bound at tt. At ss, 0.75 V and 0 C (the ss_cold corner
itself) the two diodes that hold VLO need more than the supply, VLO rests on VSS and the divider
works between VDD and VSS as before, so the shift there is about the old design's.

### Schematic against extracted

`doc/views.md` (commit d8054bb) holds every row with every block as a schematic beside the
extracted figures for the earlier sensing core, whose divider ran from VDD to VSS. There the
drawn blocks moved the slope by 0.001 mV/C and the phase margins by under 1 degree. That record
was not run again on the supply-referenced core.

### Sensing core tolerances

The sensing core draws 606 nA at tt from VDD: 143 nA in the source and diode and the rest
in the VLO branch, whose two diodes (66/11 um) and twelve NBIAS sink units hold VLO
two VSG below VDD and present the preset tap at their midpoint. Over the supply and temperature
ends of the three corners, the sensing-core bench (`signoff sim signoff/postherm.toml sense_core
--corner tt,ss_cold,ff_hot --samples 0 --at vdd=0.75,0.85 --at temp=0,70`, schematic) prints a
degeneration of 97 to 161 mV across the source's resistor, VLO from 27 mV (ss, 0.75 V, 0 C,
where the diodes need more than the supply) to 319 mV, dVSENSE/dVDD of 0.0041 to 0.0075 at tt
and ff_hot and 0.011 to 0.037 at ss, and a divider time constant of 0.69 to 4.40 ms.

The kit's mismatch models vary threshold, mobility and size only. Two effects that they leave out
decide the divider's balance at the level the power-up needs, so the sensing-core bench takes
both as parameters and prints the balance error per unit: a junction leakage from the lower
units' well on VG to the substrate, 0.022 mV/pA (ff_hot, 70 C) to 0.22 mV/pA (ss_cold, 0.75 V,
0 C), and a gate-current mismatch between the upper and lower units, 0.20 to 0.29 mV per
percent. At ss_cold, 0.75 V and 0 C, where the divider settles slowest (4.40 ms), the bench's
release error of 0.19 mV leaves 34.6 uV at VSENSE at 1 ms against an allowance of about 40 uV
(0.1 C of output); from these sensitivities the remaining allowance is about 0.1 pA of well
leakage or 0.1 % of gate-current mismatch there. The release error comes mostly from the bias
boost, which moves NBIAS and so VLO by 3 to 10 mV between preset and run; feeding the sinks from
an unboosted copy of NBIAS would remove it (design note Lower divider end settling). This budget
is worked from the printed sensitivities and was not run as such.

### Output range

The outputs carry VSENSE's spread across process corners, because VREF is a fixed host voltage.
Over 0 to 70 C at the three corners an output comes within 65.6
mV of a rail at ss_cold and 60.82 mV at ff_hot (sweep bench). The
plan budgeted 100 mV. The supply ends were recorded only for the earlier core (`doc/ends.md`,
62 mV at ss, 0.85 V). The slope and linearity rows are met there; a host that trims VREF per
part (for example to VSENSE at 37 C) keeps the outputs centred.

## Model

`model/postherm.va` is a continuous-time Verilog-A model of `postherm_analog` (the sensing core
and the amplifier channel) with the same ports, so that a testbench can put it where the
transistors are. It is compiled with OpenVAF (`make model`) and contains no `cross`, `timer`,
`transition`, `idtmod` or `absdelay`. Its equations are those of the channel:

- The sensing voltage is a cubic in temperature about 37 C plus a term in VDD, behind the diode's
  own resistance rsense(T), which R1 loads.
- R1 and R2 (with the run-mode switches in series) close a one-pole amplifier of gain gain0 and
  unity-gain frequency gbw. During CAL the input resistor moves to VREF, the feedback opens and
  the inputs are shorted.
- The amplifier's input-referred offset is offset + trim_step (code - 15.5) + half_step HALF,
  where code is the count of high thermometer lines, with temperature drifts of the offset and the
  step. Square and cube compression terms give the bow of the output over 0 to 70 C.
- The output common mode is VREF + ocm_offset, and the swing stops 0.1 V from either rail.
- The comparator is a latch reset while STROBE is low that regenerates from STROBE's rise with
  the time constant cmp_tau about the threshold cmp_threshold, and an output latch (cmp_latch_tau)
  that holds the decision until EQ.
- The supply current is idd0 with a temperature coefficient.

The `model` bench (`postherm/model_fit.py`) fits every parameter at each corner from block runs
of the transistors in the same run: the sensing core over 0 to 70 C and over VDD +/- 25 mV, the
feedback network and switches alone, the amplifier in calibration mode (AC and run-mode residuals
at several codes), the comparator by bisection and two decision times, and the supply current.
In the same run it sweeps the whole channel as transistors at code 16 from 30 to 45 C and the
fitted model in its place, and prints the two slopes. The model's slope follows from the fitted
sensing slope, rsense and the gain, not from a fit of the output. The bench also prints the gain
from VSENSE to the outputs that the fitted R1, R2 and gain0 give, which must be four within 5 %
(row closed_loop_gain).

Fitted parameters at each corner, from the `model` bench run on its own on commit 441350c
(`signoff sim signoff/postherm.toml model --corner tt,ss_cold,ff_hot`, ota, cmfb and trim_dac
extracted, the other blocks as schematics). tsense0 is 37 C, vsupply0 the corner's supply, the
swing limit 0.1 V and the latch's input scale cmp_width 0.1 V; these four are set, not fitted.

| parameter | meaning | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vsense0 | sensing voltage at 37 C | mV | 187.53 | 227.25 | 152.24 |
| sense_slope | sensing slope at 37 C | mV/C | -0.7632 | -0.7523 | -0.7253 |
| sense_curvature | square term | uV/C^2 | -0.139 | -0.490 | -0.063 |
| sense_cubic | cube term | nV/C^3 | 0.665 | 1.233 | 1.579 |
| sense_supply | supply sensitivity | mV/V | 4.7 | 68.6 | 3.9 |
| rsense0 | rsense at 37 C | kOhm | 229.5 | 312.4 | 166.9 |
| rsense_tc | rsense temperature coefficient | %/C | -0.313 | -0.462 | -0.318 |
| r1 | R1 with its switch | MOhm | 10.016 | 12.541 | 7.511 |
| r2 | R2 with its switch | MOhm | 40.053 | 50.069 | 30.040 |
| resistor_tc | resistor temperature coefficient | %/C | -0.2317 | -0.2317 | -0.2317 |
| rswitch | calibration input short | kOhm | 13.1 | 71.3 | 5.7 |
| gain0 | open-loop gain |  | 1294 | 1494 | 923 |
| gbw | unity-gain frequency | kHz | 253.6 | 175.4 | 390.7 |
| offset | offset at code 15.5 (no mismatch) | mV | -0.1559 | -0.1576 | -0.1579 |
| trim_step | trim step | mV | 0.6168 | 0.6259 | 0.6128 |
| half_step | HALF step | mV | 0.3117 | 0.3155 | 0.3149 |
| trim_tc | trim step temperature coefficient | %/C | 0.220 | 0.218 | 0.234 |
| offset_tc | offset drift | uV/C | -0.337 | -0.340 | -0.354 |
| compression2 | square compression | mV/V^2 | 0.067 | 0.888 | -7.374 |
| compression3 | cube compression | mV/V^3 | 0.583 | 4.168 | 61.034 |
| ocm_offset | output common mode from VREF | mV | -1.51 | 7.03 | -10.54 |
| cmp_threshold | comparator threshold | mV | -0.1452 | -0.0946 | -0.1653 |
| cmp_tau | latch regeneration time constant | ns | 0.447 | 1.450 | 0.235 |
| cmp_latch_tau | output latch time constant | ns | 14.81 | 22.59 | 9.00 |
| idd0 | supply current at 37 C | uA | 1.2798 | 0.9459 | 1.7996 |
| idd_tc | supply current temperature coefficient | %/C | 0.510 | 0.651 | 0.516 |

The model against the transistors in the same runs:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistors' slope, 30 to 45 C (mV/C) | 3.0070 | 2.9427 | 2.8466 |
| model's slope, 30 to 45 C (mV/C) | 3.0035 | 2.9497 | 2.8299 |
| slope error (%), at most 5 | 0.117 | 0.238 | 0.589 |
| gain from VSENSE to the outputs, 3.8 to 4.2 | 3.9834 | 3.9792 | 3.9778 |
| trim span from the fit (mV) | 9.405 | 8.773 | 10.064 |
| trim span of the transistors in the same run (mV) | 9.387 | 8.754 | 10.027 |
| model's deviation from the two-point line, 30 to 45 C (C) | 0.0107 | 0.0393 | 0.0096 |
| transistors' deviation, 30 to 45 C (C) | 0.0130 | 0.0554 | 0.0059 |
| model's deviation, 0 to 70 C (C) | 0.303 | 1.031 | 0.310 |
| transistors' deviation, 0 to 70 C (C) | 0.309 | 1.272 | 0.615 |

At the supply and temperature ends of each corner the model bench meets both rows too, worst
slope error 0.59 % (ff_hot at 0.75 V) and gain 3.977 to 3.986 (`--at vdd=0.75,0.85` and
`--at temp=0,70`, same commit). The sign-off run on commit 7b5cec1, whose sensing-core deck
took its source resistance from a nested current sweep, gave slope errors of 0.112, 0.233 and
0.591 %.

The 0 to 70 C transfer at 0.1 C steps and 1,000 calibrations at each corner run outside CI on
the fitted model (`make model-records`, `doc/model_records.md`). Those records were made on
commit c0c66fa, with the model fitted to the earlier sensing core, and were not run again.

| figure (model, commit c0c66fa) | tt | ss_cold | ff_hot |
|---|---|---|---|
| slope, 30 to 45 C, 0.1 C steps (mV/C) | 2.8754 | 2.8516 | 2.7696 |
| deviation from the two-point line, 30 to 45 C (C) | 0.0080 | 0.0204 | 0.0079 |
| deviation from that line, 0 to 70 C (C) | 0.221 | 0.550 | 0.236 |
| calibrated offset, worst of the 932 runs inside the span (uV) | 309.7 | 288.2 | 337.1 |
| calibrated offset, standard deviation (uV) | 177.5 | 165.6 | 190.0 |
| runs over half an LSB / largest excess (uV) | 3 / 1.3 | 1 / 0.5 | 7 / 7.0 |
| runs over 0.5 mV | 0 | 0 | 0 |
| runs beyond the span that end at the wrong code | 0 of 68 | 0 of 68 | 0 of 68 |

The runs over half an LSB lie within a few thousandths of an LSB of a code boundary: the fitted
HALF step is 0.505 to 0.514 LSB, so it moves the residual window up by that much more than half
an LSB. No run comes near the 0.5 mV limit. The calibration record ran with the comparator time
constants of the earlier fit (decision times at 0.1 and 1 mV); they set only how fast CMP
resolves within its 15 us strobe.

## Calibration logic

`rtl/postherm_cal.sv` is the sequencer of the operating sequence above, with a binary SAR
register and a thermometer decoder. It is checked in three ways.

- The `logic` bench (`postherm/logic_bench.py`) co-simulates it in Icarus through ngspice's
  d_cosim around the model with the model's typical parameters, with the clock and RST_N through
  10 kOhm and 20 ns edges, 2 pF on each output and 3 pF on DONE. Its cases are offsets 0.1 LSB
  either side of each of the 31 code boundaries, one in the middle of each code, four beyond the
  span, a reset in the middle of each of the five bits, a 25 % duty cycle and clock edges moved by
  up to +/-1 us (three seeds). It checks the final code against the model's offset equation
  (residual within half an LSB, the end code beyond the span), that DONE rises once with the
  output within 0.1 C of its final value, that no logic line and no captured CMP sits between 20
  and 80 % of VDD at a capture edge, and that the disturbed runs end on their nominal code.
  In the sign-off run on commit 7b5cec1 it made 108 runs and 1650 checks with 0 failures.
  The planted fault `tests/faults/capture_on_strobe_edge.patch`, which takes each decision on
  the edge that raises STROBE, ends every run on code 31 and is caught.
- The Icarus reset test (`tests/rtl/reset_test.sv`) fails on any unknown output after reset.
- The stock OpenROAD flow on the kit's ihp-sg13g2 platform (`postherm/flow.py`, inputs in
  `flow/`) synthesises the SystemVerilog with Yosys `read_slang`, places, builds the clock tree
  and routes. OpenSTA then reads the routed design with its extracted parasitics at the kit's
  slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5 % derate.

| figure | value |
|---|---|
| cells (fill and tap cells not counted) / flip-flops | 217 / 17 |
| standard-cell area / core area (um2) | 2827 / 6024 |
| worst setup slack, slow / fast corner (ns) | 197.5 / 199.0 |
| worst hold slack, slow / fast corner (ns) | 1.121 / 0.121 |
| clock tree insertion delay (ns) | 0.469 |
| hold uncertainty in the SDC (ns) | 0.6 |
| routing, DRC and antenna violations | 0 |

These come from the `flow` bench in the sign-off run on commit 7b5cec1; the flow takes about a
minute on two threads.

The kit's Liberty stops at 1.08 V and the logic runs at 0.75 to 0.85 V, where its delays are
several times longer. Setup holds with a wide margin, because the SDC gives every output 200 ns
after the edge that moves it and the paths take about 2.5 ns at the slow Liberty. Hold is carried by a hold
uncertainty of 0.6 ns in the SDC, which must be at least the clock tree's insertion delay (the
flow script fails otherwise) and is met with it. The outputs carry no hold check, because the
drivers and switches behind them sample nothing on a clock edge. The violation count adds the
detailed router's DRC report, the antenna check after routing and the platform's KLayout DRC
deck; that deck's 15 global density and coverage markers (chip-level metal, active and poly
density) are printed apart and not counted, because a 78 um block cannot meet a chip's fill
density on its own. LVS is not run on the logic, because the flow's `make lvs` fails as
installed.

The logic's supply current comes from the flow's routed netlist, written as SPICE of the kit's
standard cells by `postherm/gate_netlist.py` (no routing parasitics), with the line drivers as
its load. Every power-up run simulates it alone in reset at its own corner, sample and end: its
leakage with the clock stopped, then its charge over two cycles of a 1 MHz clock with 20 ns
edges. The current at 32.768 kHz is the leakage plus the charge per cycle times 32,768 Hz, and
the power figure adds the supply times that current. The logic is static CMOS, so its charge per
cycle does not depend on the clock rate. The whole sequence (reset, calibration to DONE and run)
runs outside CI in the `logic_supply` bench (`make logic-supply`, about 16 minutes a corner),
from which the table comes (commits 2d1c367 and e92bab0 of the logic's branch, the same netlist).

| corner | leakage, reset / run (nA) | charge per cycle, reset / calibration / run (fC) | reset (nA) | calibration (nA) | run (nA) |
|---|---|---|---|---|---|
| tt, 0.8 V, 37 C | 23.87 / 26.32 | 358.5 / 622.6 / 357.2 | 35.6 | 46.7 | 38.0 |
| ss_cold, 0.75 V, 0 C | 0.63 / 2.36 | 326.8 / 562.7 / 326.2 | 11.3 | 20.8 | 13.0 |
| ff_hot, 0.85 V, 70 C | 659.3 / 690.5 | 440.8 / 742.5 / 439.8 | 673.7 | 714.8 | 704.9 |

After calibration the logic sits in its run state, which draws 2.4 nA (tt) to 31 nA (ff_hot)
more than the reset state that the power-up run simulates; the power figure at tt would be
about 0.002 uW higher with it. This gap stays open in `signoff/pending`. Holding the code in
latches and gating the sequencer's supply after DONE would remove most of the logic's leakage,
which grows steeply at ff and 70 C; it is not built.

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

The fitted model's V(OUTP) - V(OUTN) less the transistors', model bench at each corner, code
10000 in run mode; the band marks 30 to 45 C.

![model against transistors](plots/model_agreement.png)

## Blocks

Currents come from the block benches on the schematics at tt (`python3 -m postherm.blocks BENCH
tt`, run on the tree of commit dcafa1d), except sense_core's, which comes from its own bench
(`signoff sim signoff/postherm.toml sense_core --corner tt --at vdd=0.8 --at temp=37`); the OTA and CMFB figure is the ota_loop bench's 791 nA
split by design.

| block | function | current at tt |
|---|---|---|
| sense_core | NMOS diode (2.5/0.5 um) in weak inversion, degenerated PMOS source (80/0.25 um over 0.88 MOhm) with a PMOS cascode on VLO, symmetric PMOS-capacitor divider (2400 um2 a side) between VDD and VLO, VLO two equal PMOS diodes (66/11 um) below VDD fed by twelve NBIAS units, whose midpoint presets the divider, switch compensation, MOS supply filter | 606 nA (143 nA in the source and diode) |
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

## Crossings

Outside CI, `make crossings` runs each block's shortest bench at sf, fs, ss_cold, ff at 0.75 V
and 70 C, ss_cold with fast passives and ff_hot with slow passives, and the channel's sweep and
power-up at sf and fs, and `make ends` runs every channel bench at 0.75 and 0.85 V and 0 and
70 C at each corner. Both records (`doc/crossings.md`, commit dcafa1d, and `doc/ends.md`) were
made on the earlier sensing core, whose divider ran from VDD to VSS, and were not run again on
the supply-referenced core. On that core no crossing run failed and all 108 ends runs solved.
On the current core the sign-off run itself covers the ends of the power-up, start-up,
sensing-core, supply and reference rows (table above), and the sensing-core bench solves at all
twelve ends with no fallback. `make ends` on commit da5310f found two channel runs that do not
solve: the stability bench's operating point at ss, 0.85 V, 0 C falls back, and the brown-out
transient at tt, 0.85 V, 0 C stops with a time step too small. Both are open in
`signoff/pending`; that run's record was not kept (README, Results).

## Limitations

- The sensing core, bias, feedback, calibration switches, comparator and drivers are not drawn;
  their figures are the schematic's.
- The power figure takes the logic's current in its reset state; the run state draws a few nA more
  (Calibration logic).
- The model has no divider settling, so the logic bench's check of DONE against the settled output
  only exercises the amplifier's pole. The power-up bench checks it on the transistors.
- At ff_hot, 0.1 mV from the 01000 transition on the code-7 side with a single-ended test
  current, calibration keeps code 8 (residual 0.42 mV, within the 0.5 mV limit); see the design
  review's R3.
- The output-to-rail margin falls below the planned 100 mV at ss_cold and ff_hot (Output range).
- At ss, 0.75 V and 0 C the VLO diodes need more than the supply, and the supply rejection there
  is the earlier core's (Host rules).
- The output noise meets its row but not the 0.033 C rms aim of a 3-sigma band of 0.1 C.
- The schematic view, crossing and ends records are of the earlier sensing core; on the current
  core the stability bench at ss, 0.85 V, 0 C and the brown-out bench at tt, 0.85 V, 0 C do not
  solve (`signoff/pending`).
- `signoff/pending` lists each open item with its best figure.

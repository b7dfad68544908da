# Postherm datasheet

Postherm converts tissue temperature into a differential voltage for a host ADC. Its sensing
voltage VSENSE is the gate voltage of a diode-connected NMOS in weak inversion carrying about
145 nA, and it falls by about 0.72 mV/C. The PMOS source that feeds the diode has its gate on a
leakage-balanced MOS-capacitor divider, so it draws no bias current of its own. A gain-of-four
fully differential amplifier turns VREF - VSENSE into V(OUTP) - V(OUTN), about 2.9 mV/C at
typical. At power-up the channel trims its amplifier offset with a 5-bit current DAC and a
comparator, and DONE tells the host when the output is valid.

Unless a row names another run, every figure below comes from the sign-off run
(`signoff run signoff/postherm.toml`) of 2026-12-25 on commit c0c66fa, in which ota, cmfb and
trim_dac are simulated from their extracted layouts (Magic, capacitance only) and the other blocks
from their schematic netlists with the kit's junction areas and estimated wire loads. The README's
results table gives every row with every block as a schematic beside the extracted figure, from
`make views` on commit d8054bb (`doc/views.md`). The sections Model and Calibration logic name
their own runs; figures there that come from the Verilog-A model say so.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.75 to 0.85 V |
| VREF | input | host reference, 0.1875 V in every bench (the typical VSENSE at 37 C), behind the host's own source impedance |
| CLK | input | 32.768 kHz clock |
| RST_N | input | active low, held low by the host whenever VDD is below 0.75 V; a low level in any phase restarts calibration |
| OUTP, OUTN | output | differential output into the host ADC's 2 pF sampling capacitor on each pin |
| DONE | output | high ten clock cycles after calibration ends, once the output has settled; drives the host's 3 pF |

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
estimate of 30 nA for the logic, because the co-simulated logic draws no supply current (the
section Calibration logic says why the routed netlist's own figure is not in it yet). The limit holds at tt, the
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

Fitted parameters at each corner, from the `model` bench in the sign-off run of 2026-12-25 on
commit c0c66fa (ota, cmfb and trim_dac extracted, the other blocks as schematics), except the two
comparator time constants, which come from `signoff sim signoff/postherm.toml model --corner
tt,ss_cold,ff_hot` after the decision times moved to 1 and 10 mV of overdrive (same blocks; every
other parameter was unchanged in that run). tsense0 is 37 C, vsupply0 the corner's supply, the
swing limit 0.1 V and the latch's input scale cmp_width 0.1 V; these four are set, not fitted.

| parameter | meaning | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vsense0 | sensing voltage at 37 C | mV | 187.48 | 220.19 | 158.80 |
| sense_slope | sensing slope at 37 C | mV/C | -0.7306 | -0.7307 | -0.7058 |
| sense_curvature | square term | uV/C^2 | -0.087 | -0.212 | -0.014 |
| sense_cubic | cube term | nV/C^3 | 0.423 | 0.835 | 0.908 |
| sense_supply | supply sensitivity | mV/V | 65.4 | 95.0 | 52.9 |
| rsense0 | rsense at 37 C | kOhm | 230.2 | 388.4 | 138.6 |
| rsense_tc | rsense temperature coefficient | %/C | -0.415 | -0.602 | -0.304 |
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
| compression2 | square compression | mV/V^2 | 0.043 | 0.790 | -4.511 |
| compression3 | cube compression | mV/V^3 | 0.407 | 3.796 | 46.742 |
| ocm_offset | output common mode from VREF | mV | -1.51 | 7.03 | -10.54 |
| cmp_threshold | comparator threshold | mV | -0.1452 | -0.0946 | -0.1653 |
| cmp_tau | latch regeneration time constant | ns | 0.447 | 1.450 | 0.235 |
| cmp_latch_tau | output latch time constant | ns | 14.81 | 22.59 | 9.01 |
| idd0 | supply current at 37 C | uA | 0.9361 | 0.7114 | 1.3745 |
| idd_tc | supply current temperature coefficient | %/C | 0.556 | 0.565 | 0.563 |

The model against the transistors in the same runs:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| transistors' slope, 30 to 45 C (mV/C) | 2.8774 | 2.8489 | 2.7804 |
| model's slope, 30 to 45 C (mV/C) | 2.8754 | 2.8516 | 2.7696 |
| slope error (%), at most 5 | 0.071 | 0.096 | 0.387 |
| gain from VSENSE to the outputs, 3.8 to 4.2 | 3.9834 | 3.9792 | 3.9778 |
| trim span from the fit (mV) | 9.405 | 8.773 | 10.063 |
| trim span of the transistors in the same run (mV) | 9.387 | 8.754 | 10.027 |
| model's deviation from the two-point line, 30 to 45 C (C) | 0.0080 | 0.0204 | 0.0079 |
| transistors' deviation, 30 to 45 C (C) | 0.0083 | 0.0263 | 0.0066 |
| model's deviation, 0 to 70 C (C) | 0.221 | 0.550 | 0.235 |
| transistors' deviation, 0 to 70 C (C) | 0.206 | 0.758 | 0.419 |

The 0 to 70 C transfer at 0.1 C steps and 1,000 calibrations at each corner run outside CI on
the fitted model (`make model-records`, `doc/model_records.md`).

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
  In the sign-off run on commit c0c66fa it made 108 runs and 1650 checks with 0 failures.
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

These come from the `flow` bench in the sign-off run on commit c0c66fa; the flow takes about a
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

The logic's supply current is not yet in the power figure, which still adds an estimate of 30 nA.
`make logic-supply` simulates the routed netlist in the kit's standard-cell SPICE
(`benches/logic_supply.sp`, netlist written by `postherm/gate_netlist.py`) in the reset and run
states, but one corner's transient takes over a quarter of an hour and stopped with "timestep
too small" in some of the runs made so far. One run at tt (0.8 V, 37 C), the deck with `trtol=1`
added, reached DONE at 0.93 ms and drew 36.5 nA in reset and 37.4 nA after DONE with the clock
running; with that figure in place of the estimate the power at tt would be 0.779 uW rather than
0.773 uW. Holding the code in latches and gating the sequencer's supply after DONE would remove
most of the logic's leakage, which grows steeply at ff and 70 C; it is not built.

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

## Crossings

Outside CI, `make crossings` runs each block's shortest bench at sf, fs, ss_cold, ff at 0.75 V
and 70 C, ss_cold with fast passives and ff_hot with slow passives, and the channel's sweep and
power-up at sf and fs (`doc/crossings.md`, commit dcafa1d, blocks as schematics, channel with
ota, cmfb and trim_dac extracted). No run failed. The sensing core's predicted VSENSE error 1 ms
after the ramp is at most 26.7 uV (0.039 C, ss_cold with fast passives). The least VDS - VDSsat of
a current source is 2.4 mV (the NBIAS diode at ff_hot with slow passives); every other source
keeps at least 11 mV. At sf and fs the channel's slope is 2.894 and 2.846 mV/C, its deviation from
the two-point line 0.009 and 0.007 C, power-up 0.764 ms at both, and the output is 0.0022 and
0.0045 C off when DONE rises. `make ends` runs every channel bench at 0.75 and 0.85 V and 0 and
70 C at each corner (`doc/ends.md`): all 108 runs solve.

## Limitations

- The sensing core, bias, feedback, calibration switches, comparator and drivers are not drawn;
  their figures are the schematic's.
- The logic's supply current in the power figure is an estimate of 30 nA (Calibration logic).
- The model bench stops at one supply end, ss_cold at 0.85 V, where its sensing-core sweeps do
  not solve; it meets its rows at the three corners, at 0 and 70 C at every corner and at the
  other five supply ends (design note Block runs for the model fit).
- The model has no divider settling, so the logic bench's check of DONE against the settled output
  only exercises the amplifier's pole. The power-up bench checks it on the transistors.
- At ff_hot, 0.1 mV from the 01000 transition on the code-7 side with a single-ended test
  current, calibration keeps code 8 (residual 0.42 mV, within the 0.5 mV limit); see the design
  review's R3.
- The output-to-rail margin falls below the planned 100 mV at ss_cold and ff_hot (Output range).
- `signoff/pending` lists each open item with its best figure.

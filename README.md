# Postherm

Postherm is a self-calibrating body-temperature sensor channel for an implantable monitoring chip,
on IHP SG13G2 with sg13_lv MOS, rhigh resistors and cap_cmim capacitors only. It turns a 30 to
45 C tissue temperature into a differential voltage for the host ADC, and cancels its own
amplifier offset at power-up. It runs from 0.75 to 0.85 V and takes a 32.768 kHz clock and a
reference voltage VREF from the host.

A sub-threshold diode-connected NMOS, fed by a PMOS current source, gives the sensing voltage
VSENSE. The source's gate sits on a leakage-balanced divider of identical PMOS capacitors, which
draws no static current and balances midway between VDD and VLO by symmetry. VLO is held two
equal PMOS diode drops below VDD by a sink from the bias block, so the source's gate-source
voltage does not follow the supply, and the midpoint of those two diodes presets the divider
while the channel is in reset. A fully differential
two-stage Miller OTA with continuous-time common-mode feedback, closed with rhigh resistors for a
gain of four, amplifies VSENSE against VREF into a 2 pF sampling capacitor on each output. At
power-up the calibration logic opens the feedback, shorts the amplifier inputs and runs a 5-bit
successive-approximation search on a thermometer-coded current DAC in the first-stage loads,
reading the sign from a StrongARM comparator.

```
           +-------------+ VSENSE      R1        VXP       R2 || CFB     SW_FB
 VDD ------| sense_core  |--o/o--+---/\/\/----+-------+---/\/\/----o/o---+--- OUTP --- 2 pF
 PRESET -->| divider,    | SW_IN |            |   +---+--------+        |
           | preset,     | VREF -o/o          o   | ota, cmfb, |<- VREF +--> comparator --> CMP
           | source,     |          SW_SHORT  |   | trim_dac   |<- T[30:0], HALF
           | diode, VLO  | VREF --o/o--+--/\/\/---+---+--------+        |
 NBIAS --->+-------------+   (matched)    R1      VXN       R2 || CFB   +--- OUTN --- 2 pF
 CLK, RST_N, CMP --> postherm_cal --> PRESET, CAL, EQ, STROBE, T[30:0], HALF, DONE
```

V(OUTP) - V(OUTN) rises with temperature, about 4 (VREF - VSENSE).

## Results

Figures from the sign-off run `signoff run signoff/postherm.toml` of 2026-12-26 on commit
7b5cec1, with ota, cmfb and trim_dac simulated from their extracted layouts (Magic, capacitance
only) and the other blocks from their schematic netlists (kit junction areas, estimated wire
loads). Where a row has mismatch samples or supply and temperature ends, the figure is the worst
of them. The model rows come from the `model` bench run on its own on commit 441350c, after its
sensing-core deck changed (`signoff sim signoff/postherm.toml model --corner tt,ss_cold,ff_hot`,
the model fitted at each corner). The logic bench runs around the model, and the flow's slack is
at the kit's Liberty corners (1.08 V, 125 C and 1.32 V, -40 C). Commit 441350c changed no
circuit, only how the sensing-core bench and the model fit's sensing-core deck sweep. The datasheet
(`doc/datasheet.md`) gives more figures, the host rules and the curves.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| output slope, 30 to 45 C (mV/C) | at least 0.8 | 3.007 | 2.943 | 2.847 |
| deviation from the two-point line (C) | at most 0.25 | 0.01301 | 0.05537 | 0.005875 |
| offset after calibration, 10 samples (mV) | at most 0.5 | 0.2747 | 0.3022 | 0.3564 |
| differential phase margin (deg) | at least 55 | 77.97 | 81.49 | 92.07 |
| common-mode phase margin (deg) | at least 45 | 72.18 | 73.76 | 73.99 |
| supply ramp to output within 0.1 C (ms) | at most 1 | 0.7299 | 0.8072 | 0.7584 |
| same, 10 samples (ms) | at most 1 | 0.7531 | 0.849 | 0.7594 |
| same, supply and temperature ends (ms) | at most 1 | 0.7777 | 0.8102 | 0.7584 |
| output error when DONE rises (C) | at most 0.1 | 0.00688 | 0.02086 | 0.02559 |
| same, 10 samples (C) | at most 0.1 | 0.03369 | 0.06174 | 0.03691 |
| same, supply and temperature ends (C) | at most 0.1 | 0.02985 | 0.02657 | 0.02559 |
| settled after a dip to 0.3 V (ms) | at most 1 | 0.6222 | 0.6995 | 0.6508 |
| output error when DONE rises after the dip (C) | at most 0.1 | 0.00687 | 0.02086 | 0.02562 |
| self-biased blocks settled, worst ramp (ms) | at most 1 | 0.1605 | 0.1587 | 0.5675 |
| diode below threshold, worst end (mV) | at least 50 | 84.57 | 91.04 | 74.19 |
| supply power at 0.8 V, routed logic included (uW) | at most 1.3 at tt | 1.053 |  |   |
| output noise, 0.1 to 10 Hz, `.noise` estimate (C rms) | at most 0.1 | 0.04062 | 0.03796 | 0.04226 |
| output shift for a 20 mV supply step, settled 3.5 ms after it (C) | stretch at tt, at most 1 | 0.1207 | 1.904 | 0.1047 |
| same, supply and temperature ends (C) | printed | 0.4037 | 1.904 | 0.1149 |
| ADC tracking to 0.01 C, worst case (us) | printed | 104.6 | 106.1 | 80.53 |
| output 1 ms after the ADC's sample (C) | at most 0.1 | 0.00398 | 0.003884 | 0.004355 |
| output error when DONE rises, VREF 20 mV low at reset release (C) | at most 0.1 | 0.009147 | 0.0198 | 0.02701 |
| reset test in Icarus, unknown outputs (no transistors) | 0 | 0 |  |   |
| model slope against the transistors, 30 to 45 C (%) | at most 5 | 0.117 | 0.238 | 0.589 |
| gain from VSENSE to the outputs, fitted (model) | 3.8 to 4.2 | 3.983 | 3.979 | 3.978 |
| logic bench around the model, failures (1650 checks) | 0 | 0 |  |   |
| flow: worst setup and hold slack, slow / fast Liberty, 5 % derate (ns) | at least 0 | 1.121 / 0.1206 |  |   |
| flow: routing, DRC and antenna violations | 0 | 0 |  |   |

The same rows with every block as a schematic (`make views`, `doc/views.md`) and the crossing and
ends records (`doc/crossings.md`, `doc/ends.md`) were made on earlier commits, before the sensing
core's divider moved from VSS to VLO. `make ends` ran again on commit da5310f and found two runs
that do not solve, the stability bench at ss, 0.85 V, 0 C and the brown-out bench at tt, 0.85 V,
0 C; both stand in `signoff/pending`. Its record was not kept, because the runner then took one
error line for figures (fixed since, not run again), so `doc/ends.md` is still the earlier core's.

The three drawn blocks each pass their own configuration (`signoff run signoff/ota.toml`,
`cmfb.toml`, `trim_dac.toml`) with `SIGNOFF PASS`: zero DRC errors, an LVS match and one row from
the block bench with the block extracted (datasheet, Layout).

`signoff run signoff/postherm.toml` ends in `SIGNOFF PASS`: every binding row is met at every
corner, sample and end that it runs, the stretch supply-step row is met at tt (0.121 C settled
against 1 C; the output passes 0.143 C before it settles, datasheet, Host rules), the model follows
the transistors' slope within 0.59 %, and the four planted faults (no preset switch, a feedback
segment left out, the comparator captured on the strobe's own edge, and a DAC gate line without its
via in trim_dac's own configuration) are caught. Three items of the project's own stay open in
`signoff/pending`, besides the two unsolved ends above: the power figure adds the logic's current
in its reset state, 2.4 nA below its run state at tt; one transition case of R3 keeps the code
above the ideal one (within the offset limit); and the output noise, 0.041 C rms at tt, meets its
row but not the 0.033 C rms aim.

## Running it

You need the tools of this machine's image: ngspice 45 with XSPICE and its Icarus co-simulation
library (`ivlng.so`), Icarus Verilog, OpenVAF, Yosys with `read_slang`, OpenROAD and the
OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with NumPy, matplotlib (for `make plots`)
and KLayout's Python module (`klayout`), all three installed from `requirements.txt`, Magic and
netgen (which `signoff` runs for LVS and extraction), the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off tool. Every package that the specification names is served
here, so none stands in for another. Only a verdict of `SIGNOFF PASS` from `signoff` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

Set up and run the channel at typical (temperature sweep and power-up with the logic). The
command draws the amplifier blocks and takes the logic through the OpenROAD flow first, because
the channel benches simulate the drawn blocks extracted and the power-up run adds the routed
logic's supply current:

    python3 -m pip install -r requirements.txt && make channel

Run the tests (measurement unit tests, the logic's Icarus tests, the kit-rules measurement of
the drawn blocks, and the whole sign-off of the channel and of each drawn block):

    make test

`bash .ci/run` runs both commands as they stand on a fresh machine. Other targets are kept
outside CI because they take longer: `make crossings` runs the block benches at sf, fs and the crossing
corners, and the channel's sweep and power-up at sf and fs, into `doc/crossings.md`; `make review`
runs the design-review cases into `doc/review_runs.md`; `make ends` runs every channel bench at
0.75 and 0.85 V and 0 and 70 C at each corner into `doc/ends.md`; `make views` runs every row on
the schematics beside the last sign-off run's extracted figures into `doc/views.md`; and
`make plots` draws the datasheet curves from the last sign-off run and the layout plots.
`make model-records` runs the fitted model's 0 to 70 C transfer at 0.1 C steps and 1,000
calibrations at each corner into `doc/model_records.md`, and `make logic-supply` simulates the
routed logic's whole sequence in the kit's standard-cell SPICE.
`make layout` draws the three blocks, `make model` compiles the Verilog-A model, `make flow`
takes the logic through the OpenROAD flow, and `make rules` measures the kit's latch-up tie
distance and wide-line spaces on the drawn blocks (all also run by `make test`).

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block; `channel` and `postherm` only wire blocks; `trim_dac.spice` is typed out by `make_trim_dac.py` |
| `layout/` | the klayout.db script that draws ota, cmfb and trim_dac into `build/gds/` (`make layout`), and the layout plots |
| `rtl/postherm_cal.sv` | calibration sequencer and thermometer decoder |
| `model/postherm.va` | the channel's Verilog-A model, compiled with OpenVAF |
| `flow/` | the OpenROAD flow's configuration, constraints and hooks for the logic |
| `benches/` | the sign-off benches, plain ngspice decks; `benches/blocks/` holds the block benches and `benches/model/` the model fit's decks |
| `postherm/` | the benches' measurements, the model fit, the logic bench, the flow script, the kit-rules measurement of the drawn blocks, and the runners for block benches, crossings, review runs, the ends grid, the schematic view, model records and plots |
| `signoff/` | the channel's sign-off configuration, one configuration of kind analog for each drawn block (their kit and corners in `signoff/common/analog.toml`), the locked limits and the pending list |
| `tests/` | unit tests, the logic's Icarus tests, planted faults and test inputs |
| `doc/` | datasheet, design review, design notes and recorded runs |

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 0.75 to 0.85 V |
| VREF | input | host reference, 0.1875 V in every bench (the typical VSENSE at 37 C); within 20 mV of its final value when RST_N rises |
| CLK | input | 32.768 kHz clock |
| RST_N | input | held low by the host whenever VDD is below 0.75 V, at power-up and in a brown-out; a low level in any phase restarts calibration |
| OUTP, OUTN | output | differential output into the ADC's 2 pF sampling capacitors behind 1 kOhm; track for at least 200 us |
| DONE | output | high ten clock cycles after calibration ends, once the output has settled |

The datasheet (`doc/datasheet.md`) gives the operating sequence, the figures per corner and their
runs. The design review (`doc/design_review.rst`) lists each finding against the plan with the
run that covers it, and `doc/notes/` keeps one note for each design failure met.

# Postherm

Postherm is a self-calibrating body-temperature sensor channel for an implantable monitoring chip,
on IHP SG13G2 with sg13_lv MOS, rhigh resistors and cap_cmim capacitors only. It turns a 30 to
45 C tissue temperature into a differential voltage for the host ADC, and cancels its own
amplifier offset at power-up. It runs from 0.75 to 0.85 V and takes a 32.768 kHz clock and a
reference voltage VREF from the host.

A sub-threshold diode-connected NMOS, fed by a PMOS current source, gives the sensing voltage
VSENSE. The source's gate sits on a leakage-balanced divider of identical PMOS capacitors, which
draws no static current, balances at half supply by symmetry, and is preset to half supply from
two equal PMOS diodes while the channel is in reset. A fully differential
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
           | diode       | VREF --o/o--+--/\/\/---+---+--------+        |
           +-------------+   (matched)    R1      VXN       R2 || CFB   +--- OUTN --- 2 pF
 CLK, RST_N, CMP --> postherm_cal --> PRESET, CAL, EQ, STROBE, T[30:0], HALF, DONE
```

V(OUTP) - V(OUTN) rises with temperature, about 4 (VREF - VSENSE).

## Results

Figures from the sign-off run `signoff run signoff/postherm.toml` of 2026-12-25 on commit
c0c66fa, with ota, cmfb and trim_dac simulated from their extracted layouts (Magic, capacitance
only) and the other blocks from their schematic netlists (kit junction areas, estimated wire
loads). Beside each corner stands the same row with every block as a schematic, from `make views`
on commit d8054bb (`doc/views.md`). Where a row has mismatch samples or supply and
temperature ends, the figure is the worst of them. The model and logic rows at the end come from
the same sign-off run: the model's slope against the transistors' and the gain come from the
`model` bench (blocks as in that run, the model fitted at each corner), the logic bench from the
model, and the flow from the kit's Liberty at its own corners. The datasheet
(`doc/datasheet.md`) gives more figures and the curves.

| row | limit | tt sch. | tt extr. | ss_cold sch. | ss_cold extr. | ff_hot sch. | ff_hot extr. |
|---|---|---|---|---|---|---|---|
| output slope, 30 to 45 C (mV/C) | at least 0.8 | 2.878 | 2.877 | 2.848 | 2.849 | 2.780 | 2.780 |
| deviation from the two-point line (C) | at most 0.25 | 0.008 | 0.008 | 0.028 | 0.026 | 0.007 | 0.007 |
| offset after calibration, 10 samples (mV) | at most 0.5 | 0.276 | 0.275 | 0.256 | 0.302 | 0.396 | 0.356 |
| differential phase margin (deg) | at least 55 | 78.4 | 78.0 | 80.0 | 79.6 | 87.4 | 87.3 |
| common-mode phase margin (deg) | at least 45 | 73.0 | 72.1 | 74.1 | 73.2 | 73.8 | 72.9 |
| supply ramp to output within 0.1 C (ms) | at most 1 | 0.731 | 0.731 | 0.805 | 0.807 | 0.756 | 0.756 |
| same, 10 samples (ms) | at most 1 | 0.757 | 0.756 | 0.809 | 0.809 | 0.756 | 0.756 |
| same, supply and temperature ends (ms) | at most 1 | 0.771 | 0.772 | 0.808 | 0.808 | 0.756 | 0.757 |
| output error when DONE rises (C) | at most 0.1 | 0.003 | 0.003 | 0.031 | 0.013 | 0.001 | 0.001 |
| same, 10 samples (C) | at most 0.1 | 0.012 | 0.011 | 0.023 | 0.023 | 0.001 | 0.001 |
| same, supply and temperature ends (C) | at most 0.1 | 0.009 | 0.009 | 0.031 | 0.020 | 0.003 | 0.003 |
| settled after a dip to 0.3 V (ms) | at most 1 | 0.623 | 0.623 | 0.698 | 0.700 | 0.648 | 0.648 |
| output error when DONE rises after the dip (C) | at most 0.1 | 0.003 | 0.003 | 0.031 | 0.013 | 0.001 | 0.001 |
| self-biased blocks settled, worst ramp (ms) | at most 1 | 0.157 | 0.157 | 0.158 | 0.158 | 0.157 | 0.157 |
| diode below threshold, worst end (mV) | at least 50 | 82.7 | 82.7 | 93.8 | 93.8 | 68.2 | 68.2 |
| supply power at 0.8 V (uW) | at most 1.3 at tt | 0.773 | 0.773 |  |  |  |  |
| output noise, 0.1 to 10 Hz, `.noise` estimate (C rms) | at most 0.1 | 0.041 | 0.041 | 0.039 | 0.039 | 0.043 | 0.043 |
| output shift for a 20 mV supply step (C) | stretch, at most 1 | 1.75 (missed) | 1.76 (missed) |  |  |  |  |
| reset test in Icarus, unknown outputs (no transistors) | 0 | 0 | 0 | | | | |
| model slope against the transistors, 30 to 45 C (%) | at most 5 |  | 0.071 |  | 0.096 |  | 0.387 |
| gain from VSENSE to the outputs, fitted (model) | 3.8 to 4.2 |  | 3.983 |  | 3.979 |  | 3.978 |
| logic bench around the model, failures (1650 checks) | 0 |  | 0 | | | | |
| flow: worst setup and hold slack, slow / fast Liberty, 5 % derate (ns) | at least 0 |  | 1.121 / 0.121 | | | | |
| flow: routing, DRC and antenna violations | 0 |  | 0 | | | | |

With mismatch, an extracted netlist holds its devices in another order than the schematic, and
ngspice draws mismatch in netlist order, so the two runs' samples are not the same draws: compare
the worst of ten samples, not one sample with another. The offset before calibration, printed
only, reads 3.2 mV extracted against 2.0 mV on the schematic at tt; no run has separated the draw
order from the layout's own effect on it.

The three drawn blocks each pass their own configuration (`signoff run signoff/ota.toml`,
`cmfb.toml`, `trim_dac.toml`) with `SIGNOFF PASS`: zero DRC errors, an LVS match and one row from
the block bench with the block extracted (datasheet, Layout).

The model, logic and flow rows ran only in the sign-off run, so their schematic columns are
empty; the logic and flow rows sit at one corner, and the flow's slack is at the kit's Liberty
corners (1.08 V, 125 C and 1.32 V, -40 C).

`signoff run signoff/postherm.toml` ends in `SIGNOFF PASS`: every binding row is met at every
corner, the model follows the transistors' slope within 0.39 %, and the four planted faults
(no preset switch, a feedback segment left out, the comparator captured on the strobe's own edge,
and a DAC gate line without its via in trim_dac's own configuration) are caught. Three items of
the project's own stay open in `signoff/pending`: the logic's supply current in the power figure
is still an estimate of 30 nA, one transition case of R3 keeps the code above the ideal one
(within the offset limit), and the model bench does not solve at ss_cold and 0.85 V. The stretch
supply-step row is missed (1.76 C against 1 C).

## Running it

You need the tools of this machine's image: ngspice 45 with XSPICE and its Icarus co-simulation
library (`ivlng.so`), Icarus Verilog, OpenVAF, Yosys with `read_slang`, OpenROAD and the
OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with NumPy and KLayout's Python module
(`klayout`, installed from `requirements.txt`), Magic and netgen (which `signoff` runs for LVS and
extraction), the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.
Every package that the specification names is served here, so none stands in for another. Only a verdict of `SIGNOFF PASS` from
`signoff` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Set up and run the channel at typical (temperature sweep and power-up with the logic):

    python3 -m pip install -r requirements.txt && make channel

Run the tests (measurement unit tests, the logic's Icarus tests, the kit-rules measurement of
the drawn blocks, and the whole sign-off of the channel and of each drawn block):

    make test

`bash .ci/run` does both on a fresh machine. Other targets are kept outside CI because they take
longer or need extra packages: `make crossings` runs the block benches at sf, fs and the crossing
corners, and the channel's sweep and power-up at sf and fs, into `doc/crossings.md`; `make review`
runs the design-review cases into `doc/review_runs.md`; `make ends` runs every channel bench at
0.75 and 0.85 V and 0 and 70 C at each corner into `doc/ends.md`; `make views` runs every row on
the schematics beside the last sign-off run's extracted figures into `doc/views.md`; and
`make plots` draws the datasheet curves from the last sign-off run and the layout plots.
`make model-records` runs the fitted model's 0 to 70 C transfer at 0.1 C steps and 1,000
calibrations at each corner into `doc/model_records.md`, and `make logic-supply` simulates the
routed logic in the kit's standard-cell SPICE.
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
| VREF | input | host reference, 0.1875 V in every bench (the typical VSENSE at 37 C) |
| CLK | input | 32.768 kHz clock |
| RST_N | input | held low by the host whenever VDD is below 0.75 V, at power-up and in a brown-out; a low level in any phase restarts calibration |
| OUTP, OUTN | output | differential output into the ADC's 2 pF sampling capacitors |
| DONE | output | high ten clock cycles after calibration ends, once the output has settled |

The datasheet (`doc/datasheet.md`) gives the operating sequence, the figures per corner and their
runs. The design review (`doc/design_review.rst`) lists each finding against the plan with the
run that covers it, and `doc/notes/` keeps one note for each design failure met.

* Verilog-A model in the sweep bench
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/line_drivers.spice
.include $ROOT/benches/sensing.spice
.include $ROOT/benches/host.spice
.include $MODEL_CARD

* the model where the transistors were
.subckt postherm_analog VDD VSS VREF PRESET CAL EQ STROBE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF CMP OUTP OUTN VSENSE
N1 VDD VSS VREF PRESET CAL EQ STROBE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF CMP OUTP OUTN VSENSE postherm_fit
.ends postherm_analog

* supply, reference and channel at code 16, as the sweep bench
VSUP vdd 0 {vdd}
Xhost vref 0 host_reference
XDUT vdd 0 vref outp outn vsense sensing code=16

.include $ROOT/benches/solver.spice
.option klu

.control
pre_osdi $MODEL_OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames

* band and full range, 0.1 C steps
* The stop lies half a step beyond the last point, because the steps add up a rounding error.
dc temp 30 45.05 0.1
wrdata model_band.dat v(outp) v(outn) v(vsense) v(vref)
dc temp 0 70.05 0.1
wrdata model_sweep.dat v(outp) v(outn) v(vsense) v(vref) i(VSUP)
.endc
.end

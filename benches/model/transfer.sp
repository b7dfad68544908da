* Verilog-A model alone over temperature
.include $SIGNOFF_HEADER
.include $ROOT/benches/sensing.spice
.include $ROOT/benches/host.spice
.include $MODEL_CARD

* supply, host reference and loads
VSUP vdd 0 {vdd}
Xhost vref 0 host_reference
Xload 0 outp outn done host_load

* run mode at code 16 with HALF high, from ideal levels
VHIGH high 0 {vdd}
N1 vdd 0 vref 0 0 0 0
+ high high high high high high high high high high high high high high high high
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 high cmp outp outn vsense postherm_fit

.include $ROOT/benches/solver.spice
.option klu

.control
pre_osdi $MODEL_OSDI
set num_threads=1
set wr_singlescale
set wr_vecnames

* 0 to 70 C in 0.1 C steps
* The stop lies half a step beyond the last point, because the steps add up a rounding error.
dc temp 0 70.05 0.1
wrdata transfer.dat v(outp) v(outn) v(vsense) v(vref)
.endc
.end

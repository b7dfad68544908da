* channel temperature sweep for the model comparison
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/channel.spice
.include $ROOT/cells/line_drivers.spice
.include $ROOT/cells/postherm.spice
.include $ROOT/benches/sensing.spice
.include $ROOT/benches/host.spice

* supply, reference and channel at code 16, as the sweep bench
VSUP vdd 0 {vdd}
Xhost vref 0 host_reference
XDUT vdd 0 vref outp outn vsense sensing code=16

.include $ROOT/benches/solver.spice
.option klu
* The divider node floats on gate leakage alone; start Newton near its balance point.
.nodeset v(xdut.xanalog.xcore.vg)={vdd-0.32}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep 0 to 70 C, upwards as the sweep bench
dc temp 0 70 1
wrdata transistors.dat v(outp) v(outn) v(vsense) v(vref)
.endc
.end

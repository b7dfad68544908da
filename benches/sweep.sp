* temperature sweep
.include cells/channel.spice
.include cells/line_drivers.spice
.include cells/postherm.spice
.include benches/sensing.spice
.include benches/host.spice

* supply, reference and channel at mid-scale code
VSUP vdd 0 {vdd}
Xhost vref 0 host_reference
XDUT vdd 0 vref outp outn vsense sensing code=16

.include benches/solver.spice
.option klu
* The divider node floats on gate leakage alone; start Newton near its balance point.
.nodeset v(xdut.xanalog.xcore.vg)={vdd-0.32}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep 0 to 70 C
* Upwards, because a first point at 70 C failed to solve at ff and 0.75 V.
dc temp 0 70 1
wrdata sweep.dat v(outp) v(outn) v(vsense) v(vref)
.endc
.end

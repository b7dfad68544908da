* supply step
.include cells/channel.spice
.include cells/line_drivers.spice
.include cells/postherm.spice
.include benches/sensing.spice
.include benches/host.spice
.param tstep=20u

* supply with a 20 mV step, reference and channel at mid-scale code
VSUP vdd 0 pwl(0 {vdd} {tstep} {vdd} {tstep+1u} {vdd+0.02})
Xhost vref 0 host_reference
XDUT vdd 0 vref outp outn vsense sensing code=16

.include benches/solver.spice
.option pivrel=1e-2
* The divider node floats on gate leakage alone; start Newton near its balance point.
.nodeset v(xdut.xanalog.xcore.vg)={vdd-0.32}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* slope for the conversion to C, on KLU
option klu
dc temp 0 45 1
wrdata slope.dat v(outp) v(outn) v(vref)

* step, read after five divider time constants, on the sparse solver again after the reset
reset
option method=gear reltol=1e-4
tran 2u 3.5m
wrdata step.dat v(outp) v(outn)
.endc
.end

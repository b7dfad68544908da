* output noise
.include cells/channel.spice
.include cells/line_drivers.spice
.include cells/postherm.spice
.include benches/sensing.spice
.include benches/host.spice

* supply, reference and channel at mid-scale code
VSUP vdd 0 {vdd} ac 0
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

* slope for the conversion to C
dc temp 30 45 1
wrdata slope.dat v(outp) v(outn) v(vref)

* noise at the corner temperature
noise v(outp,outn) VSUP dec 20 0.05 20
setplot noise1
wrdata noise.dat onoise_spectrum

* each device's share, integrated from 0.1 to 10 Hz
noise v(outp,outn) VSUP dec 20 0.1 10 1
setplot noise4
print all > contributors.txt
.endc
.end

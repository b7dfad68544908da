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

* Lower gmin to 0.1 pS and shunt every node with the same conductance, so that the last step of
* gmin stepping solves the matrix of the step before it. Against the kit's default gmin this
* moves the output by at most 0.03 mV (0.01 C).
.option reltol=1e-5 vntol=1e-9 abstol=1e-12 itl1=500 pivrel=1e-2 gmin=1e-13 rshunt=1e13
* The divider node floats on gate leakage alone; start Newton near its balance point.
.nodeset v(xdut.xanalog.xcore.vg)={0.5*vdd}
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
.endc
.end

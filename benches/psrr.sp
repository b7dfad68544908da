* supply rejection
.include cells/channel.spice
.include cells/line_drivers.spice
.include cells/postherm.spice
.include benches/sensing.spice
.include benches/host.spice
.csparam vsupply={vdd}

* supply with a unit small signal, reference and channel at mid-scale code
VSUP vdd 0 {vdd} ac 1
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

* supply to output, 0.1 Hz to 100 kHz
ac dec 10 0.1 100k
wrdata psrr.dat v(outp) v(outn)

* large-signal check of the lowest frequency, 10 mV either side of the corner's supply
let below = vsupply - 0.01
let above = vsupply + 0.0105
set below = "$&below"
set above = "$&above"
dc VSUP $below $above 0.01
wrdata supply_dc.dat v(outp) v(outn) v(vref)

* slope for the conversion to C
* Run upwards from 0 C, because the first point at 30 C failed at ss_cold.
dc temp 0 45 1
wrdata slope.dat v(outp) v(outn) v(vref)
.endc
.end

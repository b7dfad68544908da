* sensing core for the model fit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Same solver settings as the sensing-core block bench, which solve at every corner and end.
.options gmin=1e-14 reltol=1e-5 vntol=1e-9 abstol=1e-15 itl1=500 pivrel=1e-2

VDD vdd 0 {vdd}
VPRESET preset 0 0
X1 vdd 0 preset vsense nbias sense_core
XBIAS vdd 0 preset pbias nbias bias
ITEST 0 vsense dc 0
.nodeset v(x1.vg)={vdd-0.32}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at the corner
op
echo "vsense_op = $&v(vsense)"
echo "vg_op = $&v(x1.vg)"
let below = v(vdd) - 0.025
let above = v(vdd) + 0.0275
set below = "$&below"
set above = "$&above"

* open-circuit voltage over temperature, then over supply at the corner's temperature
* Supply is swept at one temperature, because at ss_cold a temperature sweep 25 mV above the
* corner's supply failed to converge at one point and fell back to a transient operating point.
* The stop lies half a step beyond the last point, because the steps add up a rounding error.
* Temperature steps by 0.5 C, because at 1 C steps a point fell back at ss, 0.85 V.
dc temp 0 70 0.5
wrdata sense_temperature.dat v(vsense) v(x1.vg)
dc VDD $below $above 0.005
wrdata sense_supply.dat v(vsense) v(x1.vg)

* source resistance from a 1 nA test current either way, one temperature sweep each on KLU,
* because a sweep of the current started from an operating point that fell back at ss
option klu
alter ITEST dc = -1n
dc temp 0 70 1
wrdata sense_resistance_low.dat v(vsense)
alter ITEST dc = 1n
dc temp 0 70 1
wrdata sense_resistance_high.dat v(vsense)
.endc
.end

* feedback network and calibration switches for the model fit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vref=0.1875
.option reltol=1e-6 vntol=1e-10 abstol=1e-15 gmin=1e-15

* Each block sits alone with every port held at VREF, and one port at a time moves 10 mV either
* way. The switches' off leakage would otherwise add to the resistors' currents (0.6 % of R1 at
* ff_hot).
VDD vdd 0 {vdd}
VCAL cal 0 0
VEQ eq 0 0
VREF vref 0 {vref}

* feedback network
VINP vinp vref dc 0
VREFR vrefr vref dc 0
VXP vxp vref dc 0
VXN vxn vref dc 0
VFBP fbp vref dc 0
VFBN fbn vref dc 0
Xfeedback vinp vrefr vxp vxn fbp fbn 0 feedback

* calibration switches
VSENSE sense vref dc 0
VSINP sinp vref dc 0
VSREFR srefr vref dc 0
VSXP sxp vref dc 0
VSXN sxn vref dc 0
VSFBP sfbp vref dc 0
VSFBN sfbn vref dc 0
VS1P s1p vref dc 0
VS1N s1n vref dc 0
VOUTP outp vref dc 0
VOUTN outn vref dc 0
Xswitch vdd 0 cal eq sense vref sinp srefr sxp sxn sfbp sfbn s1p s1n outp outn cal_switch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
set supply = "$&v(vdd)"

* resistors over temperature
dc VINP -10m 10m 20m temp 0 70 1
wrdata r1_p.dat v(vinp) v(vxp) i(VINP)
dc VREFR -10m 10m 20m temp 0 70 1
wrdata r1_n.dat v(vrefr) v(vxn) i(VREFR)
dc VFBP -10m 10m 20m temp 0 70 1
wrdata r2_p.dat v(fbp) v(vxp) i(VFBP)
dc VFBN -10m 10m 20m temp 0 70 1
wrdata r2_n.dat v(fbn) v(vxn) i(VFBN)

* switches in series with the resistors in run mode, at the corner
dc VSENSE -10m 10m 20m
wrdata switch_input.dat v(sense) v(sinp) i(VSENSE)
dc VSREFR -10m 10m 20m
wrdata switch_reference.dat v(srefr) v(vref) i(VSREFR)
dc VSFBP -10m 10m 20m
wrdata switch_feedback_p.dat v(sfbp) v(outp) i(VSFBP)
dc VSFBN -10m 10m 20m
wrdata switch_feedback_n.dat v(sfbn) v(outn) i(VSFBN)

* input short in calibration, from the current that reaches VXN
alter VCAL dc = $supply
dc VSXP -10m 10m 20m
wrdata short.dat v(sxp) v(sxn) i(VSXN)
.endc
.end

* amplifier, trim and output common mode for the model fit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/channel.spice
.include $ROOT/benches/sensing.spice
.param vref=0.1875

* channel in run mode with VSENSE held at VREF by an ideal source
VDD vdd 0 {vdd}
VREF vref 0 {vref}
VIN vsense vref dc 0 ac 1
VPRESET preset 0 0
VCAL cal 0 0
VEQ eq 0 0
VSTROBE strobe 0 0
Xchannel vdd 0 vsense vref preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half cmp outp outn nbias channel
Xload 0 outp outn done host_load

* code lines from one swept level, at mid-scale for the operating point
VCODE code 0 16
BT0 t0 0 V = v(code) > 0.5 ? {vdd} : 0
BT1 t1 0 V = v(code) > 1.5 ? {vdd} : 0
BT2 t2 0 V = v(code) > 2.5 ? {vdd} : 0
BT3 t3 0 V = v(code) > 3.5 ? {vdd} : 0
BT4 t4 0 V = v(code) > 4.5 ? {vdd} : 0
BT5 t5 0 V = v(code) > 5.5 ? {vdd} : 0
BT6 t6 0 V = v(code) > 6.5 ? {vdd} : 0
BT7 t7 0 V = v(code) > 7.5 ? {vdd} : 0
BT8 t8 0 V = v(code) > 8.5 ? {vdd} : 0
BT9 t9 0 V = v(code) > 9.5 ? {vdd} : 0
BT10 t10 0 V = v(code) > 10.5 ? {vdd} : 0
BT11 t11 0 V = v(code) > 11.5 ? {vdd} : 0
BT12 t12 0 V = v(code) > 12.5 ? {vdd} : 0
BT13 t13 0 V = v(code) > 13.5 ? {vdd} : 0
BT14 t14 0 V = v(code) > 14.5 ? {vdd} : 0
BT15 t15 0 V = v(code) > 15.5 ? {vdd} : 0
BT16 t16 0 V = v(code) > 16.5 ? {vdd} : 0
BT17 t17 0 V = v(code) > 17.5 ? {vdd} : 0
BT18 t18 0 V = v(code) > 18.5 ? {vdd} : 0
BT19 t19 0 V = v(code) > 19.5 ? {vdd} : 0
BT20 t20 0 V = v(code) > 20.5 ? {vdd} : 0
BT21 t21 0 V = v(code) > 21.5 ? {vdd} : 0
BT22 t22 0 V = v(code) > 22.5 ? {vdd} : 0
BT23 t23 0 V = v(code) > 23.5 ? {vdd} : 0
BT24 t24 0 V = v(code) > 24.5 ? {vdd} : 0
BT25 t25 0 V = v(code) > 25.5 ? {vdd} : 0
BT26 t26 0 V = v(code) > 26.5 ? {vdd} : 0
BT27 t27 0 V = v(code) > 27.5 ? {vdd} : 0
BT28 t28 0 V = v(code) > 28.5 ? {vdd} : 0
BT29 t29 0 V = v(code) > 29.5 ? {vdd} : 0
BT30 t30 0 V = v(code) > 30.5 ? {vdd} : 0
VHALF half 0 {vdd}

.include $ROOT/benches/solver.spice
.option klu
* Start Newton with the outputs at VREF; a cold start can land on a false state.
.nodeset v(outp)={vref} v(outn)={vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at code 16 with HALF high, as in run mode
op
set supply = "$&v(vdd)"
wrdata amplifier_op.dat v(outp) v(outn) v(vref) v(xchannel.vxp) v(xchannel.vxn)

* open-loop response in place, from the virtual grounds to the outputs
* The input common mode moves with VSENSE here as in the channel, and the amplifier turns part
* of it into differential output, so the gain is taken in place rather than from a balanced drive.
ac dec 20 1 100meg
wrdata amplifier_ac.dat v(outp) v(outn) v(xchannel.vxp) v(xchannel.vxn)

* run-mode residuals over the codes, HALF high then low
dc VCODE 0 31 1
wrdata codes_half.dat v(outp) v(outn) v(vref)
alter VHALF dc = 0
dc VCODE 0 31 1
wrdata codes_plain.dat v(outp) v(outn) v(vref)
alter VHALF dc = $supply

* residuals over temperature at codes 0 and 31, HALF high
alter VCODE dc = 0
dc temp 0 70 1
wrdata drift_low.dat v(outp) v(outn) v(vref)
alter VCODE dc = 31
dc temp 0 70 1
wrdata drift_high.dat v(outp) v(outn) v(vref)

* static transfer at code 16, 60 mV either way at VSENSE
* The stop lies half a step beyond the last point, because the steps add up a rounding error.
alter VCODE dc = 16
dc VIN -0.06 0.0625 0.005
wrdata transfer.dat v(outp) v(outn) v(vref) v(xchannel.vxp) v(xchannel.vxn)
.endc
.end

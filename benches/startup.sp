* start-up of the self-biased blocks
.include cells/channel.spice
.include cells/line_drivers.spice
.include cells/postherm.spice
.include benches/sensing.spice
.include benches/host.spice
.param tramp=100u
.csparam vsupply={vdd}

* supply ramp, and PRESET held until 50 us after the ramp
VSUP vdd 0 pwl(0 0 {tramp} {vdd})
VPRE preset_in 0 pwl(0 0 {tramp} {vdd} {tramp+50u} {vdd} {tramp+50.05u} 0)
Xhost vref 0 host_reference

* core and channel in run mode at mid-scale code, loading the bias
Xanalog vdd 0 vref preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half cmp outp outn vsense postherm_analog
Xlines vdd 0 preset_in preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done run_lines code=16
Xload 0 outp outn done host_load

.include benches/solver.spice
.option pivrel=1e-2
* The divider node floats on gate leakage alone; start Newton near its balance point.
.nodeset v(xanalog.xcore.vg)={vdd-0.32}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point at full supply, on KLU
option klu
dc VSUP $&vsupply $&vsupply 1
let vsense = v(vsense)
let nbias = v(xanalog.nbias)
let pbias = v(xanalog.xchannel.pbias)
wrdata startup_op.dat vsense nbias pbias

* ramp, on the sparse solver again after the reset, because KLU stalled the time step of a
* 1 us ramp at ss_cold
reset
option method=gear reltol=1e-4
tran 0.5u 1.5m
let vsense = v(vsense)
let nbias = v(xanalog.nbias)
let pbias = v(xanalog.xchannel.pbias)
wrdata startup.dat vsense nbias pbias
.endc
.end

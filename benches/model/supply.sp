* supply current for the model fit
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/cells/channel.spice
.include $ROOT/cells/line_drivers.spice
.include $ROOT/cells/postherm.spice
.include $ROOT/benches/sensing.spice
.include $ROOT/benches/host.spice

* channel in run mode at code 16, its line drivers on a supply of their own
VSUP vdd 0 {vdd}
VLINES vlines 0 {vdd}
Xhost vref 0 host_reference
Xanalog vdd 0 vref preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half cmp outp outn vsense postherm_analog
Xlines vlines 0 0 preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done run_lines code=16
Xload 0 outp outn done host_load

.include $ROOT/benches/solver.spice
.option klu
* The divider node floats on gate leakage alone; start Newton near its balance point.
.nodeset v(xanalog.xcore.vg)={vdd-0.32}

* Hold CMP low in the transient's operating point. At tt and 0.85 V the comparator's NOR latch
* otherwise sat balanced at mid-supply, where it drew 0.79 uA, and a noiseless transient kept it
* there. The channel holds CMP at either level after calibration.
.ic v(cmp)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* idle current from a transient after the operating point
* A latch left metastable by the operating point settles here, so the current is taken at the
* end, not from the operating point.
option method=gear reltol=1e-4
tran 1u 200u
wrdata supply_tran.dat i(VSUP) v(outp) v(outn) v(vref)

* current over temperature, for its slope
reset
option klu
dc temp 0 70 1
wrdata supply_temp.dat i(VSUP) v(outp) v(outn) v(vref)
.endc
.end

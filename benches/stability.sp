* loop stability
.include cells/line_drivers.spice
.include benches/sensing.spice
.include benches/host.spice

* supply and reference
VSUP vdd 0 {vdd}
Xhost vref 0 host_reference

* core and channel blocks in run mode, with the amplifier outputs brought out
Xcore vdd 0 preset vsense nbias sense_core
Xbias vdd 0 preset pbias nbias bias
Xota vdd 0 vxn vxp amp_p amp_n cmfb pbias nbias s1p s1n ota
Xcmfb vdd 0 outp outn vref cmfb pbias cmfb
Xfeedback vinp vrefr vxp vxn fbp fbn 0 feedback
Xdac vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half s1p s1n nbias trim_dac
Xswitch vdd 0 cal eq vsense vref vinp vrefr vxp vxn fbp fbn s1p s1n outp outn cal_switch
Xcomparator vdd 0 outp outn strobe eq cmp comparator
Xload 0 outp outn done host_load

* control lines at mid-scale code
Xlines vdd 0 0 preset cal eq strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half done run_lines code=16

* Both loops are broken at the amplifier outputs by zero-valued probes, so the operating
* point is untouched. Voltage and current injection are combined after the runs.
VZP outp amp_p dc 0 ac 0
VZN outn amp_n dc 0 ac 0
IZP 0 outp dc 0 ac 0
IZN 0 outn dc 0 ac 0

.include benches/solver.spice
.option klu
* The divider node floats on gate leakage alone; start Newton near its balance point.
.nodeset v(xcore.vg)={vdd-0.32}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* differential, voltage then current injection
alter @VZP[acmag] = 1
alter @VZN[acmag] = -1
ac dec 20 0.1 100meg
alter @VZP[acmag] = 0
alter @VZN[acmag] = 0
alter @IZP[acmag] = 1
alter @IZN[acmag] = -1
ac dec 20 0.1 100meg
alter @IZP[acmag] = 0
alter @IZN[acmag] = 0

* common mode, voltage then current injection
alter @VZP[acmag] = 1
alter @VZN[acmag] = 1
ac dec 20 0.1 100meg
alter @VZP[acmag] = 0
alter @VZN[acmag] = 0
alter @IZP[acmag] = 1
alter @IZN[acmag] = 1
ac dec 20 0.1 100meg

* loop gains from the two injections
let tv_dm = -(ac1.v(amp_p) - ac1.v(amp_n)) / (ac1.v(outp) - ac1.v(outn))
let iz_dm = (ac2.i(vzp) - ac2.i(vzn)) / 2
let ti_dm = iz_dm / (1 - iz_dm)
let ldm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let tv_cm = -(ac3.v(amp_p) + ac3.v(amp_n)) / (ac3.v(outp) + ac3.v(outn))
let iz_cm = (ac4.i(vzp) + ac4.i(vzn)) / 2
let ti_cm = iz_cm / (1 - iz_cm)
let lcm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)
wrdata loop.dat ldm lcm
.endc
.end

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

* probe of the divider node's leakage balance
ITAU 0 xanalog.xcore.vg dc 0 ac 1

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

* check that the reference is the leakage-balanced point
* The same point is solved again with the supply's DC value set, and 10 pA drawn out of VG must
* move it by 10 pA over the node's small-signal conductance, within 25 %.
alter @VSUP[dc] = $&vsupply
op
set vg_bal = "$&v(xanalog.xcore.vg)"
let reference_error_uv = 1e6*(v(vsense) - vsense)
if abs(reference_error_uv) > 1
  echo "Error: the reference operating point moved by $&reference_error_uv uV when solved again"
end
alter ITAU dc = -10p
op
let shift_mv = 1e3*v(xanalog.xcore.vg) - 1e3*$vg_bal
set shift_10pa_mv = "$&shift_mv"
alter ITAU dc = 0
ac lin 1 10 10
let g_vg = real(1/v(xanalog.xcore.vg))
let reference_shift_ratio = -$shift_10pa_mv/(1e-8/g_vg)
echo "reference_shift_ratio = $&reference_shift_ratio"
if abs(reference_shift_ratio - 1) > 0.25
  echo "Error: the reference operating point of VG is not leakage-balanced (shift ratio $&reference_shift_ratio)"
end

* ramp, on the sparse solver again after the reset, because KLU stalled the time step of a
* 1 us ramp at ss_cold
* The supply starts at 0 V, so every node starts at 0 V (uic). The operating point there failed
* at ss_cold and fell back to a transient one.
reset
option method=gear reltol=1e-4
tran 0.5u 1.5m uic
let vsense = v(vsense)
let nbias = v(xanalog.nbias)
let pbias = v(xanalog.xchannel.pbias)
wrdata startup.dat vsense nbias pbias
.endc
.end

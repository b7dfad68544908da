* sensing core bench
.include cells/sense_core.spice
.include cells/bias.spice
.param well_leak=0 gate_mismatch=0
.csparam gate_fraction={gate_mismatch}

* The sparse solver with a raised pivot threshold, at reltol 1e-5, converges at every corner,
* end and sample tried, where KLU and reltol 1e-6 fell back to a transient operating point.
.options gmin=1e-14 reltol=1e-5 vntol=1e-9 abstol=1e-15 itl1=500 pivrel=1e-2

VDD vdd 0 {vdd}
VPRESET preset 0 dc 0
X1 vdd 0 preset vsense nbias sense_core

* bias block on the same supply, its current apart
VBIAS vdd vdd_bias dc 0
XBIAS vdd_bias 0 preset pbias nbias bias
IRS 0 vsense dc 0 ac 0
ITAU 0 x1.vg dc 0 ac 1

* leakage that the kit does not model, both drawn out of VG
* IWELL is the n-wells' junction to the substrate. IMIS is set below to a fraction of the
* lower divider capacitor's gate current.
IWELL x1.vg 0 dc {well_leak}
IMIS x1.vg 0 dc 0
.nodeset v(x1.vg)={vdd-0.32}

.control
set num_threads=1

* balance point
op
let lower_pa = 6e12*abs(@n.x1.xcb1.nsg13_lv_pmos[ige])
set lower_gate_pa = "$&lower_pa"
if gate_fraction ne 0
  alter IMIS dc = $&gate_fraction*$lower_gate_pa*1e-12
  op
end
set vg_bal = "$&v(x1.vg)"
set vsense_op = "$&v(vsense)"
set vdd_value = "$&v(vdd)"
let vg_mv = 1e3*v(x1.vg)
let vlo_mv = 1e3*v(x1.vlo)
let balance_ratio = (v(vdd) - v(x1.vg))/(v(vdd) - v(x1.vlo))
let balance_offset_mv = 1e3*(v(x1.vg) - (v(vdd) + v(x1.vlo))/2)
let vsense_corner_mv = 1e3*v(vsense)
let current_corner_na = -1e9*(i(vdd) - i(vbias))
let source_na = 1e9*@n.x1.xmd.nsg13_lv_nmos[ids]
let degeneration_mv = 1e3*(v(vdd) - v(x1.src))
let diode_below_threshold_mv = 1e3*(@n.x1.xmd.nsg13_lv_nmos[vth] - v(vsense))
echo "vg_mv = $&vg_mv"
echo "vlo_mv = $&vlo_mv"
echo "source_na = $&source_na"
echo "degeneration_mv = $&degeneration_mv"
echo "balance_ratio = $&balance_ratio"
echo "balance_offset_mv = $&balance_offset_mv"
echo "vsense_corner_mv = $&vsense_corner_mv"
echo "current_corner_na = $&current_corner_na"
echo "diode_below_threshold_mv = $&diode_below_threshold_mv"

* balance shift for 10 pA drawn out of VG, the check on the solution above
alter ITAU dc = -10p
op
let shift_mv = 1e3*v(x1.vg) - 1e3*$vg_bal
set shift_10pa_mv = "$&shift_mv"
alter ITAU dc = 0

* temperature sweep
* Every sweep is checked at the corner's own point against the operating points above,
* because a sweep's first point can also fall back to a transient operating point.
let corner_index = floor($temp + 0.5)
set temp_index = "$&corner_index"
dc temp 0 70 1
let sweep_error_uv = 1e6*(v(vsense)[$temp_index] - $vsense_op)
if abs(sweep_error_uv) > 20
  echo "Error: the temperature sweep misses the operating point by $&sweep_error_uv uV"
end
let vsense_mv = 1e3*v(vsense)[37]
let slope_mv_per_c = 1e3*(v(vsense)[45] - v(vsense)[30])/15
let current_na = -1e9*(i(vdd)[37] - i(vbias)[37])
let vsense_0c_mv = 1e3*v(vsense)[0]
let vsense_70c_mv = 1e3*v(vsense)[70]
set slope_value = "$&slope_mv_per_c"
echo "vsense_mv = $&vsense_mv"
echo "slope_mv_per_c = $&slope_mv_per_c"
echo "current_na = $&current_na"
echo "vsense_0c_mv = $&vsense_0c_mv"
echo "vsense_70c_mv = $&vsense_70c_mv"

* output resistance at 30 C
* Two temperature sweeps in 0.5 C steps with 1 nA drawn and given, because a sweep of the
* current, and 1 C steps, started from or met operating points that fell back at ss_cold.
let fine_30 = 60
let fine_corner = 2*$temp_index
set fine_30_index = "$&fine_30"
set fine_corner_index = "$&fine_corner"
alter IRS dc = -1n
dc temp 0 70 0.5
let low_30 = v(vsense)[$fine_30_index]
let low_corner = v(vsense)[$fine_corner_index]
set low_30_value = "$&low_30"
set low_corner_value = "$&low_corner"
alter IRS dc = 1n
dc temp 0 70 0.5
let rs_ohm = (v(vsense)[$fine_30_index] - $low_30_value)/2e-9
echo "rs_ohm = $&rs_ohm"
let sweep_error_uv = 1e6*((v(vsense)[$fine_corner_index] + $low_corner_value)/2 - $vsense_op)
if abs(sweep_error_uv) > 20
  echo "Error: the output resistance sweeps miss the operating point by $&sweep_error_uv uV"
end
alter IRS dc = 0

* time constant and gain of the divider node
ac lin 1 10 10
let y = 1/v(x1.vg)
let g_vg = real(y)
let c_vg = imag(y)/(2*pi*10)
let tau_ms = 1e3*c_vg/g_vg
let c_vg_pf = 1e12*c_vg
let g_vg_ns = 1e9*g_vg
let gain_vg = abs(v(vsense)/v(x1.vg))
set tau_value = "$&tau_ms"
set gain_value = "$&gain_vg"
echo "c_vg_pf = $&c_vg_pf"
echo "g_vg_ns = $&g_vg_ns"
echo "tau_ms = $&tau_ms"
echo "gain_vg = $&gain_vg"

* balance error per pA of well leakage and per % of the lower capacitor's gate current
let balance_mv_per_pa = -1e-9/g_vg
let balance_mv_per_pct = -1e-11*$lower_gate_pa/g_vg
echo "balance_mv_per_pa = $&balance_mv_per_pa"
echo "balance_mv_per_pct = $&balance_mv_per_pct"

* check the operating point
* A fallback to a transient operating point leaves VG off balance by millivolts, with no
* error. The shift for 10 pA must then disagree with the small-signal conductance.
let shift_ratio = $shift_10pa_mv/(10*balance_mv_per_pa)
echo "shift_ratio = $&shift_ratio"
if abs(shift_ratio - 1) > 0.25
  echo "Error: the operating point of VG is not leakage-balanced (shift ratio $&shift_ratio)"
end

* supply sensitivity
dc VDD 0.75 0.85 0.05
let dvsense_dvdd = (v(vsense)[2] - v(vsense)[0])/0.1
echo "dvsense_dvdd = $&dvsense_dvdd"
let supply_index = floor(($vdd_value - 0.75)/0.05 + 0.5)
set supply_point = "$&supply_index"
let sweep_error_uv = 1e6*(v(vsense)[$supply_point] - $vsense_op)
if abs(sweep_error_uv) > 20
  echo "Error: the supply sweep misses the operating point by $&sweep_error_uv uV"
end

* preset tap
alter VPRESET dc = $vdd_value
op
let preset_error_mv = 1e3*v(x1.mid) - 1e3*$vg_bal
let tap_offset_mv = 1e3*(v(x1.mid) - (v(vdd) + v(x1.vlo))/2)
let preset_gap_mv = 1e3*(v(x1.vg) - v(x1.mid))
echo "preset_error_mv = $&preset_error_mv"
echo "tap_offset_mv = $&tap_offset_mv"
if abs(preset_gap_mv) > 0.02
  echo "Error: VG is not at the preset tap while PRESET is high ($&preset_gap_mv mV)"
end
set tap_value = "$&v(x1.mid)"
alter VPRESET dc = 0

* VG 100 us after PRESET falls, release step included
* VLO moves by a few mV when the bias boost ends, and VG follows it by half within tens of us,
* so the error is read once VLO has settled.
alter @VPRESET[pwl] = [ 0 $vdd_value 20u $vdd_value 20.02u 0 ]
option method=gear
tran 50n 120u
let vg_release = v(x1.vg)[length(v(x1.vg)) - 1]
let release_error_mv = 1e3*vg_release - 1e3*$vg_bal
let release_step_mv = 1e3*(vg_release - v(x1.vg)[0])
echo "release_error_mv = $&release_error_mv"
echo "release_step_mv = $&release_step_mv"
if abs(1e3*(v(x1.vg)[0] - $tap_value)) > 0.02
  echo "Error: VG is not at the preset tap when the release starts"
end

* predicted VSENSE error at 1 ms
* The power-up bench releases PRESET 50 us after a 100 us ramp reaches 95 %, at 145 us, and the
* error above is read 100 us later.
let settle_time = 1e-3 - 245e-6
let predicted_error_uv = abs(1e3*release_error_mv*$gain_value*exp(-settle_time/($tau_value*1e-3)))
let predicted_error_c = 1e-3*predicted_error_uv/abs($slope_value)
echo "predicted_error_uv = $&predicted_error_uv"
echo "predicted_error_c = $&predicted_error_c"
.endc
.end

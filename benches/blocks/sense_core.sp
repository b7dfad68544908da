* sensing core bench
.include cells/sense_core.spice
* KLU, because the default solver misses some of these operating points at reltol 1e-6, and
* ngspice then silently keeps an unsettled transient one for the floating VG node
.options gmin=1e-14 reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 klu

VDD vdd 0 {vdd}
VPRESET preset 0 dc 0
X1 vdd 0 preset vsense sense_core
IRS 0 vsense dc 0 ac 0
ITAU 0 x1.vg dc 0 ac 1
.nodeset v(x1.vg)={0.45*vdd}

.control
set num_threads=1

* balance point at the corner temperature
op
let vg_mv = 1e3*v(x1.vg)
set vg_bal = "$&v(x1.vg)"
set vdd_value = "$&v(vdd)"
let vsense_corner_mv = 1e3*v(vsense)
let current_corner_na = -1e9*i(vdd)
echo "vg_mv = $&vg_mv"
echo "vsense_corner_mv = $&vsense_corner_mv"
echo "current_corner_na = $&current_corner_na"

* temperature sweep
* The sweeps run at reltol 1e-5, because at 1e-6 some of their points still fall back
* to a transient operating point, which leaves VG unsettled.
option reltol=1e-5
dc temp 0 70 1
let vsense_mv = 1e3*v(vsense)[37]
let slope_mv_per_c = 1e3*(v(vsense)[45] - v(vsense)[30])/15
let current_na = -1e9*i(vdd)[37]
let vsense_0c_mv = 1e3*v(vsense)[0]
let vsense_70c_mv = 1e3*v(vsense)[70]
echo "vsense_mv = $&vsense_mv"
echo "slope_mv_per_c = $&slope_mv_per_c"
echo "current_na = $&current_na"
echo "vsense_0c_mv = $&vsense_0c_mv"
echo "vsense_70c_mv = $&vsense_70c_mv"

* output resistance at 30 C
dc IRS -1n 1n 1n temp 0 30 1
let rs_ohm = (v(vsense)[92] - v(vsense)[90])/2e-9
echo "rs_ohm = $&rs_ohm"

option reltol=1e-6

* small-signal time constant of VG
ac lin 1 10 10
let y = 1/v(x1.vg)
let g_vg = real(y)
let c_vg = imag(y)/(2*pi*10)
let tau_ms = 1e3*c_vg/g_vg
let c_vg_pf = 1e12*c_vg
let g_vg_ns = 1e9*g_vg
echo "c_vg_pf = $&c_vg_pf"
echo "g_vg_ns = $&g_vg_ns"
echo "tau_ms = $&tau_ms"
let gain_vg = abs(v(vsense)/v(x1.vg))
echo "gain_vg = $&gain_vg"

* supply sensitivity
option reltol=1e-5
dc VDD 0.75 0.85 0.05
let dvsense_dvdd = (v(vsense)[2] - v(vsense)[0])/0.1
echo "dvsense_dvdd = $&dvsense_dvdd"

option reltol=1e-6

* preset tap
alter VPRESET dc = $vdd_value
op
let preset_error_mv = 1e3*(v(x1.tap) - $vg_bal)
echo "preset_error_mv = $&preset_error_mv"
alter VPRESET dc = 0

* VG just after PRESET falls, switch step included
alter @VPRESET[pwl] = [ 0 $vdd_value 20u $vdd_value 20.02u 0 ]
tran 10n 22u
let vg_release = v(x1.vg)[length(v(x1.vg)) - 1]
let release_error_mv = 1e3*(vg_release - $vg_bal)
echo "release_error_mv = $&release_error_mv"
.endc
.end

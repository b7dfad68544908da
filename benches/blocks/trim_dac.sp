* trim DAC bench
.include cells/trim_dac.spice

* supply and bias
VDD vdd 0 {vdd}
VBIASSUPPLY biassupply 0 {vdd}
IBIAS biassupply nbias 20n
XMBIAS nbias nbias 0 0 sg13_lv_nmos w=1u l=4u ng=1

* first-stage load nodes
VS1P s1p 0 0.2
VS1N s1n 0 0.2

* code lines from one swept level
VCODE code 0 0
VHALF halfin 0 {vdd}
RHALF halfin half 10k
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

XDAC vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half s1p s1n nbias trim_dac

.control
set num_threads=1
option reltol=1e-6 abstol=1e-15 vntol=1e-9
* sweep the code with the half cell in S1P, then in S1N
dc vcode 0 31 1
let diff = i(vs1n) - i(vs1p)
let total = -(i(vs1n) + i(vs1p))
alter vhalf dc = 0
dc vcode 0 31 1
let diff_low = dc2.i(vs1n) - dc2.i(vs1p)
setplot dc1
* steps, LSB and span
let steps = diff[1,31] - diff[0,30]
let lsb = (diff[31] - diff[0]) / 31
let step_error = abs(steps - lsb) / lsb
let worst_step = maximum(step_error)
let half_shift = (diff - dc2.diff_low) / lsb
let mean_shift = mean(half_shift)
let span_na = diff[31]
let gm1 = 2.2e-6
let lsb_mv = lsb / gm1 * 1e3
let span_mv = span_na / gm1 * 1e3
let lsb_na = lsb * 1e9
let total_na = mean(total) * 1e9
let diff0_na = diff[0] * 1e9
let diff31_na = diff[31] * 1e9
let unit_na = lsb_na / 2
echo "unit_na = $&unit_na"
echo "lsb_na = $&lsb_na"
echo "diff_code0_na = $&diff0_na"
echo "diff_code31_na = $&diff31_na"
echo "step_error_max_lsb = $&worst_step"
echo "half_shift_lsb = $&mean_shift"
echo "total_current_na = $&total_na"
let driver_na = -mean(i(vdd)) * 1e9
echo "driver_leakage_na = $&driver_na"
echo "lsb_mv_at_2u2 = $&lsb_mv"
echo "span_mv_at_2u2 = $&span_mv"
.endc
.end

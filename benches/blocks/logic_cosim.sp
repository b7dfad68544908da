* calibration logic co-simulation bench
.include cells/comparator.spice

* line driver
.subckt line_driver VDD VSS IN OUT
XMP1 MID IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; first stage, light load
XMN1 MID IN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit
XMP2 OUT MID VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ; drives a few tens of fF in tens of ns
XMN2 OUT MID VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum L leaks least in this kit
CWMID MID VSS 0.5f
.ends line_driver

* supply
VDD vdd 0 {vdd}

* 32.768 kHz clock and reset with 20 ns edges through a source resistance
VCLK clks 0 pulse(0 {vdd} 10u 20n 20n 15.2388u 30.5176u)
RCLK clks clk 1k
VRST rsts 0 pwl(0 0 50u 0 50.02u {vdd} 1000u {vdd} 1000.02u 0 1050u 0 1050.02u {vdd})
RRST rsts rst_n 1k

* comparator inputs, +1 mV for the first run and -1 mV after the second reset
VCM cm 0 0.2
VDIF dif 0 pwl(0 1m 980u 1m 981u -1m)
EINP inps cm dif 0 0.5
EINN inns cm dif 0 -0.5
RINP inps inp 100k
RINN inns inn 100k
CINP inp 0 50f
CINN inn 0 50f
XCMP vdd 0 inp inn strobe eq cmp comparator

* logic
AIN [clk rst_n cmp] [clk_d rst_n_d cmp_d] to_logic
* Give the bridge one threshold. A band between two thresholds reads as unknown, and
* Icarus counts 0 to X and X to 1 as two rising edges of the clock.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
ALOGIC [clk_d rst_n_d cmp_d] [preset_d cal_d eq_d strobe_d therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d therm24_d therm23_d therm22_d therm21_d therm20_d therm19_d therm18_d therm17_d therm16_d therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d half_d done_d] null calibration_logic
.model calibration_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/postherm_cal.vvp"]
AOUT [preset_d cal_d eq_d strobe_d therm30_d therm29_d therm28_d therm27_d therm26_d therm25_d therm24_d therm23_d therm22_d therm21_d therm20_d therm19_d therm18_d therm17_d therm16_d therm15_d therm14_d therm13_d therm12_d therm11_d therm10_d therm9_d therm8_d therm7_d therm6_d therm5_d therm4_d therm3_d therm2_d therm1_d therm0_d half_d done_d]
+ [preset_l cal_l eq_l strobe_l therm30_l therm29_l therm28_l therm27_l therm26_l therm25_l therm24_l therm23_l therm22_l therm21_l therm20_l therm19_l therm18_l therm17_l therm16_l therm15_l therm14_l therm13_l therm12_l therm11_l therm10_l therm9_l therm8_l therm7_l therm6_l therm5_l therm4_l therm3_l therm2_l therm1_l therm0_l half_l done_l] to_lines
.model to_lines dac_bridge(out_low=0 out_high={vdd} t_rise=20n t_fall=20n)

* drivers
XDRV_PRESET vdd 0 preset_l preset line_driver
XDRV_CAL vdd 0 cal_l cal line_driver
XDRV_EQ vdd 0 eq_l eq line_driver
XDRV_STROBE vdd 0 strobe_l strobe line_driver
XDRV_HALF vdd 0 half_l half line_driver
XDRV_DONE vdd 0 done_l done line_driver
XDRV_THERM0 vdd 0 therm0_l therm0 line_driver
XDRV_THERM1 vdd 0 therm1_l therm1 line_driver
XDRV_THERM2 vdd 0 therm2_l therm2 line_driver
XDRV_THERM3 vdd 0 therm3_l therm3 line_driver
XDRV_THERM4 vdd 0 therm4_l therm4 line_driver
XDRV_THERM5 vdd 0 therm5_l therm5 line_driver
XDRV_THERM6 vdd 0 therm6_l therm6 line_driver
XDRV_THERM7 vdd 0 therm7_l therm7 line_driver
XDRV_THERM8 vdd 0 therm8_l therm8 line_driver
XDRV_THERM9 vdd 0 therm9_l therm9 line_driver
XDRV_THERM10 vdd 0 therm10_l therm10 line_driver
XDRV_THERM11 vdd 0 therm11_l therm11 line_driver
XDRV_THERM12 vdd 0 therm12_l therm12 line_driver
XDRV_THERM13 vdd 0 therm13_l therm13 line_driver
XDRV_THERM14 vdd 0 therm14_l therm14 line_driver
XDRV_THERM15 vdd 0 therm15_l therm15 line_driver
XDRV_THERM16 vdd 0 therm16_l therm16 line_driver
XDRV_THERM17 vdd 0 therm17_l therm17 line_driver
XDRV_THERM18 vdd 0 therm18_l therm18 line_driver
XDRV_THERM19 vdd 0 therm19_l therm19 line_driver
XDRV_THERM20 vdd 0 therm20_l therm20 line_driver
XDRV_THERM21 vdd 0 therm21_l therm21 line_driver
XDRV_THERM22 vdd 0 therm22_l therm22 line_driver
XDRV_THERM23 vdd 0 therm23_l therm23 line_driver
XDRV_THERM24 vdd 0 therm24_l therm24 line_driver
XDRV_THERM25 vdd 0 therm25_l therm25 line_driver
XDRV_THERM26 vdd 0 therm26_l therm26 line_driver
XDRV_THERM27 vdd 0 therm27_l therm27 line_driver
XDRV_THERM28 vdd 0 therm28_l therm28 line_driver
XDRV_THERM29 vdd 0 therm29_l therm29 line_driver
XDRV_THERM30 vdd 0 therm30_l therm30 line_driver

* driven loads
CL_PRESET preset 0 20f
CL_CAL cal 0 20f
CL_HALF half 0 20f
CL_DONE done 0 20f
CL_THERM0 therm0 0 20f
CL_THERM1 therm1 0 20f
CL_THERM2 therm2 0 20f
CL_THERM3 therm3 0 20f
CL_THERM4 therm4 0 20f
CL_THERM5 therm5 0 20f
CL_THERM6 therm6 0 20f
CL_THERM7 therm7 0 20f
CL_THERM8 therm8 0 20f
CL_THERM9 therm9 0 20f
CL_THERM10 therm10 0 20f
CL_THERM11 therm11 0 20f
CL_THERM12 therm12 0 20f
CL_THERM13 therm13 0 20f
CL_THERM14 therm14 0 20f
CL_THERM15 therm15 0 20f
CL_THERM16 therm16 0 20f
CL_THERM17 therm17 0 20f
CL_THERM18 therm18 0 20f
CL_THERM19 therm19 0 20f
CL_THERM20 therm20 0 20f
CL_THERM21 therm21 0 20f
CL_THERM22 therm22 0 20f
CL_THERM23 therm23 0 20f
CL_THERM24 therm24 0 20f
CL_THERM25 therm25 0 20f
CL_THERM26 therm26 0 20f
CL_THERM27 therm27 0 20f
CL_THERM28 therm28 0 20f
CL_THERM29 therm29 0 20f
CL_THERM30 therm30 0 20f
CL_EQ eq 0 40f
CL_STROBE strobe 0 5f

* levels about mid-supply for timing
BCLKMID clk_mid 0 V = v(clk) - v(vdd) / 2
BPRESETMID preset_mid 0 V = v(preset) - v(vdd) / 2
BCALMID cal_mid 0 V = v(cal) - v(vdd) / 2
BEQMID eq_mid 0 V = v(eq) - v(vdd) / 2
BSTROBEMID strobe_mid 0 V = v(strobe) - v(vdd) / 2
BDONEMID done_mid 0 V = v(done) - v(vdd) / 2
BCMPMID cmp_mid 0 V = v(cmp) - v(vdd) / 2
BCODE code 0 V = ((v(therm0) > v(vdd) / 2 ? 1 : 0) + (v(therm1) > v(vdd) / 2 ? 1 : 0) + (v(therm2) > v(vdd) / 2 ? 1 : 0) + (v(therm3) > v(vdd) / 2 ? 1 : 0) + (v(therm4) > v(vdd) / 2 ? 1 : 0) + (v(therm5) > v(vdd) / 2 ? 1 : 0) + (v(therm6) > v(vdd) / 2 ? 1 : 0) + (v(therm7) > v(vdd) / 2 ? 1 : 0) + (v(therm8) > v(vdd) / 2 ? 1 : 0) + (v(therm9) > v(vdd) / 2 ? 1 : 0) + (v(therm10) > v(vdd) / 2 ? 1 : 0) + (v(therm11) > v(vdd) / 2 ? 1 : 0) + (v(therm12) > v(vdd) / 2 ? 1 : 0) + (v(therm13) > v(vdd) / 2 ? 1 : 0) + (v(therm14) > v(vdd) / 2 ? 1 : 0) + (v(therm15) > v(vdd) / 2 ? 1 : 0) + (v(therm16) > v(vdd) / 2 ? 1 : 0) + (v(therm17) > v(vdd) / 2 ? 1 : 0) + (v(therm18) > v(vdd) / 2 ? 1 : 0) + (v(therm19) > v(vdd) / 2 ? 1 : 0) + (v(therm20) > v(vdd) / 2 ? 1 : 0) + (v(therm21) > v(vdd) / 2 ? 1 : 0) + (v(therm22) > v(vdd) / 2 ? 1 : 0) + (v(therm23) > v(vdd) / 2 ? 1 : 0) + (v(therm24) > v(vdd) / 2 ? 1 : 0) + (v(therm25) > v(vdd) / 2 ? 1 : 0) + (v(therm26) > v(vdd) / 2 ? 1 : 0) + (v(therm27) > v(vdd) / 2 ? 1 : 0) + (v(therm28) > v(vdd) / 2 ? 1 : 0) + (v(therm29) > v(vdd) / 2 ? 1 : 0) + (v(therm30) > v(vdd) / 2 ? 1 : 0))

.control
set num_threads=1
option method=gear reltol=1e-4
save clk_mid preset_mid cal_mid eq_mid strobe_mid done_mid cmp_mid code half
tran 100n 2000u

* final codes of the two runs
meas tran code_first find v(code) at=970u
meas tran code_second find v(code) at=1990u
meas tran half_cal find v(half) at=500u
meas tran half_run find v(half) at=970u

* first run: edges against the clock
meas tran t_release when v(clk_mid)=0 rise=3
meas tran t_preset_fall when v(preset_mid)=0 fall=1
meas tran t_cal_fall when v(cal_mid)=0 fall=1
meas tran t_done_rise when v(done_mid)=0 rise=1
meas tran t_eq1_rise when v(eq_mid)=0 rise=1
meas tran t_eq1_fall when v(eq_mid)=0 fall=1
meas tran t_strobe1_rise when v(strobe_mid)=0 rise=1
meas tran t_strobe1_fall when v(strobe_mid)=0 fall=1
meas tran t_eq2_rise when v(eq_mid)=0 rise=2
meas tran t_strobe5_fall when v(strobe_mid)=0 fall=5
meas tran t_strobe6_rise when v(strobe_mid)=0 rise=6
meas tran t_eq6_rise when v(eq_mid)=0 rise=6
meas tran cmp_at_capture1 find v(cmp_mid) when v(strobe_mid)=0 fall=1
meas tran cmp_at_capture5 find v(cmp_mid) when v(strobe_mid)=0 fall=5
meas tran cmp_at_capture10 find v(cmp_mid) when v(strobe_mid)=0 fall=10
meas tran t_cal_fall2 when v(cal_mid)=0 fall=2
meas tran t_done_rise2 when v(done_mid)=0 rise=2

* timing in clock periods
let period = 30.5176u
let settle_periods = (t_eq1_rise - t_preset_fall) / period
let eq_periods = (t_eq1_fall - t_eq1_rise) / period
let integrate_periods = (t_strobe1_rise - t_eq1_fall) / period
let strobe_periods = (t_strobe1_fall - t_strobe1_rise) / period
let capture_to_eq_ns = (t_eq2_rise - t_strobe1_fall) * 1e9
let bit_periods = (t_eq2_rise - t_eq1_rise) / period
let cal_after_capture_ns = (t_cal_fall - t_strobe5_fall) * 1e9
let done_periods = (t_done_rise - t_cal_fall) / period
let done_periods2 = (t_done_rise2 - t_cal_fall2) / period
let preset_after_release_us = (t_preset_fall - 50u) * 1e6
let rail = 0.4 * 0.75
let failures = 0
if abs(code_first - 0) > 0.1
  let failures = failures + 1
end
if abs(code_second - 31) > 0.1
  let failures = failures + 1
end
if half_cal > 0.1 or half_run < 0.7
  let failures = failures + 1
end
if abs(settle_periods - 2) > 0.01
  let failures = failures + 1
end
if abs(eq_periods - 0.5) > 0.01
  let failures = failures + 1
end
if abs(integrate_periods - 2) > 0.01
  let failures = failures + 1
end
if abs(strobe_periods - 0.5) > 0.01
  let failures = failures + 1
end
if abs(bit_periods - 3) > 0.01
  let failures = failures + 1
end
if abs(capture_to_eq_ns) > 200
  let failures = failures + 1
end
if abs(cal_after_capture_ns) > 200
  let failures = failures + 1
end
if abs(done_periods - 10) > 0.01 or abs(done_periods2 - 10) > 0.01
  let failures = failures + 1
end
if t_strobe6_rise < t_release or t_strobe6_rise < 1000u
  let failures = failures + 1
end
if t_eq6_rise < 1000u
  let failures = failures + 1
end
if abs(cmp_at_capture1) < rail or abs(cmp_at_capture5) < rail or abs(cmp_at_capture10) < rail
  let failures = failures + 1
end
echo "code_first = $&code_first"
echo "code_second = $&code_second"
echo "preset_after_release_us = $&preset_after_release_us"
echo "settle_periods = $&settle_periods"
echo "eq_periods = $&eq_periods"
echo "integrate_periods = $&integrate_periods"
echo "strobe_periods = $&strobe_periods"
echo "capture_to_next_eq_ns = $&capture_to_eq_ns"
echo "bit_periods = $&bit_periods"
echo "cal_fall_after_last_capture_ns = $&cal_after_capture_ns"
echo "done_periods = $&done_periods"
echo "done_periods_second = $&done_periods2"
echo "failures = $&failures"
.endc
.end

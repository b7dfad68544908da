* trim DAC span in run mode
.include cells/bias.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/feedback.spice
.include cells/trim_dac.spice

.param vref=0.1875
* Probes of the DAC's inner devices run on the schematic alone (probes=1). An extracted DAC has
* its devices renumbered, so a row on it sets probes=0 and keeps the nets' probes.
.param probes=1
VPROBES probes 0 {probes}
.option reltol=1e-5 vntol=1e-9 abstol=1e-12 itl1=500 pivrel=1e-2 gmin=1e-14
* Start Newton with the outputs at VREF; a cold start can land on a false state.
.nodeset v(outp)={vref} v(outn)={vref}

* supply, reference and the channel input held at VREF through the core's output resistance
VDD vdd 0 {vdd}
VREF vref 0 {vref}
XRS vref vinp 0 rhigh w=0.5e-6 l=79e-6 b=0

* bias, amplifier and feedback in run mode
Xbias vdd 0 0 pbias nbias bias
Xota vdd 0 vxn vxp outp outn cmfb pbias nbias s1p s1n ota
Xcmfb vdd 0 outp outn vref cmfb pbias cmfb
Xfeedback vinp vref vxp vxn outp outn 0 feedback
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6

* code lines from one swept level, through the line drivers' output resistance
VCODE code 0 16
BT0 t0s 0 V = v(code) > 0.5 ? {vdd} : 0
BT1 t1s 0 V = v(code) > 1.5 ? {vdd} : 0
BT2 t2s 0 V = v(code) > 2.5 ? {vdd} : 0
BT3 t3s 0 V = v(code) > 3.5 ? {vdd} : 0
BT4 t4s 0 V = v(code) > 4.5 ? {vdd} : 0
BT5 t5s 0 V = v(code) > 5.5 ? {vdd} : 0
BT6 t6s 0 V = v(code) > 6.5 ? {vdd} : 0
BT7 t7s 0 V = v(code) > 7.5 ? {vdd} : 0
BT8 t8s 0 V = v(code) > 8.5 ? {vdd} : 0
BT9 t9s 0 V = v(code) > 9.5 ? {vdd} : 0
BT10 t10s 0 V = v(code) > 10.5 ? {vdd} : 0
BT11 t11s 0 V = v(code) > 11.5 ? {vdd} : 0
BT12 t12s 0 V = v(code) > 12.5 ? {vdd} : 0
BT13 t13s 0 V = v(code) > 13.5 ? {vdd} : 0
BT14 t14s 0 V = v(code) > 14.5 ? {vdd} : 0
BT15 t15s 0 V = v(code) > 15.5 ? {vdd} : 0
BT16 t16s 0 V = v(code) > 16.5 ? {vdd} : 0
BT17 t17s 0 V = v(code) > 17.5 ? {vdd} : 0
BT18 t18s 0 V = v(code) > 18.5 ? {vdd} : 0
BT19 t19s 0 V = v(code) > 19.5 ? {vdd} : 0
BT20 t20s 0 V = v(code) > 20.5 ? {vdd} : 0
BT21 t21s 0 V = v(code) > 21.5 ? {vdd} : 0
BT22 t22s 0 V = v(code) > 22.5 ? {vdd} : 0
BT23 t23s 0 V = v(code) > 23.5 ? {vdd} : 0
BT24 t24s 0 V = v(code) > 24.5 ? {vdd} : 0
BT25 t25s 0 V = v(code) > 25.5 ? {vdd} : 0
BT26 t26s 0 V = v(code) > 26.5 ? {vdd} : 0
BT27 t27s 0 V = v(code) > 27.5 ? {vdd} : 0
BT28 t28s 0 V = v(code) > 28.5 ? {vdd} : 0
BT29 t29s 0 V = v(code) > 29.5 ? {vdd} : 0
BT30 t30s 0 V = v(code) > 30.5 ? {vdd} : 0
RT0 t0s t0 10k
RT1 t1s t1 10k
RT2 t2s t2 10k
RT3 t3s t3 10k
RT4 t4s t4 10k
RT5 t5s t5 10k
RT6 t6s t6 10k
RT7 t7s t7 10k
RT8 t8s t8 10k
RT9 t9s t9 10k
RT10 t10s t10 10k
RT11 t11s t11 10k
RT12 t12s t12 10k
RT13 t13s t13 10k
RT14 t14s t14 10k
RT15 t15s t15 10k
RT16 t16s t16 10k
RT17 t17s t17 10k
RT18 t18s t18 10k
RT19 t19s t19 10k
RT20 t20s t20 10k
RT21 t21s t21 10k
RT22 t22s t22 10k
RT23 t23s t23 10k
RT24 t24s t24 10k
RT25 t25s t25 10k
RT26 t26s t26 10k
RT27 t27s t27 10k
RT28 t28s t28 10k
RT29 t29s t29 10k
RT30 t30s t30 10k
VHALF halfs 0 {vdd}
RHALF halfs half 10k

Xdac vdd 0 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 half s1p s1n nbias trim_dac

.control
set num_threads=1

* operating point at mid-scale
op
let vocm = ((v(outp) + v(outn))/2 - v(vref))*1e3
let follower = @n.xbias.xmps.nsg13_lv_pmos[ids]*1e9
* The kit's resistor and MOS models can leave Newton at a state that breaks KCL, with no
* error raised. Such a state shows as an output common mode far from VREF or as an idle
* follower in the bias, so refuse the run there.
if abs(vocm) > 60
  echo "Error: false operating point, output common mode $&vocm mV from VREF"
  quit
end
if follower < 0.1
  echo "Error: false operating point, bias follower at $&follower nA"
  quit
end

let sat_nbias_diode_mv = (@n.xbias.xmn1.nsg13_lv_nmos[vds] - @n.xbias.xmn1.nsg13_lv_nmos[vdss])*1e3
echo "sat_nbias_diode_mv = $&sat_nbias_diode_mv"
let split_mv = (v(vdd) - v(xdac.split))*1e3
echo "split_below_vdd_mv = $&split_mv"

if v(probes) > 0.5
  * VDS - VDSsat, worst unit cell
  * The foot, the half cell's upper unit and the lower three of the reference stack run below
  * saturation by design and are not listed.
  let worst = 1
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
    let margin = @n.xdac.xmu{$cell}.nsg13_lv_pmos[vds] - @n.xdac.xmu{$cell}.nsg13_lv_pmos[vdss]
    if margin < worst
      let worst = margin
    end
  end
  let sat_dac_unit_mv = worst*1e3
  let sat_dac_half_mv = (@n.xdac.xmh0.nsg13_lv_pmos[vds] - @n.xdac.xmh0.nsg13_lv_pmos[vdss])*1e3
  let sat_dac_reference_mv = (@n.xdac.xmr0.nsg13_lv_nmos[vds] - @n.xdac.xmr0.nsg13_lv_nmos[vdss])*1e3
  let sat_dac_diode_mv = (@n.xdac.xmpd.nsg13_lv_pmos[vds] - @n.xdac.xmpd.nsg13_lv_pmos[vdss])*1e3
  let dac_total_na = (@n.xdac.xmfoot.nsg13_lv_pmos[ids] + @n.xdac.xmft0.nsg13_lv_pmos[ids])*1e9
  let reference_na = @n.xdac.xmpd.nsg13_lv_pmos[ids]*1e9
  let unit_s1n_over_s1p_pct = 100*(@n.xdac.xmu0.nsg13_lv_pmos[ids]/@n.xdac.xmu30.nsg13_lv_pmos[ids] - 1)
  echo "sat_dac_unit_mv = $&sat_dac_unit_mv"
  echo "sat_dac_half_mv = $&sat_dac_half_mv"
  echo "sat_dac_reference_mv = $&sat_dac_reference_mv"
  echo "sat_dac_diode_mv = $&sat_dac_diode_mv"
  echo "dac_total_na = $&dac_total_na"
  echo "reference_na = $&reference_na"
  echo "unit_s1n_over_s1p_pct = $&unit_s1n_over_s1p_pct"
end

* code sweep with the half cell in S1P, as in run mode, then in S1N
dc vcode 0 31 1
let vod = v(outp) - v(outn)
alter vhalf dc = 0
dc vcode 0 31 1
let vod = v(outp) - v(outn)
setplot dc1

* span and LSB referred to the amplifier input, by the noise gain of five
let lsb = (vod[31] - vod[0]) / 31
let steps = vod[1,31] - vod[0,30]
let step_error_max_lsb = maximum(abs(steps - lsb) / abs(lsb))
let half_shift_lsb = mean((vod - dc2.vod) / lsb)
* A sweep that starts on a false state shows as a step far from the LSB.
let worst_low = maximum(abs(dc2.vod[1,31] - dc2.vod[0,30] - lsb) / abs(lsb))
if step_error_max_lsb > 0.5 or worst_low > 0.5
  echo "Error: false operating point in a code sweep, a step of $&step_error_max_lsb LSB"
  quit
end
let span_mv = abs(vod[0]) / 5 * 1e3
if abs(vod[31]) < abs(vod[0])
  let span_mv = abs(vod[31]) / 5 * 1e3
end
let lsb_mv = abs(lsb) / 5 * 1e3
let code0_mv = vod[0] / 5 * 1e3
let code31_mv = vod[31] / 5 * 1e3
echo "span_mv = $&span_mv"
echo "lsb_mv = $&lsb_mv"
echo "code0_mv = $&code0_mv"
echo "code31_mv = $&code31_mv"
echo "step_error_max_lsb = $&step_error_max_lsb"
echo "half_shift_lsb = $&half_shift_lsb"
.endc
.end

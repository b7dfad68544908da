* amplifier loop bench
* post: stability

.include cells/bias.spice
.include cells/ota.spice
.include cells/cmfb.spice
.include cells/feedback.spice
.include cells/trim_dac.spice

.param vref=0.1875 single=0 probes=1
* Inner-device probes name the schematic's devices, which an extracted block renumbers,
* so a run on drawn blocks sets probes=0 and skips them.
.csparam probes={probes}
.option reltol=1e-5 vntol=1e-9 abstol=1e-12 itl1=500 pivrel=1e-2 gmin=1e-14
* Start Newton with the outputs at VREF; a cold start can land on a false state.
.nodeset v(outp)={vref} v(outn)={vref}

* single-segment feedback network
.subckt feedback_single VINP VREF VXP VXN FBP FBN VSS
XR1P VINP VXP 0 rhigh w=0.5e-6 l=395e-6 b=7
XR1N VREF VXN 0 rhigh w=0.5e-6 l=395e-6 b=7
XR2P VXP FBP 0 rhigh w=0.5e-6 l=790e-6 b=15
XR2N VXN FBN 0 rhigh w=0.5e-6 l=790e-6 b=15
XCFP VXP FBP cap_cmim w=14.1e-6 l=14.1e-6
XCFN VXN FBN cap_cmim w=14.1e-6 l=14.1e-6
.ends feedback_single

* supplies and reference
VDD vdd 0 {vdd}
VREF vref 0 {vref}
VD vin vref 0

* sensing core source impedance, about 250 kOhm
XRS vin vinp 0 rhigh w=0.5e-6 l=79e-6 b=0

* bias in run mode
Xbias vdd 0 0 pbias nbias bias

* trim DAC at mid-scale, half cell in S1P as in run mode
Xdac vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd s1p s1n nbias trim_dac

* gate current monitors
VGP inp inp_o 0
VGN inn inn_o 0

* amplifier
XOTA vdd 0 inp_o inn_o oa_p oa_n cmfb pbias nbias s1p s1n ota
* Break both loops at the amplifier outputs with zero-valued probes, so the
* operating point is untouched; voltage and current injection are combined.
VZP outp oa_p DC 0 AC 0
VZN outn oa_n DC 0 AC 0
IZP 0 outp DC 0 AC 0
IZN 0 outn DC 0 AC 0

* common-mode feedback
XCM vdd 0 outp outn vref cmfb pbias cmfb

* feedback network, eight segments or one
.if (single == 1)
XFB vinp vref inn inp outp outn 0 feedback_single
.else
XFB vinp vref inn inp outp outn 0 feedback
.endif

* sampling capacitors
XCLP outp 0 cap_cmim w=36.5e-6 l=36.5e-6
XCLN outn 0 cap_cmim w=36.5e-6 l=36.5e-6

.control
set num_threads=1

* operating point
op
let supply = -i(VDD)*1e9
let vocm = ((v(outp)+v(outn))/2 - v(vref))*1e3
let tail_vsd = (v(vdd)-v(xota.tail))*1e3
let pair_vsg = (v(xota.tail)-(v(inp)+v(inn))/2)*1e3
let pair_vsd = (v(xota.tail)-(v(s1p)+v(s1n))/2)*1e3
let stage1 = (v(s1p)+v(s1n))/2*1e3
let gate_p = -i(VGP)*1e12
let gate_n = -i(VGN)*1e12
let gate_diff = abs(gate_p-gate_n)
echo "supply_na = $&supply"
echo "vocm_minus_vref_mv = $&vocm"
echo "tail_vsd_mv = $&tail_vsd"
echo "pair_vsg_mv = $&pair_vsg"
echo "pair_vsd_mv = $&pair_vsd"
echo "s1_dc_mv = $&stage1"
echo "gate_current_pa = $&gate_p $&gate_n"
echo "gate_current_diff_pa = $&gate_diff"
if probes > 0.5
  let gm1 = @n.xota.xm1p.nsg13_lv_pmos[gm]*1e6
  let gm2 = @n.xota.xm5p.nsg13_lv_nmos[gm]*1e6
  echo "gm1_us = $&gm1"
  echo "gm2_us = $&gm2"
end

* The kit's resistor and MOS models can leave Newton at a state that breaks KCL, with no
* error raised. Such a state shows as an output common mode far from VREF or as an idle
* follower in the bias, so refuse the run there.
let follower = @n.xbias.xmps.nsg13_lv_pmos[ids]*1e9
if abs(vocm) > 60
  echo "Error: false operating point, output common mode $&vocm mV from VREF"
  quit
end
if follower < 0.1
  echo "Error: false operating point, bias follower at $&follower nA"
  quit
end

* VDS - VDSsat, the worse of each pair
* The bias boost is off in run mode, and the trim_dac bench reports the DAC.
if probes > 0.5
  let sat_ota_tail_mv = (@n.xota.xmt.nsg13_lv_pmos[vds] - @n.xota.xmt.nsg13_lv_pmos[vdss])*1e3
  echo "sat_ota_tail_mv = $&sat_ota_tail_mv"
  let first = (@n.xota.xm1p.nsg13_lv_pmos[vds] - @n.xota.xm1p.nsg13_lv_pmos[vdss])*1e3
  let second = (@n.xota.xm1n.nsg13_lv_pmos[vds] - @n.xota.xm1n.nsg13_lv_pmos[vdss])*1e3
  let sat_ota_pair_mv = (first + second - abs(first - second))/2
  echo "sat_ota_pair_mv = $&sat_ota_pair_mv"
  let first = (@n.xota.xm3p.nsg13_lv_nmos[vds] - @n.xota.xm3p.nsg13_lv_nmos[vdss])*1e3
  let second = (@n.xota.xm3n.nsg13_lv_nmos[vds] - @n.xota.xm3n.nsg13_lv_nmos[vdss])*1e3
  let sat_ota_load_mv = (first + second - abs(first - second))/2
  let first = (@n.xota.xm3pa.nsg13_lv_nmos[vds] - @n.xota.xm3pa.nsg13_lv_nmos[vdss])*1e3
  let second = (@n.xota.xm3na.nsg13_lv_nmos[vds] - @n.xota.xm3na.nsg13_lv_nmos[vdss])*1e3
  let sat_ota_half_load_mv = (first + second - abs(first - second))/2
  echo "sat_ota_half_load_mv = $&sat_ota_half_load_mv"
  echo "sat_ota_load_mv = $&sat_ota_load_mv"
  let first = (@n.xota.xm4p.nsg13_lv_nmos[vds] - @n.xota.xm4p.nsg13_lv_nmos[vdss])*1e3
  let second = (@n.xota.xm4n.nsg13_lv_nmos[vds] - @n.xota.xm4n.nsg13_lv_nmos[vdss])*1e3
  let sat_ota_cm_load_mv = (first + second - abs(first - second))/2
  echo "sat_ota_cm_load_mv = $&sat_ota_cm_load_mv"
  let first = (@n.xota.xm5p.nsg13_lv_nmos[vds] - @n.xota.xm5p.nsg13_lv_nmos[vdss])*1e3
  let second = (@n.xota.xm5n.nsg13_lv_nmos[vds] - @n.xota.xm5n.nsg13_lv_nmos[vdss])*1e3
  let sat_ota_stage2_mv = (first + second - abs(first - second))/2
  echo "sat_ota_stage2_mv = $&sat_ota_stage2_mv"
  let first = (@n.xota.xm6p.nsg13_lv_pmos[vds] - @n.xota.xm6p.nsg13_lv_pmos[vdss])*1e3
  let second = (@n.xota.xm6n.nsg13_lv_pmos[vds] - @n.xota.xm6n.nsg13_lv_pmos[vdss])*1e3
  let sat_ota_stage2_source_mv = (first + second - abs(first - second))/2
  echo "sat_ota_stage2_source_mv = $&sat_ota_stage2_source_mv"
  let sat_cmfb_tail_mv = (@n.xcm.xmt.nsg13_lv_pmos[vds] - @n.xcm.xmt.nsg13_lv_pmos[vdss])*1e3
  echo "sat_cmfb_tail_mv = $&sat_cmfb_tail_mv"
  let first = (@n.xcm.xm1.nsg13_lv_pmos[vds] - @n.xcm.xm1.nsg13_lv_pmos[vdss])*1e3
  let second = (@n.xcm.xm2.nsg13_lv_pmos[vds] - @n.xcm.xm2.nsg13_lv_pmos[vdss])*1e3
  let sat_cmfb_pair_mv = (first + second - abs(first - second))/2
  echo "sat_cmfb_pair_mv = $&sat_cmfb_pair_mv"
  let first = (@n.xcm.xm3.nsg13_lv_nmos[vds] - @n.xcm.xm3.nsg13_lv_nmos[vdss])*1e3
  let second = (@n.xcm.xm4.nsg13_lv_nmos[vds] - @n.xcm.xm4.nsg13_lv_nmos[vdss])*1e3
  let sat_cmfb_diode_mv = (first + second - abs(first - second))/2
  echo "sat_cmfb_diode_mv = $&sat_cmfb_diode_mv"
  let sat_bias_nbias_diode_mv = (@n.xbias.xmn1.nsg13_lv_nmos[vds] - @n.xbias.xmn1.nsg13_lv_nmos[vdss])*1e3
  echo "sat_bias_nbias_diode_mv = $&sat_bias_nbias_diode_mv"
  let sat_bias_pbias_diode_mv = (@n.xbias.xmp2.nsg13_lv_pmos[vds] - @n.xbias.xmp2.nsg13_lv_pmos[vdss])*1e3
  echo "sat_bias_pbias_diode_mv = $&sat_bias_pbias_diode_mv"
  let first = (@n.xbias.xmp1.nsg13_lv_pmos[vds] - @n.xbias.xmp1.nsg13_lv_pmos[vdss])*1e3
  let second = (@n.xbias.xmpf.nsg13_lv_pmos[vds] - @n.xbias.xmpf.nsg13_lv_pmos[vdss])*1e3
  let sat_bias_feed_mv = (first + second - abs(first - second))/2
  echo "sat_bias_feed_mv = $&sat_bias_feed_mv"
  let sat_bias_ptat_pair_mv = (@n.xbias.xmn2a.nsg13_lv_nmos[vds] - @n.xbias.xmn2a.nsg13_lv_nmos[vdss])*1e3
  echo "sat_bias_ptat_pair_mv = $&sat_bias_ptat_pair_mv"
  let sat_bias_follower_mv = (@n.xbias.xmps.nsg13_lv_pmos[vds] - @n.xbias.xmps.nsg13_lv_pmos[vdss])*1e3
  echo "sat_bias_follower_mv = $&sat_bias_follower_mv"
end

* transfer over the input range
dc VD -0.05 0.05 0.001
let vod = v(outp)-v(outn)
let slope = deriv(vod)
meas dc gain_dc find slope at=0
let low_p = vecmin(v(outp))
let low_n = vecmin(v(outn))
let high_p = vecmin(v(vdd)-v(outp))
let high_n = vecmin(v(vdd)-v(outn))
let margin = vecmin(low_p) * 1e3
if low_n*1e3 < margin
  let margin = low_n*1e3
end
if high_p*1e3 < margin
  let margin = high_p*1e3
end
if high_n*1e3 < margin
  let margin = high_n*1e3
end
echo "gain_dc = $&gain_dc"
echo "rail_margin_mv = $&margin"

* differential probes, voltage then current injection
alter @VZP[acmag]=1
alter @VZN[acmag]=-1
ac dec 20 1 100meg
alter @VZP[acmag]=0
alter @VZN[acmag]=0
alter @IZP[acmag]=1
alter @IZN[acmag]=-1
ac dec 20 1 100meg
alter @IZP[acmag]=0
alter @IZN[acmag]=0

* common-mode probes, voltage then current injection
alter @VZP[acmag]=1
alter @VZN[acmag]=1
ac dec 20 1 100meg
alter @VZP[acmag]=0
alter @VZN[acmag]=0
alter @IZP[acmag]=1
alter @IZN[acmag]=1
ac dec 20 1 100meg

* amplifier alone, from its inputs to its outputs with the loads in place
setplot ac1
let ota_gain = abs((v(oa_p)-v(oa_n))/(v(inp)-v(inn)))
let ota_gain_db = db(ota_gain[0])
meas ac ota_ugf_hz when ota_gain=1 fall=1
let ota_ugf_khz = ota_ugf_hz/1e3
echo "ota_gain_db = $&ota_gain_db"
echo "ota_ugf_khz = $&ota_ugf_khz"

* combine injections
let tv_dm = -(ac1.v(oa_p)-ac1.v(oa_n))/(ac1.v(outp)-ac1.v(outn))
let ia_dm = (ac2.i(vzn)-ac2.i(vzp))/2
let ti_dm = -ia_dm/(ia_dm+1)
let t_dm = (tv_dm*ti_dm-1)/(tv_dm+ti_dm+2)
let tv_cm = -(ac3.v(oa_p)+ac3.v(oa_n))/(ac3.v(outp)+ac3.v(outn))
let ia_cm = -(ac4.i(vzn)+ac4.i(vzp))/2
let ti_cm = -ia_cm/(ia_cm+1)
let t_cm = (tv_cm*ti_cm-1)/(tv_cm+ti_cm+2)
let ldm = t_dm
let lcm = t_cm
let cm_loop_gain_db = db(lcm[0])
echo "cm_loop_gain_db = $&cm_loop_gain_db"
set wr_singlescale
set wr_vecnames
wrdata loop.dat ldm lcm
.endc
.end

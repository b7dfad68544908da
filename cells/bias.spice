* ptat bias reference
.subckt bias VDD VSS PRESET PBIAS NBIAS

* preset complement
XMIP PRESETB PRESET VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1   ; long L keeps the off leakage low at 70 C
XMIN PRESETB PRESET VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1   ; long L keeps the off leakage low at 70 C

* reference loop
* NMOS units are 0.5/8 um, four times the current density of a 1/4 um device, so the NBIAS
* diode keeps its VGS above VDSsat at ff_hot.
XMP1 NBIAS PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1   ; unit, feeds the NBIAS diode
XMN1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1   ; unit NBIAS diode
XMP2 PBIAS PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1   ; unit PBIAS diode
XMN2A PBIAS NBIAS RTOP VSS sg13_lv_nmos w=0.5u l=8u ng=1   ; eight units set the PTAT drop across R
XMN2B PBIAS NBIAS RTOP VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMN2C PBIAS NBIAS RTOP VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMN2D PBIAS NBIAS RTOP VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMN2E PBIAS NBIAS RTOP VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMN2F PBIAS NBIAS RTOP VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMN2G PBIAS NBIAS RTOP VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMN2H PBIAS NBIAS RTOP VSS sg13_lv_nmos w=0.5u l=8u ng=1

* ptat resistor
XR1 RTOP R1 VSS rhigh w=0.5e-6 l=100e-6
XR2 R1 R2 VSS rhigh w=0.5e-6 l=100e-6
XR3 R2 R3 VSS rhigh w=0.5e-6 l=100e-6
XR4 R3 R4 VSS rhigh w=0.5e-6 l=100e-6
XR5 R4 R5 VSS rhigh w=0.5e-6 l=100e-6
XR6 R5 R6 VSS rhigh w=0.5e-6 l=100e-6
XR7 R6 R7 VSS rhigh w=0.5e-6 l=100e-6
XR8 R7 R8 VSS rhigh w=0.5e-6 l=100e-6
XR9 R8 R9 VSS rhigh w=0.5e-6 l=100e-6
XR10 R9 R10 VSS rhigh w=0.5e-6 l=100e-6
XR11 R10 R11 VSS rhigh w=0.5e-6 l=100e-6
XR12 R11 R12 VSS rhigh w=0.5e-6 l=100e-6
XR13 R12 R13 VSS rhigh w=0.5e-6 l=100e-6
XR14 R13 VSS VSS rhigh w=0.5e-6 l=100e-6

* VSG/R share of NBIAS
* The follower holds X one VSG above NBIAS, so RC adds VSG/R, about 0.58 of the unit at tt and
* falling with temperature, to the NBIAS diode alone. The DAC follows NBIAS while the input
* pair's gm follows PBIAS, so the trim step stays within 1.22 times over corners and 0 to 70 C.
* RC's body terminal sits on NBIAS, so it is drawn over an n-well tied to NBIAS. With the body
* on VSS, Newton settled at ss_cold on a state that broke KCL at X, with no error raised.
XMPF X PBIAS VDD VDD sg13_lv_pmos w=1u l=4u ng=1   ; unit feed, the follower takes what RC leaves
XMPS VSS NBIAS X X sg13_lv_pmos w=4u l=4u ng=4   ; own well, so VDD does not move its VSG
XRC X NBIAS NBIAS rhigh w=0.5e-6 l=790e-6 b=9   ; 25 MOhm

* start-up
* The cmim kick holds KICK near VDD during the ramp, so XMS3 pulls PBIAS down and NBIAS up.
* Once NBIAS rises XMS2 empties KICK, and XMS3 then sits with a negative VGS and carries no current.
XCK VDD KICK cap_cmim w=7e-6 l=7e-6   ; no gate leakage, so KICK stays low once emptied
XMS2 KICK NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMS3 PBIAS KICK NBIAS VSS sg13_lv_nmos w=0.3u l=1u ng=1   ; weak, only breaks the zero-current state

* boost during preset
* Four extra diode units join NBIAS through source switches, so when PRESET is low the off
* switches alone set their leakage. Gate switches left them at VGS = 0, where they still sank
* 8 nA at ff_hot. Six feeds serve the four diodes because the NBIAS diode also carries the
* VSG/R share, which keeps NBIAS within a few mV of its run value while boosted.
* PBIAS is not boosted because extra sinks on it see a larger drain voltage than the NBIAS
* diode, and the loop then settles at a higher current.
XBN1 NBIAS NBIAS BN VSS sg13_lv_nmos w=0.5u l=8u ng=1   ; extra NBIAS diode units
XBN2 NBIAS NBIAS BN VSS sg13_lv_nmos w=0.5u l=8u ng=1
XBN3 NBIAS NBIAS BN VSS sg13_lv_nmos w=0.5u l=8u ng=1
XBN4 NBIAS NBIAS BN VSS sg13_lv_nmos w=0.5u l=8u ng=1
XSN1 BN PRESET BNM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; two minimum-length switches in series leak least
XSN2 BNM PRESET VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XBP1 NBIAS PBIAS BP VDD sg13_lv_pmos w=1u l=4u ng=1   ; their feed
XBP2 NBIAS PBIAS BP VDD sg13_lv_pmos w=1u l=4u ng=1
XBP3 NBIAS PBIAS BP VDD sg13_lv_pmos w=1u l=4u ng=1
XBP4 NBIAS PBIAS BP VDD sg13_lv_pmos w=1u l=4u ng=1
XBP5 NBIAS PBIAS BP VDD sg13_lv_pmos w=1u l=4u ng=1
XBP6 NBIAS PBIAS BP VDD sg13_lv_pmos w=1u l=4u ng=1
XSP1 BP PRESETB BPM VDD sg13_lv_pmos w=2u l=0.5u ng=1   ; wide for a low drop at 120 nA, longer L cuts leakage
XSP2 BPM PRESETB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1

* wire-load estimates
Cw1 NBIAS VSS 3f
Cw2 PBIAS VSS 3f
Cw3 RTOP VSS 1f
Cw4 KICK VSS 1f
Cw5 BN VSS 1f
Cw6 BP VSS 1f
Cw7 PRESETB VSS 1f
Cw8 X VSS 1f
.ends bias

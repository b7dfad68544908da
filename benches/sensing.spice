* bench subcircuits

* logic outputs in run mode at a fixed code, through the channel's line drivers
.subckt run_lines VDD VSS PRESET_IN PRESET CAL EQ STROBE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF DONE code=16

* thermometer levels, at the levels of the logic's output bridge
VT0 t0_l VSS {vdd*(code > 0)}
VT1 t1_l VSS {vdd*(code > 1)}
VT2 t2_l VSS {vdd*(code > 2)}
VT3 t3_l VSS {vdd*(code > 3)}
VT4 t4_l VSS {vdd*(code > 4)}
VT5 t5_l VSS {vdd*(code > 5)}
VT6 t6_l VSS {vdd*(code > 6)}
VT7 t7_l VSS {vdd*(code > 7)}
VT8 t8_l VSS {vdd*(code > 8)}
VT9 t9_l VSS {vdd*(code > 9)}
VT10 t10_l VSS {vdd*(code > 10)}
VT11 t11_l VSS {vdd*(code > 11)}
VT12 t12_l VSS {vdd*(code > 12)}
VT13 t13_l VSS {vdd*(code > 13)}
VT14 t14_l VSS {vdd*(code > 14)}
VT15 t15_l VSS {vdd*(code > 15)}
VT16 t16_l VSS {vdd*(code > 16)}
VT17 t17_l VSS {vdd*(code > 17)}
VT18 t18_l VSS {vdd*(code > 18)}
VT19 t19_l VSS {vdd*(code > 19)}
VT20 t20_l VSS {vdd*(code > 20)}
VT21 t21_l VSS {vdd*(code > 21)}
VT22 t22_l VSS {vdd*(code > 22)}
VT23 t23_l VSS {vdd*(code > 23)}
VT24 t24_l VSS {vdd*(code > 24)}
VT25 t25_l VSS {vdd*(code > 25)}
VT26 t26_l VSS {vdd*(code > 26)}
VT27 t27_l VSS {vdd*(code > 27)}
VT28 t28_l VSS {vdd*(code > 28)}
VT29 t29_l VSS {vdd*(code > 29)}
VT30 t30_l VSS {vdd*(code > 30)}

* line drivers, with CAL, EQ and STROBE low and HALF and DONE high
Xdrivers VDD VSS PRESET_IN VSS VSS VSS
+ t0_l t1_l t2_l t3_l t4_l t5_l t6_l t7_l t8_l t9_l t10_l t11_l t12_l t13_l t14_l t15_l
+ t16_l t17_l t18_l t19_l t20_l t21_l t22_l t23_l t24_l t25_l t26_l t27_l t28_l t29_l t30_l VDD VDD
+ PRESET CAL EQ STROBE T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF DONE line_drivers
.ends run_lines

* host loads on the outputs
.subckt host_load VSS OUTP OUTN DONE
XCLP OUTP VSS cap_cmim w=36.5e-6 l=36.5e-6 ; ADC sampling capacitor, 2 pF
XCLN OUTN VSS cap_cmim w=36.5e-6 l=36.5e-6
XCDONE DONE VSS cap_cmim w=44.7e-6 l=44.7e-6 ; pad and host input on DONE, 3 pF
.ends host_load

* whole channel in run mode at a fixed code
.subckt sensing VDD VSS VREF OUTP OUTN VSENSE code=16
Xanalog VDD VSS VREF PRESET CAL EQ STROBE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF CMP OUTP OUTN VSENSE postherm_analog
Xlines VDD VSS VSS PRESET CAL EQ STROBE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF DONE run_lines code={code}
Xload VSS OUTP OUTN DONE host_load
.ends sensing

* amplifier channel with its input held at VREF
.subckt held_channel VDD VSS VREF PRESET CAL EQ STROBE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF CMP OUTP OUTN DONE vinput=0 ioffset=0 idiff=0
Xchannel VDD VSS VSENSE VREF PRESET CAL EQ STROBE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF CMP OUTP OUTN NBIAS channel
Xload VSS OUTP OUTN DONE host_load

* input held vinput away from VREF through the sensing core's output resistance
VINPUT VIN VREF {vinput}
XRS VIN VSENSE VSS rhigh w=0.5e-6 l=90e-6 ; about 0.25 MOhm, the sensing diode's 1/gm

* test offset
* A positive ioffset flows into the first-stage node S1P, a negative one into S1N.
IOFFP VSS xchannel.s1p {max(ioffset, 0)}
IOFFN VSS xchannel.s1n {max(-ioffset, 0)}
* A positive idiff flows half into S1P and half out of S1N, a differential offset with no
* common-mode part, as an input-pair mismatch gives.
IDIFP VSS xchannel.s1p {idiff/2}
IDIFN xchannel.s1n VSS {idiff/2}
.ends held_channel

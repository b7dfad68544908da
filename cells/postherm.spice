* postherm top level
.subckt postherm VDD VSS VREF CLK RST_N OUTP OUTN DONE
Xanalog VDD VSS VREF PRESET CAL EQ STROBE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF CMP OUTP OUTN VSENSE postherm_analog
Xlogic VDD VSS CLK RST_N CMP PRESET CAL EQ STROBE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF DONE cal_logic
.ends postherm

* sensing core and amplifier channel
.subckt postherm_analog VDD VSS VREF PRESET CAL EQ STROBE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF CMP OUTP OUTN VSENSE
Xcore VDD VSS PRESET VSENSE NBIAS sense_core
Xchannel VDD VSS VSENSE VREF PRESET CAL EQ STROBE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF CMP OUTP OUTN NBIAS channel
.ends postherm_analog

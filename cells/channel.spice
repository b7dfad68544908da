* amplifier channel
.subckt channel VDD VSS VSENSE VREF PRESET CAL EQ STROBE
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF CMP OUTP OUTN NBIAS

* bias
Xbias VDD VSS PRESET PBIAS NBIAS bias

* amplifier, inverting on both sides
Xota VDD VSS VXN VXP OUTP OUTN CMFB PBIAS NBIAS S1P S1N ota
Xcmfb VDD VSS OUTP OUTN VREF CMFB PBIAS cmfb
Xfeedback VINP VREFR VXP VXN FBP FBN VSS feedback

* trim
Xdac VDD VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF S1P S1N NBIAS trim_dac

* calibration switches and comparator
Xswitch VDD VSS CAL EQ VSENSE VREF VINP VREFR VXP VXN FBP FBN S1P S1N OUTP OUTN cal_switch
Xcomparator VDD VSS OUTP OUTN STROBE EQ CMP comparator
.ends channel

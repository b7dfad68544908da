* trim current DAC
* typed out by cells/make_trim_dac.py

.subckt trim_dac VDD VSS T0 T1 T2 T3 T4 T5 T6 T7 T8 T9
+ T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21
+ T22 T23 T24 T25 T26 T27 T28 T29 T30 HALF S1P S1N
+ NBIAS

* PMOS reference
* A quarter of the NBIAS unit current feeds a PMOS diode, so the divider sources current
* from VDD and its cells keep 0.3 V or more of VSD above the first-stage nodes.
XMR0 PREF NBIAS MRN1 VSS sg13_lv_nmos w=0.5u l=8u ng=1 ; four NBIAS units in series, a quarter of a unit
XMR1 MRN1 NBIAS MRN2 VSS sg13_lv_nmos w=0.5u l=8u ng=1 ; below saturation by design, as the two below
XMR2 MRN2 NBIAS MRN3 VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMR3 MRN3 NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMPD PREF PREF VDD VDD sg13_lv_pmos w=1u l=4u ng=1 ; PMOS diode, one bias unit

* divider foot
* The foot and the cells form one composite device on PREF, so the total follows the
* PMOS diode. The foot runs below saturation by design.
XMFOOT SPLIT PREF VDD VDD sg13_lv_pmos w=3u l=4u ng=3 ; three units
XMFT0 SPLIT PREF FT1 VDD sg13_lv_pmos w=1u l=4u ng=1 ; a third of a unit beside them sets 3 times the diode
XMFT1 FT1 PREF FT2 VDD sg13_lv_pmos w=1u l=4u ng=1
XMFT2 FT2 PREF VDD VDD sg13_lv_pmos w=1u l=4u ng=1

* cell 0
XMU0 D0 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN0 D0 T0 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T0 is high, same sign as a sink on S1P
XMP0 D0 TB0 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP0 TB0 T0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN0 TB0 T0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 1
XMU1 D1 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN1 D1 T1 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T1 is high, same sign as a sink on S1P
XMP1 D1 TB1 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP1 TB1 T1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN1 TB1 T1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 2
XMU2 D2 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN2 D2 T2 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T2 is high, same sign as a sink on S1P
XMP2 D2 TB2 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP2 TB2 T2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN2 TB2 T2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 3
XMU3 D3 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN3 D3 T3 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T3 is high, same sign as a sink on S1P
XMP3 D3 TB3 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP3 TB3 T3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN3 TB3 T3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 4
XMU4 D4 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN4 D4 T4 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T4 is high, same sign as a sink on S1P
XMP4 D4 TB4 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP4 TB4 T4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN4 TB4 T4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 5
XMU5 D5 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN5 D5 T5 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T5 is high, same sign as a sink on S1P
XMP5 D5 TB5 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP5 TB5 T5 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN5 TB5 T5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 6
XMU6 D6 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN6 D6 T6 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T6 is high, same sign as a sink on S1P
XMP6 D6 TB6 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP6 TB6 T6 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN6 TB6 T6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 7
XMU7 D7 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN7 D7 T7 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T7 is high, same sign as a sink on S1P
XMP7 D7 TB7 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP7 TB7 T7 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN7 TB7 T7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 8
XMU8 D8 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN8 D8 T8 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T8 is high, same sign as a sink on S1P
XMP8 D8 TB8 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP8 TB8 T8 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN8 TB8 T8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 9
XMU9 D9 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN9 D9 T9 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T9 is high, same sign as a sink on S1P
XMP9 D9 TB9 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP9 TB9 T9 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN9 TB9 T9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 10
XMU10 D10 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN10 D10 T10 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T10 is high, same sign as a sink on S1P
XMP10 D10 TB10 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP10 TB10 T10 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN10 TB10 T10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 11
XMU11 D11 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN11 D11 T11 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T11 is high, same sign as a sink on S1P
XMP11 D11 TB11 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP11 TB11 T11 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN11 TB11 T11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 12
XMU12 D12 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN12 D12 T12 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T12 is high, same sign as a sink on S1P
XMP12 D12 TB12 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP12 TB12 T12 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN12 TB12 T12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 13
XMU13 D13 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN13 D13 T13 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T13 is high, same sign as a sink on S1P
XMP13 D13 TB13 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP13 TB13 T13 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN13 TB13 T13 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 14
XMU14 D14 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN14 D14 T14 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T14 is high, same sign as a sink on S1P
XMP14 D14 TB14 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP14 TB14 T14 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN14 TB14 T14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 15
XMU15 D15 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN15 D15 T15 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T15 is high, same sign as a sink on S1P
XMP15 D15 TB15 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP15 TB15 T15 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN15 TB15 T15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 16
XMU16 D16 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN16 D16 T16 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T16 is high, same sign as a sink on S1P
XMP16 D16 TB16 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP16 TB16 T16 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN16 TB16 T16 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 17
XMU17 D17 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN17 D17 T17 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T17 is high, same sign as a sink on S1P
XMP17 D17 TB17 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP17 TB17 T17 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN17 TB17 T17 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 18
XMU18 D18 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN18 D18 T18 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T18 is high, same sign as a sink on S1P
XMP18 D18 TB18 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP18 TB18 T18 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN18 TB18 T18 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 19
XMU19 D19 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN19 D19 T19 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T19 is high, same sign as a sink on S1P
XMP19 D19 TB19 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP19 TB19 T19 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN19 TB19 T19 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 20
XMU20 D20 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN20 D20 T20 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T20 is high, same sign as a sink on S1P
XMP20 D20 TB20 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP20 TB20 T20 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN20 TB20 T20 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 21
XMU21 D21 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN21 D21 T21 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T21 is high, same sign as a sink on S1P
XMP21 D21 TB21 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP21 TB21 T21 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN21 TB21 T21 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 22
XMU22 D22 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN22 D22 T22 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T22 is high, same sign as a sink on S1P
XMP22 D22 TB22 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP22 TB22 T22 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN22 TB22 T22 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 23
XMU23 D23 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN23 D23 T23 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T23 is high, same sign as a sink on S1P
XMP23 D23 TB23 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP23 TB23 T23 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN23 TB23 T23 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 24
XMU24 D24 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN24 D24 T24 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T24 is high, same sign as a sink on S1P
XMP24 D24 TB24 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP24 TB24 T24 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN24 TB24 T24 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 25
XMU25 D25 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN25 D25 T25 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T25 is high, same sign as a sink on S1P
XMP25 D25 TB25 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP25 TB25 T25 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN25 TB25 T25 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 26
XMU26 D26 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN26 D26 T26 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T26 is high, same sign as a sink on S1P
XMP26 D26 TB26 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP26 TB26 T26 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN26 TB26 T26 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 27
XMU27 D27 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN27 D27 T27 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T27 is high, same sign as a sink on S1P
XMP27 D27 TB27 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP27 TB27 T27 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN27 TB27 T27 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 28
XMU28 D28 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN28 D28 T28 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T28 is high, same sign as a sink on S1P
XMP28 D28 TB28 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP28 TB28 T28 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN28 TB28 T28 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 29
XMU29 D29 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN29 D29 T29 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T29 is high, same sign as a sink on S1P
XMP29 D29 TB29 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP29 TB29 T29 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN29 TB29 T29 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* cell 30
XMU30 D30 PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; one bias unit, 4 um2 for 6 % current match
XMN30 D30 T30 S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; into S1N when T30 is high, same sign as a sink on S1P
XMP30 D30 TB30 S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIP30 TB30 T30 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIN30 TB30 T30 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

* half cell
XMH0 DH PREF HMID VDD sg13_lv_pmos w=1u l=4u ng=1 ; two units in series give half a cell
XMH1 HMID PREF SPLIT VDD sg13_lv_pmos w=1u l=4u ng=1 ; upper unit, below saturation by design
XMHN DH HALF S1N VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; same switch as a unit cell
XMHP DH HALFB S1P VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ; matches the S1N switch
XIHP HALFB HALF VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 ; minimum driver, long L cuts PMOS leakage
XIHN HALFB HALF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; minimum L leaks least in this kit

.ends trim_dac

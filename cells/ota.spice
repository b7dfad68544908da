* two-stage differential amplifier
.subckt ota VDD VSS INP INN OUTP OUTN CMFB PBIAS NBIAS S1P S1N

* tail
XMT TAIL PBIAS VDD VDD sg13_lv_pmos w=8u l=4u ng=8   ; eight bias units, 160 nA

* input pair in own well
XM1P S1P INP TAIL TAIL sg13_lv_pmos w=20u l=2u ng=4   ; wide for weak inversion and low VSG
XM1N S1N INN TAIL TAIL sg13_lv_pmos w=20u l=2u ng=4   ; wide for weak inversion and low VSG

* first-stage loads, fixed part
* One NBIAS unit beside one over two, 1.67 units, takes the pair's share and the DAC's.
XM3P S1P NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1   ; one NBIAS unit
XM3PA S1P NBIAS M3P VSS sg13_lv_nmos w=0.5u l=8u ng=1   ; one unit over two, two thirds of a unit
XM3PB M3P NBIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=2   ; lower units, below saturation by design
XM3N S1N NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1   ; one NBIAS unit
XM3NA S1N NBIAS M3N VSS sg13_lv_nmos w=0.5u l=8u ng=1   ; one unit over two, two thirds of a unit
XM3NB M3N NBIAS VSS VSS sg13_lv_nmos w=1u l=8u ng=2   ; lower units, below saturation by design

* first-stage loads, common-mode part
XM4P S1P CMFB VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1   ; matches the cmfb diode, 40 nA
XM4N S1N CMFB VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1   ; matches the cmfb diode, 40 nA

* second stage
XM5P OUTP S1P VSS VSS sg13_lv_nmos w=2u l=4u ng=2   ; weak inversion, S1 high enough for the loads
XM5N OUTN S1N VSS VSS sg13_lv_nmos w=2u l=4u ng=2   ; weak inversion, S1 high enough for the loads
XM6P OUTP PBIAS VDD VDD sg13_lv_pmos w=12u l=4u ng=12   ; twelve bias units, 240 nA
XM6N OUTN PBIAS VDD VDD sg13_lv_pmos w=12u l=4u ng=12   ; twelve bias units, 240 nA

* miller compensation
XCCP S1P OUTP cap_cmim w=25.8e-6 l=25.8e-6   ; 1 pF
XCCN S1N OUTN cap_cmim w=25.8e-6 l=25.8e-6   ; 1 pF
.ends ota

* sensing core
.subckt sense_core VDD VSS PRESET VSENSE NBIAS

* preset complements
* PRESETC falls one inverter after PRESETB rises, so the compensating device acts only once
* the preset switch is off. Its low level is VLO, so in run the dummy's gate sits as far below
* VG as the switch's gate sits above it.
XMIP PRESETB PRESET VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1   ; long L keeps the off leakage low at 70 C
XMIN PRESETB PRESET VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMCP PRESETC PRESETB VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XMCN PRESETC PRESETB VLO VSS sg13_lv_nmos w=0.3u l=2u ng=1

* lower end of the divider
* Two equal PMOS diodes in series hold VLO two VSG below VDD, whatever the supply, and their
* midpoint MID is the preset tap, at the divider's own balance by the same symmetry. Both carry
* the sink's current in preset and in run, so VLO does not move at the release. In weak
* inversion their VSG follows the source's over process and temperature, which keeps the
* degeneration near 0.1 to 0.2 V at every corner.
XMR1 MID MID VDD VDD sg13_lv_pmos w=66u l=11u ng=6   ; 730 um2 each for 0.1 mV of mismatch at MID; W/L 6 at three times the unit current of W/L 2 keeps VLO near 0.16 V at tt
XMR2 VLO VLO MID MID sg13_lv_pmos w=66u l=11u ng=6   ; own n-well on MID, no body effect
XMLS1 VLO NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1   ; twelve bias units, about 350 nA at tt, so VLO and MID settle within the preset
XMLS2 VLO NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMLS3 VLO NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMLS4 VLO NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMLS5 VLO NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMLS6 VLO NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMLS7 VLO NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMLS8 VLO NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMLS9 VLO NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMLS10 VLO NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMLS11 VLO NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XMLS12 VLO NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1
XCLO VDD VLO VDD VDD sg13_lv_pmos w=10u l=10u ng=1   ; about 1 pF, keeps fast supply edges from moving VLO against VDD

* At ss, 0.75 V and 0 C the two diodes need more than the supply, the sinks leave saturation and
* VLO rests a few tens of mV above VSS. The core then works as a divider from VDD to VSS.

* degenerated current source
XRS1 VDD SRC1 VSS rhigh w=0.5e-6 l=100e-6   ; 0.88 MOhm sets about 150 nA at tt from about 0.14 V
XRS2 SRC1 SRC2 VSS rhigh w=0.5e-6 l=100e-6
XRS3 SRC2 SRC VSS rhigh w=0.5e-6 l=100e-6
XMS DRN VG SRC SRC sg13_lv_pmos w=80u l=0.25u ng=8   ; W/L 320 in 10 um fingers, as wide as the gate overlap on VG allows

* source cascode
* Its gate on VLO holds the source's drain within about 0.1 V of VG. With the drain at VSENSE
* the gate-drain overlap of the source leaked enough onto VG to move the balance by millivolts.
XMC VSENSE VLO DRN DRN sg13_lv_pmos w=80u l=0.25u ng=8   ; same W/L as the source, own n-well on DRN

* sensing diode
XMD VSENSE VSENSE VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1   ; halo VTH of short L keeps it 68 mV or more below threshold, VSENSE below 0.26 V at ss, 0.75 V, 0 C

* leakage-balanced divider
* Every upper unit has its gate on VG and its channel on VDD, every lower unit its gate on VLO
* and its channel and n-well on VG. Both see the same bias at VG = (VDD + VLO)/2, so the
* balance follows supply, temperature and skew by symmetry.
XCT1 VDD VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4   ; 2400 um2 a side keeps leakage onto VG to about 0.3 mV of balance error
XCT2 VDD VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XCT3 VDD VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XCT4 VDD VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XCT5 VDD VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XCT6 VDD VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XCB1 VG VLO VG VG sg13_lv_pmos w=40u l=10u ng=4   ; lower units share one n-well on VG
XCB2 VG VLO VG VG sg13_lv_pmos w=40u l=10u ng=4
XCB3 VG VLO VG VG sg13_lv_pmos w=40u l=10u ng=4
XCB4 VG VLO VG VG sg13_lv_pmos w=40u l=10u ng=4
XCB5 VG VLO VG VG sg13_lv_pmos w=40u l=10u ng=4
XCB6 VG VLO VG VG sg13_lv_pmos w=40u l=10u ng=4

* preset switch
* Its n-well sits on VG to avoid body effect. MID stays at the balance in run, so its junction
* on MID is not biased.
XSW MID PRESETB VG VG sg13_lv_pmos w=16u l=0.13u ng=2   ; settles 23 pF to 1 uV of MID in 50 us at ss, 0 C

* switch compensation
* XDM has the switch's overlap and channel charge mirrored and cancels the release step.
XDM VG PRESETC VG VG sg13_lv_pmos w=5u l=0.13u ng=1   ; both diffusions on VG, a third of the switch's width

* supply filter
* These act on VSENSE, where supply ripple arriving through the source meets Rs.
XCF1 VSS VSENSE VSS VSS sg13_lv_nmos w=10u l=10u ng=1   ; about 0.2 V on the gate, a few pA of leakage
XCF2 VSS VSENSE VSS VSS sg13_lv_nmos w=10u l=10u ng=1

* wire-load estimates
Cw1 VG VSS 10f
Cw2 SRC VSS 1f
Cw3 VSENSE VSS 3f
Cw4 MID VSS 5f
Cw5 VLO VSS 5f
Cw6 PRESETB VSS 2f
Cw7 PRESETC VSS 1f
Cw8 DRN VSS 2f
.ends sense_core

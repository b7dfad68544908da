* sensing core
.subckt sense_core VDD VSS PRESET VSENSE

* preset complements
* PRESETC falls one inverter after PRESETB rises, so the compensating device acts only once
* the preset switch is off.
XMIP PRESETB PRESET VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1   ; long L keeps the off leakage low at 70 C
XMIN PRESETB PRESET VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMCP PRESETC PRESETB VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1
XMCN PRESETC PRESETB VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1

* degenerated current source
XRS1 VDD SRC1 VSS rhigh w=0.5e-6 l=100e-6   ; 1.4 MOhm sets 145 nA at tt from about 0.2 V
XRS2 SRC1 SRC2 VSS rhigh w=0.5e-6 l=100e-6   ; and cuts the divider-to-VSENSE gain to 0.13
XRS3 SRC2 SRC3 VSS rhigh w=0.5e-6 l=100e-6
XRS4 SRC3 SRC4 VSS rhigh w=0.5e-6 l=100e-6
XRS5 SRC4 SRC VSS rhigh w=0.5e-6 l=80e-6
XMS VSENSE VG SRC SRC sg13_lv_pmos w=80u l=0.25u ng=8   ; W/L 320 leaves 0.12 V for the resistor at ss, 0.75 V, 0 C, and no wider, because its gate overlap leaks onto VG

* sensing diode
XMD VSENSE VSENSE VSS VSS sg13_lv_nmos w=2.5u l=0.5u ng=1   ; halo VTH of short L keeps it 68 mV or more below threshold, VSENSE below 0.25 V at ss, 0.75 V, 0 C

* leakage-balanced divider
* Every upper unit has its gate on VG and its channel on VDD, every lower unit its gate on VSS
* and its channel and n-well on VG. Both see the same bias at VG = VDD/2, so the balance
* follows supply, temperature and skew by symmetry.
XCT1 VDD VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4   ; 2400 um2 a side keeps leakage onto VG to about 0.2 mV of balance error
XCT2 VDD VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XCT3 VDD VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XCT4 VDD VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XCT5 VDD VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XCT6 VDD VG VDD VDD sg13_lv_pmos w=40u l=10u ng=4
XCB1 VG VSS VG VG sg13_lv_pmos w=40u l=10u ng=4   ; lower units share one n-well on VG
XCB2 VG VSS VG VG sg13_lv_pmos w=40u l=10u ng=4
XCB3 VG VSS VG VG sg13_lv_pmos w=40u l=10u ng=4
XCB4 VG VSS VG VG sg13_lv_pmos w=40u l=10u ng=4
XCB5 VG VSS VG VG sg13_lv_pmos w=40u l=10u ng=4
XCB6 VG VSS VG VG sg13_lv_pmos w=40u l=10u ng=4

* preset reference
* Two equal PMOS diodes in series put MID at VDD/2 by the same symmetry as the divider. An
* rhigh tap would need about 0.09 mm2 a leg to match that closely. The upper diode is closed
* through its gate, so no supply current crosses a switch.
XMU MID GT VDD VDD sg13_lv_pmos w=100u l=10u ng=10   ; 1000 um2 each for 0.05 mV of mismatch at MID
XMB VSS VSS MID MID sg13_lv_pmos w=100u l=10u ng=10   ; own n-well on MID
XSGN GT PRESET MID VSS sg13_lv_nmos w=4u l=0.13u ng=1   ; carries only the upper diode's gate current
XSGP GT PRESETB MID GT sg13_lv_pmos w=4u l=0.13u ng=1
XPU GT PRESET VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1   ; parks the upper gate at VDD in run, long L for little leakage in preset
XMZ MID PRESETB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1   ; holds MID firmly at VSS in run, which the channel benches need to converge at ss_cold

* preset switch
* Its n-well sits on VG to avoid body effect, and MID is on its shared middle diffusion, the
* smaller junction, which leaks out of VG once MID is at VSS.
XSW MID PRESETB VG VG sg13_lv_pmos w=16u l=0.13u ng=2   ; settles 23 pF to 1 uV of MID in 50 us at ss, 0 C

* switch compensation
* XDM has the switch's overlap and channel charge mirrored. It cancels the release step and,
* with its gate at VSS in run, the switch's gate overlap current. XSWJ mirrors the switch's
* MID junction, a p+ diffusion on VG in an n-well on VDD, reverse biased by VDD/2.
XDM VG PRESETC VG VG sg13_lv_pmos w=5u l=0.13u ng=1   ; both diffusions on VG, a third of the switch's width leaves 20 to 55 uV of step
XSWJ VG VG VG VDD sg13_lv_pmos w=7u l=0.13u ng=1   ; sized against the switch's MID junction at 70 C

* supply filter
* These act on VSENSE, where supply ripple arriving through the source meets Rs.
XCF1 VSS VSENSE VSS VSS sg13_lv_nmos w=10u l=10u ng=1   ; about 0.2 V on the gate, a few pA of leakage
XCF2 VSS VSENSE VSS VSS sg13_lv_nmos w=10u l=10u ng=1

* wire-load estimates
Cw1 VG VSS 10f
Cw2 SRC VSS 1f
Cw3 VSENSE VSS 3f
Cw4 MID VSS 5f
Cw5 GT VSS 2f
Cw6 PRESETB VSS 2f
Cw7 PRESETC VSS 1f
.ends sense_core

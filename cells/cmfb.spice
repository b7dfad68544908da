* common-mode feedback amplifier
.subckt cmfb VDD VSS OUTP OUTN VREF CMFB PBIAS

* output averaging
XRP1 OUTP RP1 VSS rhigh w=0.5e-6 l=98.16e-6 b=15   ; 5 MOhm segment
XRP2 RP1 RP2 VSS rhigh w=0.5e-6 l=98.16e-6 b=15   ; 5 MOhm segment
XRP3 RP2 RP3 VSS rhigh w=0.5e-6 l=98.16e-6 b=15   ; 5 MOhm segment
XRP4 RP3 CMS VSS rhigh w=0.5e-6 l=98.16e-6 b=15   ; 5 MOhm segment
XRN1 OUTN RN1 VSS rhigh w=0.5e-6 l=98.16e-6 b=15   ; 5 MOhm segment
XRN2 RN1 RN2 VSS rhigh w=0.5e-6 l=98.16e-6 b=15   ; 5 MOhm segment
XRN3 RN2 RN3 VSS rhigh w=0.5e-6 l=98.16e-6 b=15   ; 5 MOhm segment
XRN4 RN3 CMS VSS rhigh w=0.5e-6 l=98.16e-6 b=15   ; 5 MOhm segment
XCSP OUTP CMS cap_cmim w=18.3e-6 l=18.3e-6   ; 0.5 pF, bypasses the averaging resistors
XCSN OUTN CMS cap_cmim w=18.3e-6 l=18.3e-6   ; 0.5 pF, bypasses the averaging resistors

* error amplifier
XMT CTAIL PBIAS VDD VDD sg13_lv_pmos w=4u l=4u ng=4   ; four bias units, 80 nA
XM1 CMFB CMS CTAIL CTAIL sg13_lv_pmos w=10u l=2u ng=2   ; wide for low VSG at 0.75 V
XM2 CREF VREF CTAIL CTAIL sg13_lv_pmos w=10u l=2u ng=2   ; wide for low VSG at 0.75 V
XM3 CMFB CMFB VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1   ; mirrored one to one into the loads
XM4 CREF CREF VSS VSS sg13_lv_nmos w=0.5u l=8u ng=1   ; balances the pair drains
.ends cmfb

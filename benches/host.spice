* host reference
.param vref_final=0.1875 vref_shift=0
.subckt host_reference VREF VSS

* The host holds VREF at the typical sensing voltage at 37 C, behind its own source impedance.
VHOST SOURCE VSS {vref_final+vref_shift}
XRHOST SOURCE VREF VSS rhigh w=0.5e-6 l=2e-6 ; about 5 kOhm
.ends host_reference

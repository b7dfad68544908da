# Reference arriving after reset

Calibration trims the amplifier with its inputs shorted at VREF, and the comparator reads the
integrated output against VREF's common mode. With the host's VREF ramping in 10 us to reach its
final value 0.5 ms after RST_N rises, the first four bits were decided with VREF near 0 V. The
search ended on code 1 at tt and 11 at ss_cold against an ideal 15, and DONE rose on time with the
output 14.9 C (tt) and 4.0 C (ss_cold) off its operating point with VREF present from the start
(reference bench, `--at vref_delay=500u`, ota, cmfb and trim_dac extracted).

The channel cannot tell a missing reference from a real one, so the fix is a rule for the host
(datasheet, Host rules): VREF must be within 20 mV of its final value when RST_N rises. The
reference bench holds the rule's worst case as row vref_rule at every corner.

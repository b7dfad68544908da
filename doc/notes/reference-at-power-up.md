# Reference arriving after reset

Calibration trims the amplifier with its inputs shorted at VREF, and the comparator reads the
integrated output about VREF's common mode. With the host's VREF ramping in 10 us to reach its
final value 0.5 ms after RST_N rises, the first four bits were decided with VREF near 0 V. The
search ended on code 1 at tt and 11 at ss_cold against an ideal 15, and DONE rose on time with the
output 14.9 C (tt) and 4.0 C (ss_cold) off its operating point with VREF present from the start
(reference bench with `--at vref_delay=500u`, ota, cmfb and trim_dac extracted).

A late VREF costs a bit only when the decision that VREF misses differs from the one the
comparator makes without it, so the latest safe arrival depends on the code. With a test offset
that moves the ideal code to 16 (top bit set), every corner found the ideal code with VREF
arriving 140 us after RST_N rises and lost the top bit (1.0 to 1.1 C) at 160 us. In this bench
the first strobe comes 182 us after RST_N rises; a clock edge just after the release brings it up
to 15 us earlier. A VREF held off its final value through calibration and stepped back when
calibration ends moves the trimmed offset by at most 0.002 C at +/-50 mV.

The channel cannot tell a missing reference from a real one, so the fix is a rule for the host
(datasheet, Host rules): VREF must be within 20 mV of its final value when RST_N rises. The
reference bench holds the rule's worst case, VREF ramping in 10 us to 20 mV below its final value
exactly as RST_N rises and held there until calibration ends, as row vref_rule at every corner.

The first version of the bench stepped VREF with two ideal switches driven from CAL, which
slowed the transient to over 20 minutes at ss_cold and ff_hot. The step now follows the end of
calibration in time, 1 us after CAL falls.

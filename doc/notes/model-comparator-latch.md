# Comparator of the channel model

The first model's comparator followed its input for as long as STROBE was high and only held its
output once STROBE fell. The logic bench around the model, at cmp_threshold = 1 mV and an offset
of -0.425 LSB, showed OUTP - OUTN at 0.899 mV when STROBE rose, so the transistor latch would have
kept the trial bit. The model's CMP crossed half supply 7.1 us into the strobe and read 0.73 V at
the capture edge, so the bit was cleared and the run ended on code 15. In effect the model
decided at the capture edge, after two and a half periods of integration instead of two. Inputs
within about the old input width of the threshold also left CMP near 0.6 V, which the 1,000-offset
calibration record counted as mid-rail captures in 2, 3 and 2 runs at tt, ss_cold and ff_hot.

Fix: the model now has a regenerative latch, reset while STROBE is low, that grows from STROBE's
rise with the fitted regeneration time constant. The input stops driving it once it has decided.
An output latch, set by the decided latch and cleared by EQ, drives CMP, as the NOR latch of the
transistor comparator does. With the model's defaults a 1 nV input decides in 0.37 us, and an input
that changes sign after the decision no longer turns it over.

The first build of this latch divided by half the supply, which is zero at Newton's first
iterate, and every operating point failed with NaN. The latch swing is now floored at 1 mV.

The transistor comparator's decision time hardly depends on its input (12.3 and 11.3 ns at 1
and 10 mV at tt), because the output latch, not the regeneration, sets it. The fit therefore takes
the regeneration time constant from the difference of the two decision times and gives the rest
to the output latch, with the latch's input scale set to 0.1 V rather than fitted. Smaller
overdrives could not be used: close to the bisected threshold the simulated latch decides
erratically, and at tt and 0.85 V it decided low 0.1 mV above the threshold that the bisection
had found, so the decision time at 0.1 mV had no crossing to measure.

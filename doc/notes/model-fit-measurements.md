# Block runs for the model fit

Three block runs gave wrong parameters in the first cut of the model bench.

- The sensing core's temperature sweeps 25 mV off the corner supply fell back to a transient
  operating point at one temperature at ss_cold, so the supply sensitivity came out of a false
  point. The supply sensitivity is now taken from a supply sweep (corner supply +/- 25 mV) at the
  corner's temperature.
- R1 and R2 measured through the calibration switches picked up the switches' off leakage, 0.6 %
  of the R1 current at ff_hot, and the model's gain came out 0.6 % low. Each block is now measured
  alone, from the port that has no leakage path, with every other port held at VREF.
- A cubic compression fitted over the whole output swing (+/-0.24 V) bent the transfer more than
  it helped. The compression is fitted over the outputs that the channel reaches from 0 to 70 C
  and 20 mV beyond.

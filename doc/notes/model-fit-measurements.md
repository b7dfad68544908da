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

At the supply and temperature ends two more runs failed.

- At tt and 0.85 V the supply deck's transient started from an operating point in which the
  comparator's NOR latch sat balanced at mid-supply (CMP at 0.44 V) and drew 0.79 uA more than the
  channel, and the noiseless transient kept it there, so the fit refused the 1.75 uA against the
  0.96 uA of the DC sweep. CMP is now held low in that operating point (`.ic`), as the channel
  holds it at one level after calibration.
- At ss_cold and 0.85 V the sensing-core deck's temperature sweeps fall back to transient
  operating points at some points. Running them on KLU solved that end but broke ss_cold at
  0.75 V. With the supply-referenced core the open-circuit sweep still fell back at one point
  there, and the nested sweep of the 1 nA test current at its first point. The open-circuit sweep
  now steps by 0.5 C on the sparse solver, and the source resistance comes from two temperature
  sweeps on KLU, one with 1 nA drawn and one with 1 nA given. In scratch copies of the deck all
  eight of tt, ff and ss at 0.75 and 0.85 V and 0 and 70 C solved with no fallback, and the model
  bench met its rows at the three corners and at every supply and temperature end
  (`signoff sim signoff/postherm.toml model --corner tt,ss_cold,ff_hot --at vdd=0.75,0.85`, and
  the same with `--at temp=0,70`), worst slope error 0.59 % (ff_hot, 0.75 V).

# Supply-referenced divider

The divider balanced at VDD/2, so the source's VSG + I Rdeg took half of any supply change over
about 0.2 V of degeneration. A 20 mV supply step moved the output 1.76 C at tt against the 1 C
stretch row, and the supply-rejection bench gave 0.089 C/mV at tt, 0.145 at ss_cold and 0.072
at ff_hot, flat to 1 kHz because the divider passes half the ripple at every frequency.

Cause: the lower end of the divider was VSS.

Fix: the lower end is VLO, two equal PMOS diodes below VDD fed by NBIAS units (first four units
and 40/20 um diodes, now twelve units and 66/11 um diodes, see Lower divider end settling in
preset). VG balances at (VDD + VLO)/2, so VDD - VG is one diode VSG and no longer follows
the supply. The diodes' midpoint is the preset tap. They carry the sink current in preset and in
run, so VLO does not step at the release, and the tap is as fast as the old string. A PMOS
cascode with its gate on VLO keeps the source's drain near VG. At ss, 0.75 V and 0 C the diodes
need more than the supply and VLO rests about 30 mV above VSS, so there the core is the old
divider from VDD to VSS.

Three plans failed on the way, all in scratch decks with the bias block and the block bench's
checks (figures at tt unless named).

1. One long PMOS diode (2/40 um) for VLO and a separate two-diode preset string from VDD to
   VLO, source 320/0.25 um. The string's current flowed into VLO and moved it 20 mV (tt) to
   50 mV (ff_hot) between preset and run. At ss, 0 C the string carried 1.7 nA and MID was still
   40 mV off its end point when PRESET fell; VSENSE was 11 mV off at 1 ms.
2. The two-diode string as VLO generator, in weak inversion (100/10 um), source 320/0.25 um.
   VDD - VG fell to 0.24 V at tt, the divider's conductance to 3 nS and the source's drain
   overlap, now 0.37 V below its gate, pulled VG 8.7 mV off the midpoint (26 pA). VSENSE was
   1.6 mV off at 1 ms.
3. The same with a cascode on the source: VG lay 2.6 mV above the midpoint at tt and 2 mV below
   it at ff_hot, set by the source's width, with a time constant of 4.5 ms. Narrowing the source
   halved that, but the diodes still held each unit at only 0.24 V.

The kept design uses denser diodes (W/L 2), so each unit sees 0.32 V at tt and the balance
offset stays within 0.35 mV at every corner and end. A stacked sensing diode (two 5/0.5 um in
series) cut the output noise to 0.031 C rms at tt but made the block bench's temperature sweep
fall back at ss, 0.75 V, 0 C, so it was not kept.

| figure | before, worst | after, tt | after, ss_cold | after, ff_hot |
|---|---|---|---|---|
| block bench balance offset from the midpoint, worst end (mV) | 0.21 | 0.22 | 0.30 | 0.20 |
| block bench time constant of VG, worst end (ms) | 3.75 | 1.83 | 4.41 | 0.89 |
| predicted VSENSE error at 1 ms, worst end (uV) | 23.9 | 16.2 | 30.7 | 18.2 |
| dVSENSE/dVDD at the corner's own ends | 0.056 to 0.084 | 0.0048 to 0.0075 | 0.011 to 0.036 | 0.0041 to 0.0043 |

The block figures come from `signoff sim signoff/postherm.toml sense_core --corner
tt,ss_cold,ff_hot --samples 0` on the schematic; the balance offset is now taken from
(VDD + VLO)/2, and the release error is read 100 us after PRESET falls, once VLO has settled
from the end of the bias boost.

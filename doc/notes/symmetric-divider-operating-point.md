# Operating point of the symmetric divider

With the 2400 um2 symmetric divider, the sensing-core bench at KLU and reltol 1e-6 fell back to a
transient operating point at ss_cold, sf and several supply and temperature ends. The fallback
left VG 0.1 to 0.6 mV off balance, with no error.

Fix: the bench runs the sparse solver with a pivot threshold of 1e-2 at reltol 1e-5, which
converged at every corner, end and mismatch sample tried. The first point of a DC sweep can
still fall back (ss at 0.85 V), so the bench checks each result itself and prints an error
when a check fails:

- VG must move by 10 pA over the small-signal conductance, within 25 %, when 10 pA is drawn
  out of it.
- Each sweep must pass within 20 uV of the operating point's VSENSE at the corner's own point.
- VG must sit within 20 uV of the preset tap while PRESET is high and when the release starts.

The solution is only good to about 30 uV at VG. A divider of equal capacitors alone solves up to
30 uV off VDD/2 at ss, 0.75 V, 70 C, at any gmin, and a transient from that point does not move.
That is about 6 uV, or 0.01 C, at VSENSE.

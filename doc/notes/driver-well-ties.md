# Trim DAC driver wells tied at one end

The code-line inverters of the trim DAC sit in two n-wells below the steering switches, one on
each side of the NMOS reference. The first drawing tied each well with one ntap1 at its outer end.
The kit's deck then reported LU.a at the four inverter PMOS nearest the reference, which lay more
than 20 um from a well tie. A tie at the inner end could not sit level with the inverters,
because the ntap1 draws nBuLay, which must keep 1 um from the N+ of the inverter NMOS just above.

Fix: each driver well has a tie at both ends, placed below the VDD rail, where the nearest N+ is
1.7 um away. A Metal1 strap takes each tie up to the rail. The signoff run of
signoff/trim_dac.toml shows no DRC error.

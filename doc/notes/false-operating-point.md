# Operating points that break KCL

With ngspice's default gmin of 1e-12, Newton sometimes stopped on a state that is not a solution
and raised no error. At tt, 0.75 V, 0 C the trim_dac bench reported the outputs at 0.38 V with
the CMFB node at -3 mV, and at ss_cold, with the VSG/R resistor's body on VSS, the bias reported
its follower off while 11 nA entered the follower's node and 3.5 nA left it. The DC sweeps that
started from such a state fell back to a transient operating point at every step and took
minutes each. The same decks solved correctly with gmin 1e-13 or 1e-15, or with KLU, so the
state depends on the path Newton takes, not on the circuit.

Fix: the VSG/R resistor's body terminal is tied to NBIAS, and the ota_loop and trim_dac block
benches run with gmin 1e-14 and a nodeset of the outputs at VREF. Each of them, and the bias
bench, refuses a run whose output common mode is more than 60 mV from VREF or whose bias follower
carries less than 0.1 nA. The trim_dac bench also refuses a code sweep with a step more than half
an LSB from the mean, because each DC sweep solves its first point afresh.

Status: every block run of the grid, the crossings and vref 0.17 and 0.21 V solved. In a
mismatch run of the trim_dac bench one sample of 30 (tt, sample 3) started its code sweep 16 mV
off at code 0 and was refused; it still lacks a figure. The channel benches only refuse a
fallback to a transient operating point, so a false state there would pass unseen.

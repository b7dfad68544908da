# Logic supply transient stopping at clock edges

The routed logic (217 standard cells, about 3,000 PSP transistors) first ran at the host's
32.768 kHz clock for 3 ms. A step of that netlist costs about 75 ms, each clock edge takes 100 to
300 steps while the edge ripples through the hold-fix delay cells, and the run took over a
quarter of an hour per corner. It also stopped with 'timestep too small' at a clock edge, at the
reset release or where the clock's pulse train ended, at a node that changed from run to run (the
clock pin, a clock buffer, a counter bit, RST_N).

Causes: the default charge tolerance (10 fC) is larger than most of a standard cell's node
charges, so the step control misjudged the edges, and a step of up to 250 ns in the quiet part of
a cycle left the predictor far off when the next edge's breakpoint cut it. On the sparse solver
the transient's supply current also sat 0.9 nA (4 %) above the operating point's at tt with
nothing switching, and on KLU it matched the operating point.

Fix: the logic runs with a 1 MHz clock, because the charge per cycle of static CMOS does not
depend on the clock rate, with the clock stopped before and after the pulses to read each
state's leakage. The transient uses gear, reltol 1e-3, trtol 1, a charge tolerance of 0.1 fC, an
absolute tolerance of 1 fA and KLU. The clock, reset and CMP pins carry 50 fF of pin and wire
capacitance. The whole sequence (`benches/logic_supply.sp`) holds the step to 20 ns. The power-up
bench's short reset run (two cycles) first kept the 250 ns step, and ran at tt, ss_cold and
ff_hot and at their supply and temperature ends, but in the first sign-off run with ten mismatch
samples it stopped with a time step too small at the second clock edge in one sample at tt. The
same run alone, with the same seed, stopped the same way; with the step held to 20 ns it ran, as
did seven other seeds, with the same current to 0.01 %, so the reset run holds the step to 20 ns
too (about 10 % more time). The current at 32.768 kHz is the leakage plus the
charge per cycle times 32,768 Hz.

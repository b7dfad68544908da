# Operating points at the supply and temperature ends

The sweep bench's first operating point failed at ff, 0.75 V and 70 C, and ngspice fell back to a
transient operating point, which the measurements refuse. Once the benches drove their control
lines through the line drivers, the same happened at tt on the sparse solver, at ss_cold and
0.75 V on KLU, and in the second stage of the power-up bench under a mismatch sample. Which runs
failed changed with every edit of the netlist.

Cause: in most failures dynamic gmin stepping converged all the way down to the kit's gmin of
1 pS and then failed on its last step, which removes the stepping conductance altogether (seen
with `set ngdebug`). Without it the matrix is close to singular, and the solver's warnings name
the internal nodes of the rhigh devices. KLU, the sparse solver's pivot threshold, more gmin
steps, a lower gmin alone and a shunt below gmin each left some case unsolved.

Fix: every channel bench lowers gmin to 0.1 pS and puts a shunt of the same conductance on every
node (`gmin=1e-13 rshunt=1e13`), so the last step of gmin stepping solves the matrix of the step
before it. Operating points and DC sweeps run on KLU, and temperature sweeps run upwards from
0 C. Transients run on the sparse solver: on KLU the power-up transient stopped with a time step
too small at ss_cold, 0.85 V and 70 C, and so did the start-up bench's 1 us ramp at ss_cold,
0.85 V and 0 C. A bench with both kinds of analysis sets KLU in its control section and drops it
with a reset. The noise bench stays on the sparse solver, because KLU breaks `.noise`.

The shunt must stay far below the leakage that holds the divider node VG, which is only about
0.7 nS at ss_cold and 0 C. A first fix with a 1 TOhm shunt at the kit's gmin moved VG there by
0.57 mV and the output by 0.43 mV (0.15 C). With 10 TOhm and 0.1 pS the output moves by 0.02 mV
(0.007 C) against an unshunted solution at that corner. A further step to 100 TOhm and 10 fS left
the power-up reference, the brown-out reference and the noise bench's operating point unsolved at
ss_cold.

Every channel bench then solved at tt, ss_cold and ff_hot, at 0.75 and 0.85 V and at 0 and 70 C,
each run as `signoff sim signoff/postherm.toml BENCH --corner CORNER --samples 0 --at vdd=V --at
temp=T` on the schematics.

With the three drawn blocks extracted, the first operating point of the power-up and calibration
transients, at a supply of 0 V, failed at ss_cold in five of ten power-up samples and three of ten
calibration samples, with a singular matrix named at a DAC switch-gate node, and fell back to a
transient operating point. At 0 V every node of the channel sits at 0 V, so the benches whose
supply ramps from zero (power-up, calibration and brown-out) now start their transient from that
state (`tran ... uic`) and solve no operating point there. The same ss_cold samples then ran
with no fallback (`signoff sim signoff/postherm.toml powerup --corner ss_cold --samples 2`).

With the divider's lower end on VLO, the sensing-core bench's sweep of a 1 nA test current over
temperature, which gives the core's output resistance at 30 C, started from an operating point
that fell back at ss, 0.75 V (0 and 70 C). Two temperature sweeps in 1 C steps on KLU, one with
1 nA drawn from VSENSE and one with 1 nA given, solved at the twelve ends but fell back in one
of ten mismatch samples at ss_cold. The two sweeps now step by 0.5 C on the sparse solver, and
their mean at the corner's own temperature is checked against the operating point within 20 uV.
No sweep fell back in the 42 runs of the three corners' ten samples and twelve ends
(`signoff sim signoff/postherm.toml sense_core --corner tt,ss_cold,ff_hot --samples 10`).

`make ends` on the supply-referenced core (commit da5310f) solved 166 of its 168 runs. Two did
not: the stability bench's operating point at ss, 0.85 V, 0 C fell back to a transient one, so
no phase margin was measured there, and the brown-out transient at tt, 0.85 V, 0 C stopped with
a time step too small 0.48 ms into the run. Neither has been worked on yet; both stand in
`signoff/pending`. The runner had counted the second as solved, because it read the error line's
"time = ..." as a figure; it now takes a line as figures only when every item is a name and a
number, and counts a run folder with no line as unsolved.

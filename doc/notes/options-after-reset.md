# Solver options lost on reset

ngspice's `reset` parses the netlist again and drops every option that the control section set.
The calibration bench set its DC tolerances (reltol 1e-5, itl1 and the pivot threshold) after its
first reset only, so the mid-scale operating point after the second reset ran at the default
reltol of 1e-3. The vntol of 1 nV set ahead of the transient was lost in both operating points,
and in the power-up bench's reference too, which ran at the default of 1 uV.

Fix: the DC tolerances and the shunt go in the deck's `.option` line, which every reset reloads.
The control section sets only what differs: the transient's method and reltol ahead of the
transient, and KLU after each reset.

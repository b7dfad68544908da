# Lower divider end settling in preset

With the divider's lower end on VLO, the start-up bench missed its row at ss_cold. With the ramp
started from 0 V, VSENSE sat 0.44 mV below its operating point 50 us after PRESET fell and came
back with the divider's 4.4 ms time constant, still 357 uV off at 1 ms against the 35 uV band
(0.1 C).

Cause: the preset had not settled when PRESET fell. During the supply ramp the bias is not yet up,
so nothing holds VLO, MID and VG, and they ride up with VDD through the divider capacitors and the
VLO-to-VDD capacitor (VG and MID at 0.667 V and VLO at 0.358 V, 80 us into a 100 us ramp at 0.6 V
of supply). Only the four sink units can pull the roughly 25 pF on VG and MID back down, about
0.25 V at ss, 0.75 V and 0 C, where the sinks are out of saturation. The last part settled with a
time constant of about 10 us, so 1 us before the release MID was still 1.84 mV above the midpoint
of VDD and VLO and VG 0.40 mV above MID.

Fix: the VLO branch carries three times the current, from twelve sink units, and the two diodes
are W/L 6 (66/11 um in six fingers), so each still drops the same VSG and VLO stays within 0.5 mV
of its old value. MID and VG then reach the midpoint before PRESET falls. The supply power at tt
rises from 0.86 to 1.05 uW.

The start-up bench now starts its transient from 0 V (`uic`), as the power-up bench does, because
its operating point at 0 V failed at ss_cold with every netlist tried. Its reference operating
point at full supply is checked first. Drawing 10 pA out of VG must move it by 10 pA over the
node's small-signal conductance, within 25 %, or the run ends with an error. That ratio read
0.95 to 1.04 at the three corners and the twelve supply and temperature ends.

| state of VLO branch, ss_cold, 100 us ramp | VG - MID at release (mV) | MID - (VDD + VLO)/2 at release (mV) | VSENSE error at 0.2 / 1 ms (uV) |
|---|---|---|---|
| four sinks, diodes 40/20 um (before) | 0.40 | 1.84 | -437 / -357 |
| eight sinks, diodes 56/14 um | 0.08 | 0.16 | -48 / -27 |
| twelve sinks, diodes 66/11 um (kept) | 0.00 | 0.00 | +19 / +16 |

These three rows come from scratch copies of the start-up bench's run deck at ss_cold with the
channel's schematics and the sensing core swapped, and were not recorded. The start-up row then
passed at every corner and end (`signoff sim signoff/postherm.toml startup --corner
tt,ss_cold,ff_hot --samples 0 --at vdd=0.75,0.85 --at temp=0,70`, both ramps), worst 0.568 ms at
ff_hot, 0.85 V and 70 C, and 0.159 ms at ss_cold.

Status: the start-up row passes. Still open: the bias boost moves NBIAS in preset (-4.7 mV at
ss_cold, +8.8 mV at ff_hot), so VLO in preset differs from its run value by 3 to 10 mV. VG
follows VLO at the release with a ratio of about 0.53 instead of 0.5, which leaves 0.19 mV at VG
at ss_cold and 0.30 mV at ff_hot, 70 C (the sensing-core bench's `release_error_mv`). That error
sets the ff_hot start-up time. Feeding the sinks from an unboosted copy of NBIAS would remove it.

With ten mismatch samples at each of tt, ss_cold and ff_hot, the power-up bench settles within
0.849 ms (ss_cold, sample 2, 0.062 C when DONE rises), and the sensing-core bench's predicted
VSENSE error at 1 ms reaches 60 uV at ss_cold (22.7 uV at tt, 27.4 uV at ff_hot), where the tap's
mismatch (up to 0.18 mV from the midpoint) adds to the release error above.

The new netlist also moved two solver failures. The supply-rejection bench's temperature sweep
failed its first point at 30 C at ss_cold and now runs upwards from 0 C (same slope points, tt
figure within 2e-6 C/mV of before). The power-up transient stopped with a time step too small at tt,
0.85 V and 0 C at reltol 1e-4 and runs at 5e-5, which solved at every corner, end and sample
above.

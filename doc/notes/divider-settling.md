# Divider settling at ss_cold

The first sensing core missed the power-up and start-up rows at ss_cold. Its divider settles by
gate tunnelling with a 3.7 ms time constant there (0.79 ms at tt), and VSENSE was still about
0.2 mV, or 0.5 C, off its operating point at 1 ms. Three attempts were recorded.

1. Heavier source degeneration (1.6 MOhm, with a wider PMOS) cut the divider-to-VSENSE gain from
   0.30 to 0.20 at ss_cold. The rows still failed. The gain cannot go much lower, because at
   0.75 V and 0 C the PMOS needs 0.29 V of VSG even at W/L = 300, which leaves about 0.12 V for
   the resistor, and Rs is already 476 kOhm against its 500 kOhm limit.
2. The preset switch turned out to be the main cause. With its well at VDD the PMOS switch saw
   0.34 V of VSG and 0.41 V of reverse body bias at ss_cold, about 26 MOhm, an 85 us time
   constant against a 50 us preset, so VG was still about 8 mV short of the tap when PRESET
   fell. Its well now sits on VG, and it measures 1.2 MOhm there. Its release step of 0.37 mV is
   the same at all three corners and is cancelled by setting the tap that far below balance.
   Start-up and power-up then passed at ss_cold, with 11 uV of margin to the 35 uV band.
3. NMOS divider capacitors of L = 5 um instead of 10 um make the leakage-balance ratio the same at
   tt and ss_cold within 18 ppm (it was 300 ppm apart). VG now lands 13 uV from its operating
   point at ss_cold, about 2.5 uV at VSENSE.

That design passed at the three named corners only. Attempt 3 tuned a length to those corners,
which does not hold anywhere else, and the next section replaces it.

## Tracking the balance point

The fixed rhigh tap at 0.436 VDD missed the balance of the PMOS-over-NMOS divider everywhere
else. The balance ratio moved from 0.367 to 0.519 with skew and from 0.439 to 0.459 with supply
and temperature, and the power-up bench took 2.3 ms at tt and 0.75 V, 2.5 ms at tt, 0.85 V and
0 C, and over 3 ms at ss, 0.85 V and 0 C, at sf and at fs. Three more attempts were recorded.
Their figures come from the sensing-core bench on the schematic. A predicted error is the
bench's VSENSE error at 1 ms, given in C at the bench's own slope.

4. A divider of identical PMOS capacitors, 1200 um2 a side, with the lower ones in an n-well on
   VG, balances at VDD/2 by symmetry. Two equal PMOS diodes in series give the preset tap MID at
   VDD/2 the same way. An rhigh tap was ruled out, because the kit's rhigh mismatch (1.1 % for
   one 0.5 by 50 um segment, over 40 draws) needs about 0.09 mm2 a leg to hold the tap within
   0.05 mV. What remained was leakage onto VG. At ss and 0 C the source's gate overlap current
   (1.1 pA) put the balance 0.40 mV above VDD/2, at ss, 0.75 V and 70 C the switch's junction
   on MID (5.5 pA) put it 0.83 mV below, and the release step was 0.16 to 0.31 mV. The worst
   predicted error was about 0.17 C, at ss, 0.75 V, 70 C. Closed through one weak NMOS, the
   upper diode's gate current also left MID up to 65 uV low at ss_cold, and a transmission gate
   brought that below 10 uV.
5. A dummy PMOS with both diffusions on VG, driven one inverter after the switch, mirrors the
   switch's overlap and channel charge, and a PMOS junction on VG in an n-well on VDD mirrors its
   MID junction. The source went from W/L = 80/0.5 to 80/0.25, the same VSG in half the gate
   area. The 70 C errors fell to 0.045 C, but ss_cold stayed at 0.075 C. The source's overlap
   current, 1.06 pA against 3.1 nS of divider conductance, set that figure.
6. The divider was doubled to 2400 um2 a side, and the switch (16 um) and both mirrors with it.
   The degeneration was raised to about 1.4 MOhm for 145 nA at tt, and the diode became W/L =
   2.5/0.5 (see the note on the sensing diode). This version is kept.

The kept design gives these figures.

| run | figure | worst | where |
|---|---|---|---|
| block bench, 5 corners and tt, ss_cold, ff_hot, sf, fs at 0.75/0.85 V and 0/70 C | predicted error | 23.9 uV, 0.033 C | ss_cold |
| same | balance offset from VDD/2 | 0.21 mV | ss_cold |
| `signoff sim ... sense_core --samples 10`, tt, ss_cold, ff_hot | predicted error | 23.7 uV, 0.032 C | ss_cold sample 2 |
| same | tap offset from VDD/2 | 0.12 mV | ss_cold sample 7 |
| power-up bench, tt | settle_ms, done_error_c | 0.730 ms, 0.0015 C | |
| power-up bench, ss_cold | settle_ms, done_error_c | 0.807 ms, 0.027 C | |
| power-up bench, ff_hot | settle_ms, done_error_c | 0.756 ms, 0.0008 C | |
| power-up bench, tt at 0.75 V | settle_ms, done_error_c | 0.755 ms, 0.0022 C | |
| power-up bench, tt at 0.85 V and 0 C | settle_ms, done_error_c | 0.772 ms, 0.0002 C | |
| power-up bench, ff_hot at 0.75 V | settle_ms, done_error_c | 0.757 ms, 0.0027 C | |
| power-up bench, ss_cold at 0.85 V | settle_ms, done_error_c | 0.809 ms, 0.0042 C | |
| power-up bench, sf and fs at 0.8 V and 37 C | settle_ms, done_error_c | 0.765 ms, 0.0026 C | fs |

The power-up runs used the channel at its last committed state with this core, and a nodeset
of 0.5 VDD on VG in every channel bench. With the old nodeset of 0.44 VDD the stability and sweep
benches at ss_cold fell back to a transient operating point. Four mismatch samples of the
power-up bench at ss_cold cannot be judged yet, because its reference channel is a second
instance with its own mismatch. Read from each sample's own output between 1 and 3 ms, with the
3.75 ms time constant, their error at 1 ms is 0.020 C or less (one sample's reference channel
did not converge).

Status: the power-up rows pass at every point above. Still open:

- The kit does not model the junction of an n-well to the substrate. The lower capacitors' well,
  the switch's and the dummy's all sit on VG, and every picoampere they leak moves the balance
  by 0.16 mV at ss_cold (`balance_mv_per_pa`), about 0.03 C at 1 ms.
- No mismatch of gate current is modelled either. A 1 % excess in the lower capacitor's gate
  current moves the balance by 0.20 mV at ss_cold and 0.51 mV at ff_hot (`balance_mv_per_pct`).
- The operating point of VG is only reliable to about 30 uV, about 0.01 C at VSENSE.

# Current sources below saturation at ff_hot

At ff_hot the lv NMOS threshold is low enough that a 1/4 um unit carries its 20 nA at a VGS of
about 90 mV. The NBIAS diode sat at 91 mV and the CMFB diodes at 95 and 109 mV, against a VDSsat
of 124 mV. The NMOS DAC's divider node SPLIT sat at 0.100 V and the first-stage nodes S1P and S1N
at 0.146 to 0.150 V, so the unit cells ran with 46 to 50 mV of VDS against 121 mV. Units steered
to S1P carried 0.730 nA and those to S1N 0.759 nA, 4 % apart.

The diodes were mended first. Every NMOS on NBIAS and on the CMFB node is now a 0.5/8 um unit,
four times the current density of the old 1/4 um unit, and the NBIAS diode also carries the
VSG/R share (Trim span short at 0 C). The bias boost is switched at its sources (Bias boost during
preset).

The DAC took three recorded attempts. A unit cell's source sits at about UT ln(k I_NBIAS / I_cell)
above VSS whatever lies below it, with k the cell's width over the diode's, so stacking the cells
does not lower SPLIT. At 0.67 nA a cell against 31 nA in the diode this is 4.6 UT at ff_hot, and
the cell needs another 4.2 UT of VDS, so S1 had to reach about 0.26 V there.

1. A 1/10 um second-stage NMOS lifted S1 to 0.287 V at ff_hot and a 10/4 um pair kept its VSD.
   The cells had 30 mV of margin, but the second stage ran in moderate inversion with a VDSsat of
   0.2 V. With VREF at 0.1875 V it sat 10 mV below saturation, the amplifier's own gain fell to
   54 dB at ff_hot (46 dB at VREF 0.17 V), and in the channel sweep at ff_hot the output bent
   below 0.2 V, 5.1 C off the straight line over 0 to 70 C.
2. A 0.15/0.2 um second-stage NMOS, whose short channel has a higher threshold, gave the same S1
   in weak inversion, with a 10/8 um pair. S1 then spread from 0.273 V at ff_hot to 0.462 V at
   ss_cold, which left the pair 10 mV at ss_cold, and the half cell stayed 6 mV below saturation
   at ff_hot.
3. The DAC now sources its current from VDD through a PMOS divider. Inside the DAC, four NBIAS
   units in series sink a quarter of the unit current from a PMOS diode, and the divider mirrors
   that diode, so the DAC still follows NBIAS. The cells keep 0.3 V or more of VSD above S1, the
   second stage is back to 2/4 um in weak inversion and the pair to 20/2 um. A cell that is on
   feeds S1N, the same sign as the old sink on S1P, and the first-stage fixed loads grew to 1.67
   NBIAS units to take the DAC's current. In the channel sweep at ff_hot the output now stays
   within 0.42 C of the straight line over 0 to 70 C. This version is kept.

The block benches print VDS - VDSsat of every current source and gain device (sat_*_mv). The
devices that run below saturation by design are the DAC foot and its trim stack, the half cell's
upper unit, the lower three units of the DAC's reference stack, the lower units of each fixed
first-stage load and the bias boost's source switches.

## Result

Smallest VDS - VDSsat in mV, ota_loop and trim_dac block benches on the schematic, vref 0.1875 V.
The grid is tt, ss_cold and ff_hot at 0.75 and 0.85 V, 0 and 70 C; the crossings are sf, fs and
the three crossing corners.

| device | tt | ss_cold | ff_hot | worst of the grid and crossings |
|---|---|---|---|---|
| OTA tail | 249 | 145 | 350 | 124, ss_cold_fast_passives (102 at vref 0.21 V) |
| OTA input pair | 104 | 136 | 64 | 58, sf (40 at vref 0.17 V) |
| OTA fixed load, single unit | 106 | 172 | 50 | 27, ff_hot_slow_passives |
| OTA fixed load, upper of one over two | 94 | 161 | 37 | 14, ff_hot_slow_passives |
| OTA common-mode load | 102 | 172 | 40 | 20, ff_hot_slow_passives |
| OTA second stage, gain device | 62 | 88 | 33 | 33, ff_hot (16 at vref 0.17 V) |
| OTA second-stage sources | 500 | 457 | 544 | 421, ff_hot_low_supply at vref 0.21 V |
| CMFB tail | 250 | 143 | 353 | 100, ss_cold_fast_passives at vref 0.21 V |
| CMFB pair | 106 | 137 | 56 | 38, ff_hot at vref 0.17 V |
| CMFB diodes | 98 | 163 | 34 | 11, ff_hot_slow_passives |
| NBIAS diode | 89 | 163 | 24 | 2.4, ff_hot_slow_passives |
| PBIAS diode | 212 | 285 | 142 | 120, ff_hot_slow_passives |
| bias feeds | 226 | 81 | 364 | 38, ss_cold_fast_passives |
| bias PTAT pair | 279 | 195 | 360 | 169, ss_cold_fast_passives |
| bias follower | 355 | 478 | 240 | 190, ff_hot_slow_passives |
| DAC cells, worst of 31 | 401 | 322 | 469 | 296, ss_cold_fast_passives |
| DAC half cell, output unit | 382 | 306 | 449 | 280, ss_cold_fast_passives |
| DAC reference stack, upper unit | 346 | 252 | 438 | 229, ss_cold_fast_passives |
| DAC PMOS diode | 180 | 260 | 103 | 82, ff_hot_slow_passives |

The units steered to S1N and to S1P now carry the same current within 1e-4 % at every corner
(unit_s1n_over_s1p_pct).

Status: every current source and gain device is in saturation at every point of the grid and the
crossings, with vref from 0.17 to 0.21 V. The NBIAS diode keeps only 2.4 mV at ff_hot with slow
passives. The output common mode moves from 11.5 mV below VREF (ff_hot) to 7.2 mV above it
(ss_cold), because the fixed loads follow NBIAS and its VSG/R share while the pair follows PBIAS.

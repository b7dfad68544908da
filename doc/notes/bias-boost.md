# Bias boost during preset

Extra sinks on PBIAS during preset ran at about 0.47 V of drain voltage against 0.16 V on the
NBIAS diode. The drain-induced barrier lowering between the two upset the PTAT loop, which settled
at 3.3 times its current (662 nA of supply while boosted). The PBIAS boost was removed.

The NBIAS boost added four diode units and their feeds through gate switches. Switched out, these
units sat at VGS = 0 with NBIAS only 0.09 to 0.22 V above VSS, and still sank about 1 % of a
unit each. With their gate switch they took 8.2 nA beside the 20.5 nA unit diode at ff_hot,
which moved NBIAS by 18 mV and made the reference current fall with temperature at ff_hot with
slow passives.

Fix: the extra diodes keep their gates on NBIAS and are switched at their sources, through two
minimum-length NMOS in series, and their feeds through two PMOS in series. Off, the switches
alone set the leakage. The PMOS switches are 2 um wide, because at 0.3 um their drop at 120 nA
starved the feeds and NBIAS fell 7.6 mV while boosted. Six feeds serve the four diodes, because
the NBIAS diode also carries the VSG/R share.

Status: fixed. In the bias bench on the schematic, boosting moves NBIAS by +0.2 mV at tt, -4.7 mV
at ss_cold and +8.8 mV at ff_hot (+26.6 mV before at ff_hot with slow passives, now +8.3 mV), and
NBIAS settles within 0.35 mV 262 us after a 1 us ramp at ff_hot, 343 us at ff_hot with slow
passives. There the PTAT unit now rises from 12.0 to 17.3 nA between 0 and 70 C, and NBIAS sits at
131 mV instead of 62 mV.

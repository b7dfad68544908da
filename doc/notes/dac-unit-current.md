# Trim DAC unit current too small

The first MOS current divider, one unit device under 31 in parallel, gave 0.597 nA a unit at tt.
With the PTAT bias at its lowest at 0 C this spans only about 7.4 mV.

Fix: a stack of eight unit devices in parallel with the divider foot raised the total by about
12 %, giving 0.666 nA a unit and about 8.9 mV of span at ss_cold.

Status: superseded. Run mode in the channel later showed 7.0 mV at ss_cold, because the span
follows n UT and the pair's gm, not the unit current alone. The foot trim was removed when the
DAC reference was reworked (Trim span short at 0 C).

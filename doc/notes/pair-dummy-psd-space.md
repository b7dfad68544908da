# pSD space between a pair and its own dummies

The first DRC of the drawn common-mode feedback amplifier reported 2 errors of pSD.b (minimum pSD
space 0.31 um) beside its input pair. Its fingers are 5 um wide, as in the schematic, and run
B A A B with the drains at the outer ends, so the end dummies cannot share the pair's diffusion.
Each dummy is a PCell of its own, 0.4 um from the pair at first. The kit's pmos PCell draws pSD
0.18 um beyond its active area, which left a pSD gap of only 0.04 um between pair and dummy.

Fix: one pSD box covers the pair and both dummies, so the gaps merge. The diffusion gap is then
limited only by the active space (0.21 um) and the Metal1 of the via pads beside it. It is now
0.25 um, which puts each dummy gate 0.93 um from the nearest pair finger.

# Minimum metal area at single via stacks

The first DRC of the drawn amplifier reported 54 errors of M1.d (minimum Metal1 area 0.09 um2),
2 of M2.d and 4 of M4.d (0.144 um2). The kit's via_stack PCell with one via draws a Metal1 pad of
0.29 x 0.21 um (0.061 um2) and Metal2 to Metal4 pads of 0.29 x 0.2 um (0.058 um2). A pad that no
strip, bar or track merges with, such as a gate contact below a Metal2 bar or a Metal4 pad inside
a stack up to Metal5, is then too small.

Fix: every such pad gets a box of its own around the stack, 0.36 x 0.26 um on Metal1 and
0.4 x 0.4 um on Metal2 and Metal4. Pads that join a strip, a rail or a track need nothing.

# Off-grid stripes in the folded averaging resistors

The averaging segments of the common-mode feedback amplifier were folded from one bend of 790 um
into fifteen bends, at first with l = 98.157 um, the length that gives the model's leff of the
single bend. The first DRC then reported 3,724 errors of the 5 nm drawing grid (rule 3.1) on
PolyRes, Cont, SalBlock, EXTBlock, nSD and pSD, and on the substrate ties above the segments,
which are placed from the segment's top edge.

With a poly space under 0.4 um and more than two stripes, the kit's rhigh PCell moves its contacts
out of the body and shortens every stripe by 90 nm here. The stripe ends then lie at l + 0.61 um
from the origin, so an l off the 5 nm grid puts every bend off the grid.

Fix: l = 98.16 um in both the PCell and the schematic. Its leff is 27 ppm above that of the single
bend, and a tt operating point at 37 C gives 5.00219 MOhm per segment against 5.00205 MOhm.

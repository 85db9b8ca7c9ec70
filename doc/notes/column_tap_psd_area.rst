Substrate taps of the drawn column under the pSD area rule
==========================================================

The first draw of the column failed DRC on pSD.k (minimum pSD area 0.25 um2) at
every substrate tap, 20 in the column (signoff run signoff/column.toml --only drc,
KLayout deck). A tap was a 0.36 um by 0.5 um island of Activ, and Magic's GDS
output grows pSD only 0.03 um around a tap, which gave 0.23 um2.

Each substrate tap is now 0.44 um by 0.56 um of Activ, so its pSD is 0.5 um by
0.62 um (0.31 um2). The nwell taps keep 0.36 um, since the rule is on pSD alone.

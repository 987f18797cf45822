# Middle of the bias pair array too far from a substrate tie

The kit's rule LU.b allows no part of an n+ diffusion outside NWell more than 20 um from a substrate tie. In the drawn thistle_bias, and so in the flat thistle_dac, the three middle units of the pair array (xmn1 and the xmn2 units above and below it) broke it at two places. Sign-off's drc check passed, because the kit's deck flags only a diffusion shape that no tie's 20 um zone touches at all.

## Cause

The p+ ring was the array's only tie. The ring is about 50 x 52 um, which put the middle of the array up to 24.85 um from it.

## Fix

A p+ tap on vss runs up each of the two gaps between unit columns, from the ring's foot to the top of the array. A first tap 0.8 um wide lay 0.16 um from the units' thick oxide, under the 0.27 um of rule TGO.b. At 0.5 um wide it keeps 0.31 um.

A scratch KLayout script, not part of CI, subtracts the ties grown by 20 um from the n+ diffusion in PWell. With the taps it finds nothing left in any drawn block, and puts the farthest n+ diffusion of thistle_bias 9.83 um from a tie. The kit's full deck (run_drc.py) on thistle_bias then reported only the density rules it had reported before. `signoff run signoff/thistle_bias.toml --only drc,lvs,pex` and the same for thistle_dac passed.

# Small pivots filled the extracted matrices

Every bench on the redrawn core ran two to three times longer than on the first drawing, and four to seven times longer at ss_cold than at tt. In the clean-clone CI run of 7111f99 the function bench on the flat macro took 776 s at ss_cold and make test 1926 s, over CI's 30 minutes.

## Cause

Most of the time went into the sparse factorisation, not into Newton iterations. At ss_cold the flat macro's function run took 11,213 iterations and spent 450 s of its 508 s factoring, 40 ms a factorisation against 6.7 ms at tt with the same iteration count. ngspice refuses pivots under pivtol, 1e-13 by default. At -40 C the conductances of the off devices and the floating nets' 1e15 ohm ties lie below that, so Sparse took other pivots and filled the matrix to 66,575 non-zeroes at ss_cold and 25,703 at tt.

## Fix

Every configuration sets pivtol=1e-18 with its other options. The fill falls to 5,857 non-zeroes at both corners, and the flat macro's function run takes 46 s at ss_cold and 45 s at tt, each alone, with every printed value and track_lsb unchanged to the last digit (0.196959 and 0.343608 LSB).

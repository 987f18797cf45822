# Dead-bias fault reported as no value

The first run of the planted dead-bias fault failed all four of its entries, although function, wake, startup and current each printed their error and withheld their figure on the patched copy.

## Cause

A fault entry on a row needs that row to go from met to missed. A withheld figure leaves the row without a value, which signoff counts as an error of the run and not as a miss, so no row moved from pass to fail.

## Fix

Each of the four entries now runs its bench at tt on the patched copy through `signoff sim` and requires the bench's own message, such as "bias current under 80% of nominal, track_lsb withheld". The benches still withhold their figures from a dead bias.

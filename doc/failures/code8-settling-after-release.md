# Code 8 settles slowly after pd release

After the wake repairs, `make crossings` gave row function 1.095 LSB at ff, 3.6 V, 125 C with worst-case passives, over its 1.0 LSB limit. At the CI corners the same bench gave 0.338, 0.190 and 0.326 LSB on the extraction, against 0.063, 0.052 and 0.107 LSB before the repairs.

## Cause

The function bench releases pd at 30 us and reads code 8 from 39 to 40 us. In power-down the output gate first is now held near 2.6 V, so at release Xdrive holds out low and the Miller loop brings out up from below. At code 8 out sits at 9 mV, Xdrive works deep in triode, and the last few mV are settled by a first stage that sees only that small error. In a plot of the crossing's transient first fell from 1.2 V at 31 us to 0.77 V at 40 us while out rose from 2.6 to 8.0 mV of its 9.3 mV. The rows that hold wake time (code 1023) and wake overshoot are met, since there the error is large and the loop slews.

## Attempts

- A second NMOS follower under the first, so that first waits at about 1.6 V in place of 2.6 V. Its first cut left the node between the followers floating in operation, charged from power-down, so the lower follower stayed on and pulled first up, and function withheld its figure with the span 9% short at tt. With that node emptied by a switch on pdb, function at the crossing read 1.118 LSB (`signoff sim crossings/thistle_crossings.toml function --corner ff_hot_wcs`), since the slow part is the last approach and not the start.
- A faster well filter, 125 kOhm in place of 500 kOhm, to rule out the well's recovery. Function read 1.392 LSB at the crossing and 0.354 LSB at tt, and psrr_100k fell to 51.8 dB at tt (`signoff sim` with `--schematic`).

Both were taken back. The case stands in signoff/pending. The candidate fix is to hold first in power-down near Xdrive's operating point, with a small diode-connected copy of Xdrive fed by a trickle of about 0.1 uA that is switched out in operation, so that code 8 starts from nearly its final state.

# Slow whole-DAC code sweep

The linearity bench sweeps every code of the whole DAC in one .dc of a code source, each point starting from the last, twice a run after a trim of 9 to 17 calls. The code source drives the pins through 1 kOhm, so a point where several bits change starts Newton far from its solution, and ngspice then falls back to dynamic gmin stepping.

In code order this fallback came at one point in eight, as the review had found. We measured the same sweep in Gray order, where exactly one bit changes from one point to the next. Both ran at tt with words 16, codes 0 to 1023, one ngspice thread each, side by side.

| Order | Time | Gmin-stepping fallbacks |
|---|---|---|
| code order | 232 s | 135 |
| Gray order | 135 s | 68 |

The bench sweeps in Gray order. The Gray sequence visits all 1024 codes, so the 16 codes outside 8 to 1015 are simulated and screened too, and the fit still uses codes 8 to 1015. Raising itl2 from 50 to 200 made a 256-point sweep slower than the 83 s it took with the default, since a point that does not converge then spends more iterations before the fallback, and we stopped it.

A run of the bench at tt with no mismatch took about 3.5 minutes: under 1 s to load, about 47 s to trim in 13 calls, and 123 to 152 s a sweep, depending on the load of the machine. There the trim keeps every word at 16, and the bench takes the uncalibrated figures from the calibrated sweep, since a repeated .dc from its own operating point gives the same points.

Mismatch makes the sweep much slower, and this is still open.

| Run | Trim | Calibrated sweep | Uncalibrated sweep | Total |
|---|---|---|---|---|
| tt, no mismatch | 46 s, 13 calls | 152 s | taken from the calibrated sweep | 3.3 min |
| tt, sample 1 | 55 s, 15 calls | 499 s | 428 s | 16.4 min |

Sample 1 comes close to the bench's limit of 20 minutes, and 16 samples at that rate cost over four CPU hours. The split sweep of the design review's R14 (thistle_core alone and the buffer's DC transfer, combined) is the next step.

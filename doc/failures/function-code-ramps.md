# Function bench slowed by its code ramps

The function bench on the assembled macro's flat extraction took 881 s at ss_cold in the clean-clone CI run of a194ef6, against a budget of 6 minutes for the whole configuration.

## Cause

Each code change was a 1 ns ramp of codeval, which the pins' sources read through floor(). On the way from 8 to 1015 codeval passed every code between, so the low bits' sources toggled hundreds of times within the nanosecond, and ngspice followed them in steps of 2 to 9 ps. The pins' 1 kOhm and 5 pF smooth those toggles away, so they only cost time. Each Newton step is also dear on the flat extraction, since its 2,983 coupling capacitors tie 364 nets together and the sparse factorisation fills in to 66,575 non-zeroes.

## Fix

Each code change now takes 1 ps, so that a pin's source goes straight to its new level and its 5 ns edge comes from the pin's RC alone. On the three extracted blocks at tt the settled values, and so track_lsb (0.347 LSB), are unchanged to the printed digit, and two runs side by side took 90 s against 126 s. The flat macro's run at ss_cold then took 508 s on its own, still most of the configuration's budget, and doc/failures/small-pivots.md gives the larger cause.

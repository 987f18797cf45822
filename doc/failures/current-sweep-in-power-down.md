# Current sweep ran in power-down

The first run of bench current at tt withheld iq_ua because the bias read under 80% of nominal over the whole code sweep, and the peak supply plus reference current read 80 pA.

## Cause

The pd source was a PWL that starts high and falls at 5 us. A .dc analysis takes a PWL source at its time-zero value, so every swept point was in power-down, with the ladder's switches at vss and the bias off. The transient part of the bench was correct.

## Fix

The pd source carries `dc 0` beside its PWL, so the sweeps run with pd low and the transient still releases pd at 5 us. The bench also checks every swept point (out within 5 mV of the ladder node, under 1 mA from vdd) and reports the lowest bias ratio of each sweep. At tt it now gives 161 uA at code 725 with words 11.

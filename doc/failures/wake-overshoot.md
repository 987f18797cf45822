# Output overshoot on wake

On pd release at code 1023 out rose through a plateau near 0.4 V to 1.30 V before it settled at 1.18 V, 124 mV over its final value at tt. A regulator that follows the reference would copy that overshoot.

## Cause

Two things added up, found with the wake bench's nodes plotted at tt.

- The bias start-up collapsed once. The pd edge coupled through the 100 um gates of the trickle devices xmpc and xpull and pulled the cascode gate nc to -0.6 V and kick to -0.4 V. The kick turned off about 0.25 us after release, while nc was still near 0.1 V, so the bias cascodes were off and the loop current fell to 0.3 uA before it recovered. The buffer sat on a plateau meanwhile.
- The buffer then slewed up with Xdrive off. Its gate first starts at vss after power-down, and a load of 40 uA into 10 pF and the Miller capacitor slews at about 2.9 V/us, close to the tail's rate of 10 uA into 4 pF. The first stage's spare current was nearly zero, so first stayed near 0.3 V through the slew. At the end of the slew first had to climb to 0.62 V from the tail current alone, and out went on rising for about 0.1 us. A code step from 8 to 1015 does not show this, since first starts at its operating point there.

## Fix

- The trickle devices of the bias are long PMOS with their gates on vss, switched by a short 0.5 x 1 um PMOS on pd, so the pd edge no longer kicks nc or kick. The nc trickle is five times larger, a few uA, with xncb five times wider, so nc is up before the kick ends. The bias current now rises once and settles without a dip.
- Xload carries 60 uA in place of 40 uA. The output stage then slews faster than the tail can drive the Miller capacitor, so Xdrive stays on through a code step. This alone brought pd release at code 1023 to 0.7 mV, but the wake bench's lower codes still overshot by 432 mV (code 64) and 135 mV (code 512) at tt, since out reaches a low final value before first has left vss.
- In power-down an NMOS follower on pd now holds first at about 2.6 V, so Xdrive holds out low and at release the Miller loop slews out up with Xdrive on throughout. A first try pulled first to vdd with a PMOS and drew 78 uA at ff_hot through Xinp, the tail, Xinn and the mirror gate's pull-down, so that pull-down is gone and the mirror gates rise with the pair in power-down. With first at vdd the tail also fell from vdd at release, and its coupling into the filtered input well (see the note on supply ripple) left out drifting 0.6 mV over 20 us at code 64. The follower's lower level and a larger well capacitor cut that to 0.2 mV.
- The larger output current lowers the loop gain at code 8, where Xdrive works at 9 mV, and INL at tt moved from 0.063 to 0.077 LSB in the linearity bench at tt on the schematic buffer.

The wake bench in `signoff run signoff/thistle.toml`, with the three blocks extracted, now gives overshoot_mv of 1.39, 1.21 and 1.48 mV at tt, ss_cold and ff_hot, worst on the 10 us supply ramp. The steps above were taken one at a time with `signoff sim signoff/thistle.toml wake`, on the extracted core with the buffer and bias as schematics.

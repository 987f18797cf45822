# Undershoot on a code step at ff_hot

With the wake repairs in place the step bench gave 8.8 mV of undershoot on 768 to 256 at ff_hot and 4.4 mV of overshoot on 256 to 768, against 2.5 mV at tt.

## Cause

The ladder node itself sagged 12.6 mV below its final value for about 200 ns while out slewed down. With the buffer's input fed from a copy of the ladder node, the ladder showed no sag and out undershot by 1.6 mV, so the buffer's input was kicking the ladder. While slewing, Xinp carries the whole tail current, and as the pair comes back into balance its source-gate voltage falls by some tens of mV. The 100u x 4u gate coupled that change into the ladder node, whose source resistance is 24 kOhm, and out followed it. ff_hot slews fastest, so it showed the most.

## Fix

The pair is now 60u x 3u in six fingers, 180 um2 in place of 400 um2. The undershoot at ff_hot fell to 0.36 mV in `signoff sim signoff/thistle.toml step` with the buffer and bias as schematics, and step_overshoot reads 0.065 mV at ff_hot in `signoff run signoff/thistle.toml` with the three blocks extracted. Other sizes tried in a copy of the ff_hot step deck gave 6.0 mV at 100u x 2u, 3.6 mV at 80u x 2u and 1.1 mV at 60u x 2u. The smaller gate raises flicker noise, and noise at tt moved from 12.1 to 13.2 uV. The lower input capacitance also raised the phase margin at tt from 74 to 81 degrees.

# Carry glitch from make-before-break drivers

The first drivers made each leg's onb with a NAND of the code and pdb and its on with one inverter after it. On the carry 512 to 511 the ladder node dipped 38.8 mV and out 10.9 mV for about 70 ns, 1.16 nV s on the extracted core, over the 1 nV s of row glitch.

## Cause

Both transmission gates of a leg were driven by the one pair on and onb. A falling bit turned its vss side on one inverter delay before its vref side let go, so the leg shorted vref to vss through the two gates, 12 to 15 mA for a few ns in a one-leg deck. A rising bit moved two gate delays after its code edge and a falling bit one. On 512 to 511, bit 9 fell before bits 0 to 8 rose.

## Fix

Each transmission gate now has its own gate pair. The request NAND drives the vref side's gate through an inverter with a 6 um pull-down and a 1 um pull-up, and the vss side's gate through one more inverter of the same skew, so each side's gate falls below threshold before the other side's rises past it. The request stage's pull-up sets the two directions' delays against each other. A first driver of the same aim used a cross-coupled NOR and NAND and met the glitch, but its loop slowed every DC code sweep (doc/failures/driver-dc-sweep.md).

Attempts that failed, each in a one-leg deck or the schematic step bench:

- A 14-transistor cross-coupled driver that shared the code and pdb stack between the two sides overlapped on a falling bit, 0.5 mA at tt and 1.5 mA at ff_hot, since the vref side's pull-down reached vss through the other side's node.
- In the cross-coupled driver, a 1 um request pull-up left falling bits 1.2 ns late, 0.73 and 1.08 nV s at tt, and a 2 um request pull-down stack moved the balance the wrong way.

# Wrong vss-side switch figure

Once the route resistors left the core's schematic, the linearity bench took the bit-9 switch's current from the reference pin. At ss_cold it then printed 4.86 ohm for the vss side of the switch, against 20.0 ohm on the vref side.

## Cause

At code 511 the reference current does not all return through the bit-9 leg. The calibration ladders of bits 6 to 8, whose bits are on, sink their own current to vss through their trim switches, so the pin current overstated the leg current. At code 512 every path from vref runs through the bit-9 switch's vref side, its own calibration ladder included, so that figure stays exact.

## Fix

The bench prints the vref side alone, as switch_vref_ohm. The vss side is covered by the linearity rows, which see any imbalance as a bit-weight error.

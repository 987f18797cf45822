# The verification's codes overflowed the linearity deck's slots

The first mismatch run of the linearity bench with the production flow (`signoff sim signoff/thistle.toml linearity --corner tt --samples 16`) stopped on every sample whose words left 16 with "a trim call asked for 10 codes, the deck has 8 slots". Only the nominal run and sample 7, whose fused words were all 16, gave figures.

## Cause

The bench simulates the ten verification codes at the fused words in one .dc, since the operating point of a .dc costs as much as several further points. The deck's code source selects among eight slot sources, sized for the seven codes of the procedure's first call.

## Fix

The deck has ten slots. The whole-circuit agreement check, which uses eight, is unchanged.

# TopVia1 too close to the edge of its TopMetal1

The first drawing of the buffer's and bias's own vss route put a 4 x 4 um TopVia1 area at each end of its 4 um TopMetal1 wire. DRC of the macro (`signoff run signoff/thistle_dac.toml --only drc,lvs,lef`) found 30 violations of rule TV1.d, TopMetal1 enclosure of TopVia1 of at least 0.42 um.

## Cause

Magic fills a via area with as many cuts as its own rules allow, 5 x 5 at 0.84 um pitch in 4 um, which leaves the outer cuts 0.11 um inside the area's edge. The area was as wide as the wire, so the wire enclosed those cuts by the same 0.11 um.

## Fix

Each TopVia1 area is 3.86 um, which holds 4 x 4 cuts 0.46 um inside the wire's edge. DRC then found no errors, and LVS and the LEF check passed.

# Model bench hung on a deck without the route parameters

In the clean-clone CI run of a194ef6 the model bench had not finished after 20 minutes, at every corner. The run was put down to slow DC sweeps, but the sweeps had finished, and ngspice sat idle on the compiled model's deck.

## Cause

When the route resistors moved from the macro's schematic into benches/dac_pins.spice, they took the parameters route_vref_ohm and route_vss_ohm with them. The model bench's second deck, the compiled model alone, includes dac_pins.spice but not the route report, so ngspice met undefined parameters on loading it. In pipe mode it then stopped answering, and the bench waited for it with no time-out of its own.

## Fix

The model's deck includes the route report like every other deck, and the model sits on the bench's vss node behind the same route as the transistors. The bench then finished at tt in 265 s (`signoff sim signoff/thistle.toml model --corner tt --samples 0`, extracted blocks) with error_lsb 0.099 LSB.

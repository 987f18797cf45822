# Temperature and reset in one ngspice process

The linearity bench trims at 3.3 V and 27 C and then moves to the corner's supply and temperature in the same ngspice process, so that trimming and checking see one mismatch draw. The supply moves by alterparam and reset, so that the code and trim pin levels follow it.

A short check at tt, with the whole DAC at code 512 and words 16, showed that reset returns the circuit to the temperature of the deck's .temp line. An option temp given before the reset would have been lost, and the sweep run at 27 C with no message. The bench therefore sets the temperature after each reset.

The same check confirmed that a temperature set inside the process reaches the models, and that reset keeps the mismatch draw.

| Case | out at code 512 | Bias current |
|---|---|---|
| 27 C | 590.416338 mV | 4.743 uA |
| option temp=125 after an operating point at 27 C | 590.342058 mV | 6.129 uA |
| fresh run with .temp 125 | 590.342058 mV | 6.129 uA |
| reset after 125 C, no new temperature | 590.416338 mV | 4.743 uA |
| sample 3, 3.3 V | 590.431499 mV | 4.643 uA |
| sample 3, after 3.0 V and back to 3.3 V | 590.431499 mV | 4.643 uA |

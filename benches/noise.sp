thistle-trim output noise at midscale

.include ../ip/thistle_dac.spice
.include $ROOT/benches/dac_pins.spice
.include $ROOT/build/layout/thistle_dac_routes.spice

* SUPPLY, POWER-DOWN AND CODE
vsupply vdd 0 {vdd}
vrefsource vrefpin 0 {vref}
vpd pdsource 0 0
vcode codeval 0 512

xdut vdd vss vref out pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_dac

.control
set num_threads=1
op

* LIVE-BIAS GUARD
* A dead buffer is quieter than a live one, so the figure needs the bias at
* 80% of nominal and out within 5 mV of the ladder from this same point.
let ibias = (v(xdut.xbias.rtop) - v(xdut.xbias.rbot)) * (-i(vreplica))
let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
let error = v(out) - v(xdut.ladder)
let ibias_ua = ibias * 1e6
let nominal_ua = nominal * 1e6
let error_mv = error * 1e3
echo "ibias_ua = $&ibias_ua"
echo "ibias_nominal_ua = $&nominal_ua"
echo "offset_op_mv = $&error_mv"
set live = 0
if ibias ge 0.8 * nominal and abs(error) le 5m
  set live = 1
end

* The reference source is ideal and its 1 ohm is noiseless, so only the
* ladder, switches, buffer and bias make noise. .noise needs an ac value on
* its input source, which sets only the input-referred plot.
alter @vrefsource[acmag] = 1
noise v(out) vrefsource dec 50 10 100k

* SPECTRUM FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

setplot noise2
let noise = onoise_total * 1e6
if $live = 1
  echo "noise_uv = $&noise"
else
  echo "error: bias or buffer not live at the operating point, noise_uv withheld"
end
.endc
.end

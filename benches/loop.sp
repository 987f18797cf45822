thistle-trim buffer loop gain at codes 8, 512 and 1015

.include ../ip/thistle_dac.spice
.include $ROOT/benches/dac_pins.spice
.include $ROOT/build/layout/thistle_dac_routes.spice

* SUPPLY, POWER-DOWN AND CODE
vsupply vdd 0 {vdd}
vrefsource vrefpin 0 {vref}
vpd pdsource 0 0
vcode codeval 0 8

* MACRO WITH ITS LOOP BROKEN
* The blocks are wired as in thistle_dac, with a series voltage source from
* the buffer's out to its fb pin. The input gate's impedance stays well above
* the output's up to the unity-gain frequency, so -v(out)/v(fb) is the loop
* gain, and the operating point is the closed loop's own.
xcore vdd vss vref ladder pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_core
xamp vdd vssanalog ladder fb out pd ibias thistle_buffer
xbias vdd vssanalog pd ibias thistle_bias
rroutevssanalog vssanalog 0 {route_vss_analog_ohm}
cibias ibias 0 20f
vinject fb out dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let codes = vector(3)
let codes[0] = 8
let codes[1] = 512
let codes[2] = 1015
let worst = 1000
let index = 0
set live = 1
while index < 3
  let code = codes[index]
  alter vcode dc = $&code
  op

  * live-bias guard from this operating point
  let ibias = (v(xbias.rtop) - v(xbias.rbot)) * (-i(vreplica))
  let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
  let error = v(out) - v(ladder)
  let ibias_ua = ibias * 1e6
  let error_mv = error * 1e3
  echo "code $&code: ibias $&ibias_ua uA, out - inp $&error_mv mV"
  if ibias lt 0.8 * nominal or abs(error) gt 5m
    set live = 0
  end

  ac dec 40 10 1g
  let gain = -v(out) / v(fb)
  let gain_db = vdb(gain)
  let gain_phase = cph(gain) * 180 / pi
  wrdata loop_code{$&code}.txt gain_db gain_phase
  let unity = -1
  meas ac unity when gain_db=0 fall=1
  meas ac phase_unity find gain_phase at=unity
  let margin = 180 + phase_unity
  if unity lt 0
    set live = 0
  end
  echo "pm_code$&code = $&margin"
  if margin lt worst
    let worst = margin
  end
  setplot const
  let index = index + 1
end
if $live = 1
  echo "pm_deg = $&worst"
else
  echo "error: a dead bias, a buffer off its input or no unity crossing, pm_deg withheld"
end
.endc
.end

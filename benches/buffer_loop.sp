thistle-trim drawn buffer loop gain at inputs near codes 8, 512 and 1015

* The drawn bias is signed off in its own configuration, so this one does not supply it.
.include $ROOT/build/extracted/thistle_bias_merged.spice

* SUPPLY, POWER-DOWN AND INPUT
vsupply vdd 0 {vdd}
vpd pd 0 0
vcode codeval 0 8
bladder ladder 0 v=v(codeval)/1024*{vref}
xladder ladder inp 0 rppd w=1u l=93.145u     ; one main-ladder unit, the ladder's 24 kOhm output resistance

* BUFFER WITH ITS LOOP BROKEN
* A series source from out to fb breaks the loop. The input gate's impedance
* stays well above the output's up to the unity-gain frequency, so
* -v(out)/v(fb) is the loop gain, and the operating point is the closed loop's.
xamp vdd 0 inp fb out pd ibias thistle_buffer
xbias vdd 0 pd ibias thistle_bias
cibias ibias 0 20f                           ; the macro's estimated route from bias to buffer
cload out 0 10p                              ; the specified load
vinject fb out dc 0 ac 1

* BIAS MONITOR
* A replica of the bias resistor at 1 V gives its value at the corner, so
* V(rtop, rbot) turns into the bias current. Its drop is PTAT, 0.1965 mV/K.
xreplica replica 0 0 rppd w=1u l=48u         ; the bias resistor's size
vreplica replica 0 1
bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1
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
  let error = v(out) - v(inp)
  let ibias_ua = ibias * 1e6
  let error_mv = error * 1e3
  echo "ibias_ua_code$&code = $&ibias_ua"
  echo "offset_mv_code$&code = $&error_mv"
  if ibias lt 0.8 * nominal or abs(error) gt 5m
    set live = 0
  end

  ac dec 40 10 1g
  let gain = -v(out) / v(fb)
  let gain_db = vdb(gain)
  let gain_phase = cph(gain) * 180 / pi
  let unity = -1
  meas ac unity when gain_db=0 fall=1
  meas ac phase_unity find gain_phase at=unity
  let margin = 180 + phase_unity
  let unity_khz = unity / 1e3
  if unity lt 0
    set live = 0
  end
  echo "unity_khz_code$&code = $&unity_khz"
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

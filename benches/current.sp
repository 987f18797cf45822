thistle-trim supply plus reference current over every code

.include ../ip/thistle_dac.spice
.include $ROOT/benches/dac_pins.spice

* SUPPLY, POWER-DOWN AND CODE
* pd is released in the transient; the dc value holds it low for the code sweeps.
vsupply vdd 0 {vdd}
vpd pdsource 0 dc 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
vcode codeval 0 725

xdut vdd 0 vref out pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_dac

.control
set num_threads=1

* SETTLED TRANSIENT
* A failed operating point can leave the bias off, so the idle figure first
* comes from a transient after pd release, with its bias checked.
save i(vsupply) i(vrefsource) v(out) v(xdut.ladder) v(xdut.xbias.rtop) v(xdut.xbias.rbot) i(vreplica) v(kelvin)
tran 20n 40u 0 100n
let total = -(i(vsupply) + i(vrefsource))
let ibias = (v(xdut.xbias.rtop) - v(xdut.xbias.rbot)) * (-i(vreplica))
let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
meas tran settled avg total from=35u to=40u
meas tran ibias_tran avg ibias from=35u to=40u
meas tran nominal_tran avg nominal from=35u to=40u
let settled_ua = settled * 1e6
echo "iq_code725_tran_ua = $&settled_ua"
set live = 1
if ibias_tran lt 0.8 * nominal_tran
  set live = 0
end

* EVERY CODE
* Words at 16, then every calibration ladder at 11 and at 21, the words of its
* highest reference current. Every swept point is checked, since a sweep can
* fall into a false solution and keep it.
setplot const
let worst = 0
let words = vector(3)
let words[0] = 16
let words[1] = 11
let words[2] = 21
let index = 0
let bad_points = 0
while index < 3
  let word = words[index]
  alter vword6 dc = $&word
  alter vword7 dc = $&word
  alter vword8 dc = $&word
  alter vword9 dc = $&word
  dc vcode 0 1023 1
  let total = -(i(vsupply) + i(vrefsource))
  let ibias = (v(xdut.xbias.rtop) - v(xdut.xbias.rbot)) * (-i(vreplica))
  let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
  let follow = abs(v(out) - v(xdut.ladder))
  let bias_ratio = vecmin(ibias / nominal)
  let follow_mv = vecmax(follow) * 1e3
  let peak = vecmax(total)
  let peak_ua = peak * 1e6
  let code_peak = 0
  let code_index = 0
  while code_index < 1024
    if total[code_index] eq peak
      let code_peak = code_index
    end
    if follow[code_index] gt 5m or -i(vsupply)[code_index] gt 1m
      let bad_points = bad_points + 1
    end
    let code_index = code_index + 1
  end
  echo "iq_ua_words$&word = $&peak_ua"
  echo "iq_code_words$&word = $&code_peak"
  echo "bias_ratio_words$&word = $&bias_ratio"
  echo "follow_mv_words$&word = $&follow_mv"
  if bias_ratio lt 0.8
    set live = 0
  end
  if peak gt worst
    let worst = peak
  end
  setplot const
  let index = index + 1
end
let iq = worst * 1e6
echo "bad_points = $&bad_points"
if $live = 1
  if bad_points gt 0
    echo "error: a swept point left the buffer's input or drew over 1 mA, iq_ua withheld"
  else
    echo "iq_ua = $&iq"
  end
else
  echo "error: bias under 80% of nominal in the transient or the sweep, iq_ua withheld"
end
.endc
.end

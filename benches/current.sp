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

* SWEEP SCREEN
* A sweep can fall into a false solution and keep it, so every swept point must
* stay within 5 mV of the ladder node and under 1 mA from vdd.
setplot const
let worst = 0
let code_worst = 0
let bad_points = 0
let high6 = 16
let high7 = 16
let high8 = 16
let high9 = 16

* EVERY CODE, WORDS 16
dc vcode 0 1023 1
let total = -(i(vsupply) + i(vrefsource))
let ibias = (v(xdut.xbias.rtop) - v(xdut.xbias.rbot)) * (-i(vreplica))
let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
let follow = abs(v(out) - v(xdut.ladder))
let supply = -i(vsupply)
let bias_ratio = vecmin(ibias / nominal)
let peak = vecmax(total)
let index = 0
while index < 1024
  if total[index] eq peak
    let code_worst = index
  end
  if follow[index] gt 5m or supply[index] gt 1m
    let bad_points = bad_points + 1
  end
  let index = index + 1
end
let peak_ua = peak * 1e6
echo "iq_words16_ua = $&peak_ua"
echo "iq_words16_code = $&code_worst"
echo "bias_ratio_words16 = $&bias_ratio"
if bias_ratio lt 0.8
  set live = 0
end
let worst = peak
setplot const

* HIGHEST-CURRENT WORDS
* Each calibration ladder in turn, the others at 16, at the code of the peak.
* These points are screened too, since a false solution would pick a wrong word.
alter vcode dc = $&code_worst
foreach bit 6 7 8 9
  dc vword$bit 0 31 1
  let total = -(i(vsupply) + i(vrefsource))
  let follow = abs(v(out) - v(xdut.ladder))
  let supply = -i(vsupply)
  let ibias = (v(xdut.xbias.rtop) - v(xdut.xbias.rbot)) * (-i(vreplica))
  let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
  if vecmin(ibias / nominal) lt 0.8
    set live = 0
  end
  let peak = vecmax(total)
  let index = 0
  while index < 32
    if total[index] eq peak
      let high$bit = index
    end
    if follow[index] gt 5m or supply[index] gt 1m
      let bad_points = bad_points + 1
    end
    let index = index + 1
  end
  setplot const
  alter vword$bit dc = 16
end
echo "high_word6 = $&high6"
echo "high_word7 = $&high7"
echo "high_word8 = $&high8"
echo "high_word9 = $&high9"

* EVERY CODE, HIGHEST-CURRENT WORDS
alter vword6 dc = $&high6
alter vword7 dc = $&high7
alter vword8 dc = $&high8
alter vword9 dc = $&high9
dc vcode 0 1023 1
let total = -(i(vsupply) + i(vrefsource))
let ibias = (v(xdut.xbias.rtop) - v(xdut.xbias.rbot)) * (-i(vreplica))
let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
let follow = abs(v(out) - v(xdut.ladder))
let supply = -i(vsupply)
let bias_ratio = vecmin(ibias / nominal)
let peak = vecmax(total)
let code_peak = 0
let index = 0
while index < 1024
  if total[index] eq peak
    let code_peak = index
  end
  if follow[index] gt 5m or supply[index] gt 1m
    let bad_points = bad_points + 1
  end
  let index = index + 1
end
let peak_ua = peak * 1e6
echo "iq_high_ua = $&peak_ua"
echo "iq_high_code = $&code_peak"
echo "bias_ratio_high = $&bias_ratio"
if bias_ratio lt 0.8
  set live = 0
end
if peak gt worst
  let worst = peak
end
setplot const

* FIGURE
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

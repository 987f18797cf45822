thistle-trim supply plus reference current over every code

.include $ROOT/benches/dac_pins.spice
.include $ROOT/build/layout/thistle_dac_routes.spice

* scripts/dc_deck.tcl supplies the models and the three blocks, the core
* without its capacitors.

* SUPPLY, POWER-DOWN AND CODE
* pd is released in the transient; the dc value holds it low for the code sweeps.
vsupply vdd 0 {vdd}
vrefsource vrefpin 0 {vref}
vpd pdsource 0 dc 0 pwl(0 {vdd} 5u {vdd} 5.01u 0)
vcode codeval 0 725

* BLOCKS
* Wired as in thistle_dac, except that the buffer's input meets the ladder
* through rlink and a drive source through rdrive, one of them 1 ohm and the
* other 1 Tohm. The code sweeps then hold the buffer still, and its own
* current against input level comes from a sweep of the drive.
xcore vdd vss vref ladder pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_core
xbuffer vdd vssanalog inp out out pd ibias thistle_buffer
xbias vdd vssanalog pd ibias thistle_bias
rroutevssanalog vssanalog 0 {route_vss_analog_ohm}
cibias ibias 0 20f
rlink ladder inp 1
rdrive drive inp 1e12
vdrive drive 0 0.6

* A 1 Tohm shunt from every node to ground gives nodes that power-down leaves
* floating a DC path; without it the schematic found no operating point in
* power-down. It adds under 4 nA to the supply current.
.option rshunt=1e12

.control
set num_threads=1

* SETTLED TRANSIENT
* A failed operating point can leave the bias off, so the idle figure first
* comes from the whole circuit in a transient after pd release. The core's
* wiring capacitance is left out of this deck, which moves the settling but
* not the settled current.
save i(vsupply) i(vrefsource) v(out) v(ladder) v(inp) v(xbias.rtop) v(xbias.rbot) i(vreplica) v(kelvin)
tran 20n 40u 0 100n
let total = -(i(vsupply) + i(vrefsource))
let ibias = (v(xbias.rtop) - v(xbias.rbot)) * (-i(vreplica))
let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
meas tran settled avg total from=35u to=40u
meas tran ibias_tran avg ibias from=35u to=40u
meas tran nominal_tran avg nominal from=35u to=40u
let settled_ua = settled * 1e6
echo "iq_code725_tran_ua = $&settled_ua"
if ibias_tran lt 0.8 * nominal_tran
  echo "error: bias under 80% of nominal after pd release, iq_ua withheld"
  quit 1
end
set live = 1
setplot const
let bad_points = 0
let buffer_level = vector(1201)
let buffer_held = 0
let worst = 0
let code_worst = 0
let code_high = 0
let agreement = 1
let high6 = 16
let high7 = 16
let high8 = 16
let high9 = 16

* BUFFER AGAINST INPUT LEVEL
* Every 1 mV from 0 to 1.2 V, with the core at code 725. A point more than
* 5 mV off its input above 10 mV, or over 1 mA, counts as a failed point.
alter rlink resistance=1e12
alter rdrive resistance=1
dc vdrive 0 1.2 1m
let buffer_supply = -i(vsupply)
let buffer_follow = abs(v(out) - v(inp))
let ibias = (v(xbias.rtop) - v(xbias.rbot)) * (-i(vreplica))
let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
if vecmin(ibias / nominal) lt 0.8
  set live = 0
end
let index = 0
while index < 1201
  if buffer_supply[index] gt 1m
    let bad_points = bad_points + 1
  end
  if index gt 10 and buffer_follow[index] gt 5m
    let bad_points = bad_points + 1
  end
  let index = index + 1
end
let buffer_level = buffer_supply
let buffer_held = buffer_supply[600]
setplot const

* CODE SWEEPS WITH THE BUFFER HELD AT 0.6 V
* total = reference + supply + the buffer's own change from 0.6 V to the
* ladder's level, read from buffer_level by linear interpolation.
alter vdrive dc = 0.6

* EVERY CODE, WORDS 16
dc vcode 0 1023 1
let total = -(i(vsupply) + i(vrefsource))
let level = v(ladder)
let supply = -i(vsupply)
let ibias = (v(xbias.rtop) - v(xbias.rbot)) * (-i(vreplica))
let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
if vecmin(ibias / nominal) lt 0.8
  set live = 0
end
let index = 0
while index < 1024
  let position = level[index] / 1m
  let lower = floor(position)
  if lower lt 0 or lower gt 1199
    let bad_points = bad_points + 1
  else
    let fraction = position - lower
    let change = buffer_level[lower] + fraction * (buffer_level[lower + 1] - buffer_level[lower]) - buffer_held
    let total[index] = total[index] + change
  end
  if supply[index] gt 1m
    let bad_points = bad_points + 1
  end
  let index = index + 1
end
let peak = vecmax(total)
let index = 0
while index < 1024
  if total[index] eq peak
    let code_worst = index
  end
  let index = index + 1
end
let peak_ua = peak * 1e6
let worst = peak
echo "iq_words16_ua = $&peak_ua"
echo "iq_words16_code = $&code_worst"
setplot const

* HIGHEST-CURRENT WORDS
* Each calibration ladder in turn, the others at 16, at the code of the peak.
* The ladder's level moves by a few LSB here, so the buffer's change is left
* out of the choice and counted in the sweep that follows.
alter vcode dc = $&code_worst
foreach bit 6 7 8 9
  dc vword$bit 0 31 1
  let total = -(i(vsupply) + i(vrefsource))
  let supply = -i(vsupply)
  let ibias = (v(xbias.rtop) - v(xbias.rbot)) * (-i(vreplica))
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
    if supply[index] gt 1m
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
let level = v(ladder)
let supply = -i(vsupply)
let ibias = (v(xbias.rtop) - v(xbias.rbot)) * (-i(vreplica))
let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
if vecmin(ibias / nominal) lt 0.8
  set live = 0
end
let index = 0
while index < 1024
  let position = level[index] / 1m
  let lower = floor(position)
  if lower lt 0 or lower gt 1199
    let bad_points = bad_points + 1
  else
    let fraction = position - lower
    let change = buffer_level[lower] + fraction * (buffer_level[lower + 1] - buffer_level[lower]) - buffer_held
    let total[index] = total[index] + change
  end
  if supply[index] gt 1m
    let bad_points = bad_points + 1
  end
  let index = index + 1
end
let peak = vecmax(total)
let code_peak = 0
let index = 0
while index < 1024
  if total[index] eq peak
    let code_peak = index
  end
  let index = index + 1
end
let peak_ua = peak * 1e6
let code_high = code_peak
if peak gt worst
  let worst = peak
  let code_worst = code_peak
end
echo "iq_high_ua = $&peak_ua"
echo "iq_high_code = $&code_high"
setplot const

* WHOLE CIRCUIT AT THE WORST CODE
* The sweeps apart must agree with the whole circuit within 0.5 uA there.
alter rlink resistance=1
alter rdrive resistance=1e12
alter vcode dc = $&code_worst
op
let whole = -(i(vsupply) + i(vrefsource))
let agreement = abs(whole - worst)
setplot const
let agreement_ua = agreement * 1e6
echo "agreement_ua = $&agreement_ua"

* FIGURE
let iq = worst * 1e6
echo "iq_code = $&code_worst"
echo "bad_points = $&bad_points"
if $live = 1
  if bad_points gt 0
    echo "error: a swept point left the buffer's input or drew over 1 mA, iq_ua withheld"
  else
    if agreement gt 0.5u
      echo "error: the sweeps apart and the whole circuit differ by over 0.5 uA, iq_ua withheld"
    else
      echo "iq_ua = $&iq"
    end
  end
else
  echo "error: bias under 80% of nominal in a sweep, iq_ua withheld"
end
.endc
.end

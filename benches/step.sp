thistle-trim code steps, full-scale steps and major-carry glitch

.include ../ip/thistle_dac.spice
.include $ROOT/benches/dac_pins.spice
.include $ROOT/build/layout/thistle_dac_routes.spice

* SUPPLY, POWER-DOWN AND CODES
* Each run starts from the operating point at its lower code, steps up at
* 1 us and back at 7 us. The control section sets the codes of each run.
vsupply vdd 0 {vdd}
vrefsource vrefpin 0 {vref}
vpd pdsource 0 0
vcode codeval 0 pwl(0 256 1u 256 1.001u 768 7u 768 7.001u 256 13u 256)

xdut vdd vss vref out pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_dac

.control
set num_threads=1

* Go straight to gmin stepping. Plain Newton from zero fails on this macro,
* and at ss_cold it spent 17 s of each operating point before giving up.
option noopiter
set wr_singlescale
set wr_vecnames
save v(out) v(vrefpin) v(xdut.xbias.rtop) v(xdut.xbias.rbot) i(vreplica) v(kelvin)

* RUNS
* Runs 256 and 768, then 8 and 1015, then the major carry 511 and 512. The
* steps hold the time step to 5 ns. With gear the overshoot of 768 to 256 at
* tt read 4% high at 5 ns against 2 ns, 14% high at 10 ns and 32% at 50 ns.
* The carry's glitch area agreed within 0.5% from 2 ns to 50 ns, so 10 ns
* serves there.
compose lows values 256 8 511
compose highs values 768 1015 512
compose max_steps values 5e-9 5e-9 10e-9
compose edges values 1e-6 7e-6
let settles = vector(4)
let overshoots = vector(4)
let glitches = vector(2)
let glitch_peaks = vector(2)
let worst_ratio = 0
let ibias_low = 0
let ibias_end = 0
let nominal_end = 0
set found = 1
let run = 0
while run < 3
  let low = lows[run]
  let high = highs[run]
  let max_step = max_steps[run]
  alter @vcode[pwl] = [ 0 $&low 1u $&low 1.001u $&high 7u $&high 7.001u $&low 13u $&low ]
  tran 5n 13u 0 $&max_step
  wrdata step_{$&low}_{$&high}.txt v(out)

  * SETTLED LEVELS AND BIAS
  meas tran vref_final avg v(vrefpin) from=12u to=13u
  let lsb = vref_final / 1024
  meas tran high_final avg v(out) from=6u to=7u
  meas tran low_final avg v(out) from=12u to=13u
  * A level may sit 3% or 2 LSB off its code, whichever is larger, since
  * 3% of code 8 is a quarter of an LSB, less than the buffer's offset.
  let high_allowed = 0.03 * high * lsb
  if high_allowed lt 2 * lsb
    let high_allowed = 2 * lsb
  end
  let low_allowed = 0.03 * low * lsb
  if low_allowed lt 2 * lsb
    let low_allowed = 2 * lsb
  end
  let high_ratio = abs(high_final - high * lsb) / high_allowed
  let low_ratio = abs(low_final - low * lsb) / low_allowed
  if high_ratio gt worst_ratio
    let worst_ratio = high_ratio
  end
  if low_ratio gt worst_ratio
    let worst_ratio = low_ratio
  end
  let ibias = (v(xdut.xbias.rtop) - v(xdut.xbias.rbot)) * (-i(vreplica))
  let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
  meas tran ibias_final avg ibias from=12u to=13u
  meas tran nominal_final avg nominal from=12u to=13u
  if ibias_final lt 0.8 * nominal_final
    let ibias_low = 1
  end
  let ibias_end = ibias_final
  let nominal_end = nominal_final

  let direction = 0
  while direction < 2
    let edge = edges[direction]
    let finish = edge + 6u
    let final = high_final
    if direction eq 1
      let final = low_final
    end
    if run lt 2

      * SETTLING AND OVERSHOOT
      * The last crossing of either edge of the 0.5 LSB band is the time out
      * entered it for good.
      let band_low = final - 0.5 * lsb
      let band_high = final + 0.5 * lsb
      meas tran peak max v(out) from=$&edge to=$&finish
      meas tran trough min v(out) from=$&edge to=$&finish
      let low_time = edge
      let high_time = edge
      if trough lt band_low
        let low_time = -1
        meas tran low_time when v(out)=band_low cross=last from=$&edge to=$&finish
      end
      if peak gt band_high
        let high_time = -1
        meas tran high_time when v(out)=band_high cross=last from=$&edge to=$&finish
      end
      if low_time lt 0 or high_time lt 0
        set found = 0
      end
      let settled = low_time
      if high_time gt settled
        let settled = high_time
      end
      let overshoot = peak - final
      if direction eq 1
        let overshoot = final - trough
      end
      if overshoot lt 0
        let overshoot = 0
      end
      let slot = 2 * run + direction
      let settles[slot] = (settled - edge) * 1e6
      let overshoots[slot] = overshoot * 1e3
    else

      * CARRY GLITCH
      * The glitch is the larger of the positive and negative areas of out
      * about its final value over 2 us. Each area sums every lobe of its
      * sign, so it can only overstate the larger lobe.
      let finish = edge + 2u
      let deviation = v(out) - final
      let magnitude = abs(deviation)
      let above = (magnitude + deviation) / 2
      let below = (magnitude - deviation) / 2
      meas tran area_above integ above from=$&edge to=$&finish
      meas tran area_below integ below from=$&edge to=$&finish
      meas tran deviation_peak max magnitude from=$&edge to=$&finish
      let glitches[direction] = area_above * 1e9
      if area_below gt area_above
        let glitches[direction] = area_below * 1e9
      end
      let glitch_peaks[direction] = deviation_peak * 1e3
    end
    let direction = direction + 1
  end
  setplot const
  let run = run + 1
end

* FIGURES
let settle_256_768 = settles[0]
let settle_768_256 = settles[1]
let settle_8_1015 = settles[2]
let settle_1015_8 = settles[3]
let overshoot_256_768 = overshoots[0]
let overshoot_768_256 = overshoots[1]
let overshoot_8_1015 = overshoots[2]
let overshoot_1015_8 = overshoots[3]
let glitch_511_512 = glitches[0]
let glitch_512_511 = glitches[1]
let glitch_peak_511_512 = glitch_peaks[0]
let glitch_peak_512_511 = glitch_peaks[1]
let settle = settle_256_768
if settle_768_256 gt settle
  let settle = settle_768_256
end
let settle_fs = settle_8_1015
if settle_1015_8 gt settle_fs
  let settle_fs = settle_1015_8
end
let overshoot = vecmax(overshoots)
let glitch = vecmax(glitches)
let glitch_peak = vecmax(glitch_peaks)
let ibias_ua = ibias_end * 1e6
let nominal_ua = nominal_end * 1e6
echo "ibias_ua = $&ibias_ua"
echo "ibias_nominal_ua = $&nominal_ua"
echo "level_error_share = $&worst_ratio"

* A dead bias or an output that never reached its codes has nothing to settle to.
if ibias_low eq 1
  echo "error: bias current under 80% of nominal, step figures withheld"
else
  if worst_ratio gt 1
    echo "error: a settled level off its code by more than 3% or 2 LSB, step figures withheld"
  else
    if $found = 0
      echo "error: settling measure found no event, step figures withheld"
    else
      echo "settle_256_768_us = $&settle_256_768"
      echo "settle_768_256_us = $&settle_768_256"
      echo "settle_8_1015_us = $&settle_8_1015"
      echo "settle_1015_8_us = $&settle_1015_8"
      echo "overshoot_256_768_mv = $&overshoot_256_768"
      echo "overshoot_768_256_mv = $&overshoot_768_256"
      echo "overshoot_8_1015_mv = $&overshoot_8_1015"
      echo "overshoot_1015_8_mv = $&overshoot_1015_8"
      echo "glitch_511_512_nvs = $&glitch_511_512"
      echo "glitch_512_511_nvs = $&glitch_512_511"
      echo "glitch_peak_511_512_mv = $&glitch_peak_511_512"
      echo "glitch_peak_512_511_mv = $&glitch_peak_512_511"
      echo "settle_us = $&settle"
      echo "settle_fs_us = $&settle_fs"
      echo "step_overshoot_mv = $&overshoot"
      echo "glitch_nvs = $&glitch"
      echo "glitch_peak_mv = $&glitch_peak"
    end
  end
end
.endc
.end

thistle-trim bias start-up from a slow supply ramp and from pd release

.include ../ip/thistle_dac.spice
.include $ROOT/benches/dac_pins.spice
.include $ROOT/build/layout/thistle_dac_routes.spice

* SUPPLY, POWER-DOWN AND CODE
* Ramp the supply over 100 us with pd low, then pulse pd from 160 to 180 us.
vsupply vdd 0 pwl(0 0 100u {vdd})
vrefsource vrefpin 0 pwl(0 0 100u {vref})
vpd pdsource 0 pwl(0 0 160u 0 160.01u {vdd} 180u {vdd} 180.01u 0)
vcode codeval 0 512

* half supply, the threshold for the pd edge
vhalf half 0 {vdd/2}

xdut vdd vss vref out pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_dac

.control
set num_threads=1
save v(out) v(pd) v(half) v(xdut.xbias.rtop) v(xdut.xbias.rbot) i(vreplica) v(kelvin)
tran 20n 240u 0 100n

* BIAS
let ibias = (v(xdut.xbias.rtop) - v(xdut.xbias.rbot)) * (-i(vreplica))
let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
meas tran final_ramp avg ibias from=150u to=159u
meas tran final_release avg ibias from=230u to=239u
meas tran nominal_ramp avg nominal from=150u to=159u
meas tran nominal_release avg nominal from=230u to=239u
meas tran release_time when v(pd)=v(half) fall=1

* SETTLING AFTER THE RAMP
let ramp_low = 0.95 * final_ramp
let ramp_high = 1.05 * final_ramp
let ramp_low_time = -1
let ramp_high_time = 0
meas tran ramp_low_time when ibias=ramp_low cross=last from=0 to=159u
meas tran ramp_peak max ibias from=0 to=159u
if ramp_peak gt ramp_high
  let ramp_high_time = -1
  meas tran ramp_high_time when ibias=ramp_high cross=last from=0 to=159u
end

* SETTLING AFTER PD RELEASE
let release_low = 0.95 * final_release
let release_high = 1.05 * final_release
let release_low_time = -1
let release_high_time = 0
meas tran release_low_time when ibias=release_low cross=last from=180u to=239u
meas tran release_peak max ibias from=180u to=239u
if release_peak gt release_high
  let release_high_time = -1
  meas tran release_high_time when ibias=release_high cross=last from=180u to=239u
end

* FIGURES
* A bias that starts before the ramp ends counts as 0 us from the ramp.
let ramp_time = ramp_low_time
if ramp_high_time gt ramp_time
  let ramp_time = ramp_high_time
end
let ramp_us = (ramp_time - 100u) * 1e6
if ramp_us lt 0
  let ramp_us = 0
end
let release_settled = release_low_time
if release_high_time gt release_settled
  let release_settled = release_high_time
end
let release_us = (release_settled - release_time) * 1e6
let start = ramp_us
if release_us gt start
  let start = release_us
end
let ibias_ua = final_release * 1e6
let nominal_ua = nominal_release * 1e6
echo "ibias_ua = $&ibias_ua"
echo "ibias_nominal_ua = $&nominal_ua"
if final_ramp lt 0.8 * nominal_ramp or final_release lt 0.8 * nominal_release
  echo "error: bias current under 80% of nominal, start_us withheld"
else
  if ramp_low_time lt 0 or ramp_high_time lt 0 or release_low_time lt 0 or release_high_time lt 0
    echo "error: settling measure found no event, start_us withheld"
  else
    echo "start_ramp_us = $&ramp_us"
    echo "start_release_us = $&release_us"
    echo "start_us = $&start"
  end
end
.endc
.end

thistle-trim wake-up from power-down release at code 1023

.include ../ip/thistle_dac.spice
.include $ROOT/benches/dac_pins.spice
.include $ROOT/build/layout/thistle_core_routes.spice

* SUPPLY, POWER-DOWN AND CODE
* The supply is up before pd falls at 20 us, so the bias starts from pd release.
vsupply vdd 0 {vdd}
vrefsource vrefpin 0 {vref}
vpd pdsource 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
vcode codeval 0 1023

* half supply, the threshold for the pd edge
vhalf half 0 {vdd/2}

xdut vdd 0 vref out pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_dac

.control
set num_threads=1
save v(out) v(vrefpin) v(pd) v(half) v(xdut.xbias.rtop) v(xdut.xbias.rbot) i(vreplica) v(kelvin)
tran 10n 80u 0 50n

* FINAL VALUE
meas tran final avg v(out) from=75u to=80u
meas tran vref_final avg v(vrefpin) from=75u to=80u
let lsb = vref_final / 1024
let band_low = final - 0.5 * lsb
let band_high = final + 0.5 * lsb

* BIAS
let ibias = (v(xdut.xbias.rtop) - v(xdut.xbias.rbot)) * (-i(vreplica))
let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
meas tran ibias_final avg ibias from=75u to=80u
meas tran nominal_final avg nominal from=75u to=80u
meas tran ibias_start when ibias=0.95*ibias_final cross=1 from=20u

* WAVEFORMS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata wake_transient.txt v(out) ibias v(pd)

* SETTLING
* The last crossing of either edge of the band is the time out entered it for good.
let low_time = -1
let high_time = 0
meas tran release_time when v(pd)=v(half) fall=1
meas tran low_time when v(out)=band_low cross=last from=20u
meas tran peak max v(out) from=20u to=80u
if peak gt band_high
  let high_time = -1
  meas tran high_time when v(out)=band_high cross=last from=20u
end
let settled = low_time
if high_time gt settled
  let settled = high_time
end
let wake = (settled - release_time) * 1e6
let bias_us = (ibias_start - release_time) * 1e6
let ibias_ua = ibias_final * 1e6
let nominal_ua = nominal_final * 1e6
let final_ratio = final / (vref_final * 1023 / 1024)
echo "ibias_ua = $&ibias_ua"
echo "ibias_nominal_ua = $&nominal_ua"
echo "bias_start_us = $&bias_us"
echo "final_ratio = $&final_ratio"

* Offset and gain are not held, but a final value far off code 1023 or a dead
* bias means the circuit did not wake at all.
if ibias_final lt 0.8 * nominal_final
  echo "error: bias current under 80% of nominal, wake_us withheld"
else
  if abs(final_ratio - 1) gt 0.03
    echo "error: final value off code 1023 by more than 3%, wake_us withheld"
  else
    if low_time lt 0 or high_time lt 0
      echo "error: settling measure found no event, wake_us withheld"
    else
      echo "wake_us = $&wake"
    end
  end
end
.endc
.end

thistle-trim wake-up from pd release and from supply ramps, at codes 64, 512 and 1023

.include ../ip/thistle_dac.spice
.include $ROOT/benches/dac_pins.spice
.include $ROOT/build/layout/thistle_dac_routes.spice

* CASE PARAMETERS
* The control loop sets these before each transient.
.param code=1023 ramping=0 ramp_time=10u release=1u

* SUPPLY, REFERENCE, POWER-DOWN AND CODE
* On a release the supply and vref are up and pd falls at 1 us. On a ramp the
* supply and vref rise together from 0 over ramp_time with pd held low, and
* the code pins follow the supply.
vsupply vdd 0 pwl(0 {vdd*(1-ramping)} {ramp_time} {vdd})
vrefsource vrefpin 0 pwl(0 {vref*(1-ramping)} {ramp_time} {vref})
vpd pdsource 0 pwl(0 {vdd*(1-ramping)} {release} {vdd*(1-ramping)} {release+10n} 0)
vcode codeval 0 {code}

* half supply, the threshold for the pd edge
vhalf half 0 {vdd/2}

xdut vdd vss vref out pd code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ trim6_0 trim6_1 trim6_2 trim6_3 trim6_4 trim7_0 trim7_1 trim7_2 trim7_3 trim7_4
+ trim8_0 trim8_1 trim8_2 trim8_3 trim8_4 trim9_0 trim9_1 trim9_2 trim9_3 trim9_4 thistle_dac

.control
set num_threads=1
set noinit
set wr_singlescale
set wr_vecnames

* Overshoot on a ramp counts from the lowest rated supply.
set supply_min = 3.0
set failed = 0
set ramp_failed = 0
set overshoot_worst = 0
set excursion_worst = -1e3
set excursion_worst_vdd = 0

foreach ramp_us 0 10 100
  foreach code 1023 512 64

    * CASE
    * The release at code 1023 keeps 50 ns steps and runs 25 us past the edge,
    * so that a wake up to the 20 us limit is still measured against a 5 us
    * final window. The other releases stop 10 us after the edge and each ramp
    * 30 us after the supply is up, with a 2 us final window. Their steps of
    * 200 ns, or 1 us on the slow ramp, moved no figure by more than 0.8 mV
    * against 50 ns at tt.
    if $ramp_us eq 0
      set kind = release
      set case = "pd release at code $code"
      set withheld = "overshoot_release_{$code}_mv withheld"
      set stop = 11u
      set settle = 9u
      set step_max = 200n
      if $code eq 1023
        set withheld = "wake_us withheld, as is overshoot_release_1023_mv"
        set stop = 26u
        set settle = 21u
        set step_max = 50n
      end
      alterparam ramping=0
    else
      set kind = fast
      set case = "fast supply ramp at code $code"
      set stop = 40u
      set settle = 38u
      set step_max = 200n
      if $ramp_us gt 50
        set kind = slow
        set case = "slow supply ramp at code $code"
        set stop = 130u
        set settle = 128u
        set step_max = 1u
      end
      set withheld = "overshoot_{$kind}_{$code}_mv withheld, as are powerup_excursion_{$kind}_{$code}_mv and powerup_excursion_{$kind}_{$code}_vdd"
      alterparam ramping=1
      alterparam ramp_time={$ramp_us}e-6
    end
    alterparam code=$code
    reset

    * TRANSIENT
    * Measures go to measures.txt, so that the log holds only figures.
    save v(out) v(vdd) v(vrefpin) v(pd) v(half) v(xdut.xbias.rtop) v(xdut.xbias.rbot) i(vreplica) v(kelvin)
    tran 10n $stop 0 $step_max
    let points = length(time)
    echo "$case, $&points time points"
    rusage trantime
    echo "$case" >> measures.txt

    * FINAL VALUE
    meas tran final avg v(out) from=$settle to=$stop >> measures.txt
    meas tran final_high max v(out) from=$settle to=$stop >> measures.txt
    meas tran final_low min v(out) from=$settle to=$stop >> measures.txt
    meas tran vref_final avg v(vrefpin) from=$settle to=$stop >> measures.txt
    meas tran supply avg v(vdd) from=$settle to=$stop >> measures.txt
    let lsb = vref_final / 1024
    let final_ratio = final / (vref_final * $code / 1024)
    let drift_lsb = (final_high - final_low) / lsb

    * BIAS
    let ibias = (v(xdut.xbias.rtop) - v(xdut.xbias.rbot)) * (-i(vreplica))
    let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
    meas tran ibias_final avg ibias from=$settle to=$stop >> measures.txt
    meas tran nominal_final avg nominal from=$settle to=$stop >> measures.txt

    * START OF COUNT
    * A release counts from the pd edge, a ramp from the moment vdd reaches
    * supply_min on its linear rise.
    let count_start = -1
    if $ramp_us eq 0
      meas tran release_time when v(pd)=v(half) fall=1 >> measures.txt
      let count_start = release_time
    else
      let count_start = {$ramp_us}e-6 * $supply_min / supply
    end
    set count_from = "$&count_start"

    * OVERSHOOT
    * Out at the start of the count is taken as well, since the peak may lie
    * on that edge of the window.
    meas tran out_start find v(out) at=$count_from >> measures.txt
    meas tran peak max v(out) from=$count_from to=$stop >> measures.txt
    let top = peak
    if out_start gt top
      let top = out_start
    end
    let overshoot = (top - final) * 1e3
    if overshoot lt 0
      let overshoot = 0
    end

    * POWER-UP EXCURSION
    * The highest sample before the count starts, or out at its start, and the
    * supply there.
    if $ramp_us gt 0
      let early = v(out) * (time lt count_start) - 1e3 * (time ge count_start)
      let early_peak = vecmax(early)
      let early_vdd = vecmax(v(vdd) * (early ge early_peak))
      if out_start ge early_peak
        let early_peak = out_start
        let early_vdd = $supply_min
      end
      let excursion = (early_peak - final) * 1e3
    end

    * RELEASE AT CODE 1023
    if $ramp_us eq 0
      if $code eq 1023
        wrdata wake_transient.txt v(out) ibias v(pd)
        let ibias_ua = ibias_final * 1e6
        let nominal_ua = nominal_final * 1e6
        echo "ibias_ua = $&ibias_ua"
        echo "ibias_nominal_ua = $&nominal_ua"
        echo "final_ratio = $&final_ratio"
        let ibias_start = -1
        meas tran ibias_start when ibias=0.95*ibias_final cross=1 from=$count_from >> measures.txt
        if ibias_start gt 0
          let bias_us = (ibias_start - release_time) * 1e6
          echo "bias_start_us = $&bias_us"
        end
      end
    end

    * CHECKS
    * Offset and gain are not held, but a final value far off its code, a
    * dead bias or an out still moving means the circuit did not wake.
    set valid = 0
    if count_start lt 0
      echo "error: $case: pd release found no event, $withheld"
    else
      if ibias_final lt 0.8 * nominal_final
        echo "error: $case: bias current under 80% of nominal, $withheld"
      else
        if abs(final_ratio - 1) gt 0.03
          echo "error: $case: final value off code $code by more than 3%, $withheld"
        else
          if drift_lsb gt 0.05
            echo "error: $case: out moves by more than 0.05 LSB in the final window, $withheld"
          else
            set valid = 1
          end
        end
      end
    end

    * FIGURES
    if $valid eq 0
      set failed = 1
      if $ramp_us gt 0
        set ramp_failed = 1
      end
    else
      echo "overshoot_{$kind}_{$code}_mv = $&overshoot"
      if overshoot gt $overshoot_worst
        set overshoot_worst = "$&overshoot"
      end
      if $ramp_us gt 0
        echo "powerup_excursion_{$kind}_{$code}_mv = $&excursion"
        echo "powerup_excursion_{$kind}_{$code}_vdd = $&early_vdd"
        if excursion gt $excursion_worst
          set excursion_worst = "$&excursion"
          set excursion_worst_vdd = "$&early_vdd"
        end
      end
    end

    * SETTLING AT CODE 1023
    * The last crossing of either edge of the band is the time out entered it
    * for good.
    if $valid eq 1
      if $ramp_us eq 0
        if $code eq 1023
          let band_low = final - 0.5 * lsb
          let band_high = final + 0.5 * lsb
          let low_time = -1
          let high_time = 0
          meas tran low_time when v(out)=band_low cross=last from=$count_from >> measures.txt
          if peak gt band_high
            let high_time = -1
            meas tran high_time when v(out)=band_high cross=last from=$count_from >> measures.txt
          end
          let settled = low_time
          if high_time gt settled
            let settled = high_time
          end
          let wake = (settled - release_time) * 1e6
          if low_time lt 0 or high_time lt 0
            echo "error: settling measure found no event, wake_us withheld"
          else
            echo "wake_us = $&wake"
          end
        end
      end
    end
  end
end

* WORST CASES
if $failed eq 0
  echo "overshoot_mv = $overshoot_worst"
else
  echo "error: a transient failed its checks, overshoot_mv withheld"
end
if $ramp_failed eq 0
  echo "powerup_excursion_mv = $excursion_worst"
  echo "powerup_excursion_vdd = $excursion_worst_vdd"
else
  echo "error: a supply ramp failed its checks, powerup_excursion_mv and powerup_excursion_vdd withheld"
end
.endc
.end

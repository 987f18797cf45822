thistle-trim drawn bias start-up from a slow supply ramp and from pd release

* SUPPLY AND POWER-DOWN
* Ramp the supply over 100 us with pd low, then pulse pd from 130 to 150 us.
vsupply vdd 0 pwl(0 0 100u {vdd})
vpd pdsource 0 pwl(0 0 130u 0 130.01u {vdd} 150u {vdd} 150.01u 0)
rpd pdsource pd 1k                                      ; the macro's pd pin, a 5 ns edge
cpd pd 0 5p

* half supply, the threshold for the pd edge
vhalf half 0 {vdd/2}

xdut vdd 0 pd ibias thistle_bias

* BUFFER'S BIAS INPUT
xbiasn ibias ibias 0 0 sg13_hv_nmos w=4u l=4u           ; the buffer's Xbiasn diode
xpdref ibias pd 0 0 sg13_hv_nmos w=0.5u l=0.6u          ; the buffer's Xpdref pull-down
cibias ibias 0 20f                                      ; the macro's estimated route from bias to buffer

* BIAS MONITOR
* A replica of the bias resistor at 1 V gives its value at the corner, so
* V(rtop, rbot) turns into the bias current. Its drop is PTAT, 0.1965 mV/K.
xreplica replica 0 0 rppd w=1u l=48u                    ; the bias resistor's size
vreplica replica 0 1
bkelvin kelvin 0 v=temper+273.15

.control
set num_threads=1
save v(pd) v(half) v(xdut.rtop) v(xdut.rbot) i(vreplica) v(kelvin)
tran 20n 180u 0 100n

* BIAS
let ibias = (v(xdut.rtop) - v(xdut.rbot)) * (-i(vreplica))
let nominal = 0.1965e-3 * v(kelvin) * (-i(vreplica))
meas tran final_ramp avg ibias from=120u to=129u
meas tran final_release avg ibias from=170u to=179u
meas tran nominal_ramp avg nominal from=120u to=129u
meas tran nominal_release avg nominal from=170u to=179u
meas tran release_time when v(pd)=v(half) fall=1

* SETTLING AFTER THE RAMP
let ramp_low = 0.95 * final_ramp
let ramp_high = 1.05 * final_ramp
let ramp_low_time = -1
let ramp_high_time = 0
meas tran ramp_low_time when ibias=ramp_low cross=last from=0 to=129u
meas tran ramp_peak max ibias from=0 to=129u
if ramp_peak gt ramp_high
  let ramp_high_time = -1
  meas tran ramp_high_time when ibias=ramp_high cross=last from=0 to=129u
end

* SETTLING AFTER PD RELEASE
let release_low = 0.95 * final_release
let release_high = 1.05 * final_release
let release_low_time = -1
let release_high_time = 0
meas tran release_low_time when ibias=release_low cross=last from=150u to=179u
meas tran release_peak max ibias from=150u to=179u
if release_peak gt release_high
  let release_high_time = -1
  meas tran release_high_time when ibias=release_high cross=last from=150u to=179u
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
let ibias_ramp_ua = final_ramp * 1e6
let ibias_ua = final_release * 1e6
let nominal_ua = nominal_release * 1e6
echo "ibias_ramp_ua = $&ibias_ramp_ua"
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
